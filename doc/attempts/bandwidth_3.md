# bandwidth, attempt 3: neutralising caps sized per cell (kept)

Change: the cross-coupled cap_cmim sized per cell from a sensitivity run (each cell's caps 20 %
up at ss_hot and ss_cold): 2.00, 2.03, 2.03, 2.03, 2.51, 3.20, 4.89, 6.88 and 6.25 um a side
for cells 1 to 9 (0.34 fF per um of pair width in cells 1 to 4, 1.28 in cell 8), drawn in
layout/gain_chain.tcl, coils refitted for m = 3.1 on the macro at tt.

Run: `signoff sim signoff/ruspeak.toml ac --corner C` and `... model --corner C` at the five
corners on commit c1d4f9e.

| corner | bandwidth | group delay | model's largest stage misfit |
|---|---|---|---|
| tt | 6.18 GHz | 6.47 ps | 0.9 % |
| ss_hot | 5.23 GHz | 9.68 ps | 1.9 % |
| ss_hot_lowr | 7.65 GHz | 9.00 ps | 1.0 % |
| ss_cold | 5.73 GHz | 8.85 ps | 1.3 % |
| ff_cold | 7.17 GHz | 5.68 ps | 0.7 % |

Result: the 5 GHz row holds at every corner with 4.6 % to spare at ss_hot, and the group delay
falls at every corner but ss_hot (9.33 to 9.68 ps). The model's former stage shape missed stages
7 and 8 by 6 % at tt and 10.5 % at ss_cold; each stage now ends in a second-order section, and
the figures above are with it.
