# chain_alone_bw, attempt 2: tail in three rows, drains on Metal1 and Metal3 straps

Change: the nine active-feedback cells redrawn: the tail in three rows with its reference at the
centre, the pair drawn from its layers with the drains contacted at their far end and raised to
Metal3 straps, the loads along the strap (commit 3200a89).

Run: `signoff run signoff/gain_chain.toml`.

| corner | bandwidth |
|---|---|
| tt | 6.29 GHz |
| ss_hot | 5.35 GHz |

Result: 9.7 to 10.0 fF of wiring a node on cells 1 to 3, 19.4 to 19.9 fF on node 8; the coils
were still sized for the schematic. 0.15 GHz short at ss_hot.
