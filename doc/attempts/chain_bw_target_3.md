# chain_bw_target, attempt 3: bias blend with less Vgs/R, then 0.58 fF/um

Change: rail pb's blend moved from 10 master, 5 Vgs/R and 5 iref units to 12, 3 and 5 (caps at
0.55 fF/um), to lift the current at ss_hot; then the caps at 0.58 fF/um with the blend back at
10, 5 and 5, coils refitted for m = 3.1 on the extracted node C at tt.

Run: `signoff sim signoff/ruspeak.toml ac --corner C` at the five corners, and the CI run of
b7f63a7 for the kept sizes.

| change | bandwidth at ss_hot | other |
|---|---|---|
| blend 12, 3, 5 at 0.55 fF/um | 5.16 GHz | ss_cold down from 5.55 to 5.36 GHz |
| blend 10, 5, 5 at 0.58 fF/um (kept) | 5.24 GHz | group delay 10.27 ps at ss_cold |

Result: at ss_hot the resistors are high and the node R C sets the bandwidth, which the tail
current barely moves. The kept sizes leave the target 0.36 GHz short; the 5 GHz row holds at
every corner.
