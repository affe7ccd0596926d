.. ==============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================

Design review
=============

The plan was reviewed before any circuit existed (R1 to R12), again on the first circuit's
figures (R13 to R23 and the second review's case 1), and the amendment that brought in the
active-feedback cell, nine cells and the replica-held tails was reviewed before it was built
(A1.1 to A1.7, from scratch benches of the reviewer's own on the kit). The plan for the drawn
macro, loss of signal and the large-signal figures was reviewed before any of it was built (B1 to
B5). Runs are
``signoff sim signoff/ruspeak.toml BENCH --corner C`` or the whole ``signoff run`` of
``signoff/ruspeak.toml`` and the leaf configurations; "extracted" marks a run on the drawn
core, "macro" a run with every block drawn and extracted.

1. Findings
-----------

The table lists every finding with its failing case, severity, what was done and what shows it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Fixed tails: gain and swing collapse at ss_hot_lowr (gm R falls 1.3 to 2 dB a stage).
     - Blocks gain, swing
     - A bias that follows the corners (R13), a cell whose gain spreads less over corners (A1.1).
     - ``cell`` at every corner; ``ac`` and ``prbs`` at every corner.
   * - R2
     - 17 GHz a stage at 6.5 dB is out of reach.
     - Blocks bandwidth
     - Stage gain set from the measured loaded cell; nine cells near 3.5 to 4 dB each.
     - ``cell`` (own -3 dB point per cell); ``ac`` (bw_n1 ... bw_n10) at every corner.
   * - R3
     - L sized on the next input alone misses 25 to 30 % of the node; m moves with corners.
     - Erodes bandwidth and delay
     - L = (R + Rcoil)^2 C / 3.1 on each whole node C, measured with the coils shorted; re-fitted
       on the extracted core.
     - ``coils`` with rows coil_m_min and coil_m_max; fault coil_next_input_only.
   * - R4
     - The step into the driver loads the last cells.
     - Erodes bandwidth
     - Taper 1.6, 1.6, 1.6, 1.6, 2.1, 2.8, 3.7, 5.0, 6.5 mA into the 9 mA driver (at most 1.35 a step).
     - ``ac`` (stage bandwidths).
   * - R5
     - A long feedback pair loads term_in; T of 8 to 15 is not physical.
     - Blocks offset
     - Short pair (12 um, L 0.2 um) at 0.4 mA, T of 6.7 to 25 over corners, a few fF on term_in's
       outputs; its common-mode current is counted in term_in's load (142 ohm for 0.25 V).
     - ``loop`` (T0 per corner), ``offset`` (30 samples).
   * - R6
     - A one-leg probe of a differential loop reads T / (2 + T).
     - Blocks loop row
     - Antiphase voltage and current injection in both legs.
     - ``loop``; tests/test_loop.py (one-pole loop of known margin).
   * - R7
     - .op stores the first PRBS bit in the loop.
     - Blocks function
     - Zero differential through .op and a 1 ns lead-in.
     - ``prbs`` prints vfilt0_mv at every corner.
   * - R8
     - Group delay had no corner allowance.
     - Erodes delay
     - Neutralisation set against the delay row; fL kept near 20 to 35 kHz.
     - ``ac`` (gd_var_ps, fl_khz) at every corner, extracted.
   * - R9
     - term_in's input capacitance and pole were unbudgeted.
     - Erodes bandwidth, S11
     - 100 um pair (W L 13 um2), Cin counted; S11 printed.
     - ``ac`` (s11_db, bw_n1_ghz).
   * - R10
     - The logic's slack would time nothing.
     - Blocks logic rows
     - Virtual clock with input and output delays on ctrl's ports.
     - ``flow`` (timed paths at both corners).
   * - R11
     - Trim codes 0 and 7 never run.
     - Minor
     - The trim bench runs codes 0, 3 and 7 and prints each code's supply current, gain and
       lowest tail.
     - ``trim`` at tt (CI, macro); at ss_hot_lowr and ss_cold by ``signoff sim``.
   * - R12
     - The driver's on-device nears triode at ss_cold.
     - Erodes swing
     - The driver's drain-to-tail voltage is printed; swing judged at every corner.
     - ``prbs`` (vds_drv_min, swing_mvppd) at every corner.
   * - R13
     - The constant-gm master moves the current the wrong way at ss.
     - Blocks gain
     - Weak-inversion master (T / R) blended with iref; tails held at their own depth; nine
       cells.
     - ``bias_tree`` (profile) and ``cell`` at every corner; ``ac``, ``prbs``.
   * - R14
     - A replica gain loop gives back the headroom that a lower V_R buys.
     - Blocks gain
     - No gain loop.
     - ``ac`` prints tail_min_v at every corner.
   * - R15
     - The replica's offset is common to every stage.
     - Blocks gain spread
     - No gain loop; the tail replicas are local to each cell and independent.
     - ``offset`` prints the gain of each of the 30 samples.
   * - R16
     - No current clamp fits; a ramp latches the loop.
     - Blocks start-up
     - No gain loop; the master's start-up circuit.
     - ``startup`` at every corner; ``bias_tree`` start-up from zero current.
   * - R17
     - The driver was counted as a gain stage.
     - Blocks gain
     - The driver's loss is in the chain budget.
     - ``ac`` stage gains.
   * - R18
     - Trim code 7 at ss_hot_lowr starves the tails.
     - Erodes gain
     - The upward codes are dropped (see R23).
     - ``trim`` at ss_hot_lowr and ss_cold.
   * - R19
     - A "weak-inversion" master at a few uA/um is in moderate inversion.
     - Blocks gain at ss_cold
     - M1 60 um / 2 um at 2 uA; gm/Id 24 to 39 /V.
     - ``bias_tree`` prints gm/Id of M1 at every corner.
   * - R20
     - Nine stages of the old cell miss 5 GHz at ss_cold and ss_hot extracted.
     - Blocks bandwidth
     - The study compared the plain and the active-feedback cell; the chain is built from the
       active-feedback cell.
     - ``cell`` at every corner (doc/failures.md); ``ac`` extracted.
   * - R21
     - Group delay grows with two more cells.
     - Blocks delay
     - Neutralisation and feedback share set against the delay row.
     - ``ac`` (gd_var_ps) at every corner, extracted.
   * - R22
     - The loop's T rises to 35 to 70 with seven cells.
     - Erodes delay
     - 2 R C = 40 us and a 12 um pair: T0 is 16.5 to 28.0 dB (T 6.7 to 25, above 20 at ss_cold,
       where the chain's gain is highest). What the bound protects holds: fL is at most 54 kHz and
       the loop adds under 1 ps of delay at 100 MHz. A smaller pair would raise the worst offset
       of 30 samples from 0.81 mV towards 1.1 mV.
     - ``loop`` (t0_db), ``ac`` (fl_khz).
   * - R23
     - Trim codes above 3 have no headroom at ss_hot_lowr.
     - Erodes gain
     - Codes 4 to 7 give the same current as code 3: the tails sit near 0.065 V at code 3 there,
       so there is nothing left to trim up.
     - ``trim`` (codes 0, 3, 7) at tt, ss_hot_lowr, ss_cold; own row trim_top_equal.
   * - Second review, case 1
     - The cells need 15 to 30 % more gain-bandwidth.
     - Blocks bandwidth
     - Active-feedback cell, nine cells.
     - ``ac`` at every corner, extracted; own row chain_alone_bw on the drawn core.
   * - A1.1
     - A replica 1.25 times the density width leaves the tails at 0.92 of their ratio at ss
       (-3.2 dB at ss_hot_lowr).
     - Blocks gain
     - A replica pair at 1.35 times the density width, set by a sweep of the real cell so that the
       reference's drain sits at the tail: 0.95 to 1.06 of nominal at every corner.
     - ``ac`` tail voltages; scratch sweep recorded in doc/failures.md.
   * - A1.2
     - The replica senses the mean input common mode; in limiting the tails run to 1.1 (tt) to
       1.7 (ss_cold) of their ratio.
     - Erodes power, swing
     - A replica pair on the inputs follows the pair's common source in both states.
     - ``prbs`` (power_mw, swing_mvppd) at every corner.
   * - A1.3
     - The driver's tail at 0.045 to 0.07 V on a plain mirror.
     - Blocks gain, swing
     - The driver's tail is held by its own replica pair.
     - ``ac`` (tail_drv_v), ``prbs`` (swing).
   * - A1.4
     - With the master's real profile ss_cold bandwidth falls to about 4.9 GHz extracted.
     - Blocks bandwidth
     - A Vgs / R branch in the blend (10 master, 5 Vgs / R, 5 iref units): 0.887 of tt at
       ss_cold, 5.71 GHz there extracted.
     - ``bias_tree`` profile; ``ac`` at ss_cold, extracted.
   * - A1.5
     - Trim code 7 collapses the tails at the slow corners.
     - Erodes margin
     - Upward codes dropped (R23).
     - ``trim`` at ss_hot_lowr and ss_cold.
   * - A1.6
     - Tails near triode at ss raise the cells' common-mode gain (1.4 to 2.6 a cell).
     - Minor
     - None beyond the replica: the supply leaves no more depth at ss. The differential path is
       unaffected, and the offset loop removes the static part.
     - ``offset`` (30 samples), ``prbs`` at every corner.
   * - A1.7
     - Budget arithmetic: term_in's drop left out cell 1's feedback current; 0.6 fF/um is 1.2 to
       1.3 Cgd; the loop's T spanned 10 to 44.
     - Minor
     - term_in's load 142 ohm; the caps' comment corrected (0.58 fF/um, about 1.2 Cgd); loop pair
       resized (R22).
     - ``coils`` (r0_ohm), ``loop``.

   * - B1
     - The drawn macro leaves no place to open the offset loop: the loop bench and the model's
       stage runs would lose their break.
     - Blocks loop row, model
     - ruspeak_core brings out the break as four pins: sop and son (the far ends of the 20 kohm
       head pieces, which stand at the driver's input) and sip and sin (the starts of the long
       bodies); ruspeak joins them.
     - ``loop`` at every corner, macro: T0 21.8 dB and 94.3 deg at tt, 27.5 dB and 91.7 deg at
       ss_cold; ``model`` at every corner; fault coils_max_bandwidth caught.
   * - B2
     - At the loss-of-signal assert level the rectified step is smaller than the two rectifiers'
       mismatch.
     - Blocks loss of signal
     - Open: loss of signal is not built yet (signoff/pending).
     - None yet.
   * - B3
     - With the driver's tail off, 15 to 45 mVppd still reach the output.
     - Blocks squelch
     - Open: squelch is not built yet (signoff/pending).
     - None yet.
   * - B4
     - CI does not stay within 30 minutes once the whole macro is extracted.
     - Blocks CI
     - Measured first: prbs 283 s and start-up 313 s at tt on the extracted macro (nine times its
       schematic). Then KLU, rshunt for the operating points, a 5 ps step limit on prbs, reltol
       5e-4 on start-up, the leaf configurations beside ruspeak.toml, and the chain's .noise, the
       noisy PRBS15 record and the trim transient out of CI (``make eyes``).
     - README, section 5 (budget bench by bench); the clean-clone CI log, which gives each
       configuration's minutes.
   * - B5
     - The loss-of-signal benches would run for hours on the macro.
     - Blocks CI
     - Open: loss of signal is not built yet (signoff/pending).
     - None yet.
   * - F1
     - Bandwidth referred to the 1 GHz gain, 0.14 dB down the roll-off: ss_hot 4.93 GHz, not 5.03.
     - Blocks bandwidth
     - Referred to 10 MHz; neutralising caps sized per cell: 5.23 GHz.
     - tests/test_measure.py; ``ac`` at every corner, macro.
   * - F2
     - The datasheet claimed more than holds: input gate-to-bulk, start-up before the loop settles,
       trim codes 0 to 2, power-down leakage at 85 C.
     - Minor
     - Statements narrowed in doc/datasheet.md.
     - None: documents only.

2. Later work
-------------

The behavioural model, its bench, the noise bench, the input-stress bench and the datasheet add
benches, Python and documents but change no block, port, size or budget of the plan, so no review
was run for them.
