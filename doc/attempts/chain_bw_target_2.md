# chain_bw_target, attempt 2: neutralising caps at 0.55 fF/um

Change: the cross-coupled cap_cmim at 0.55 fF per um of pair width, coils refitted for m = 3.1
on the extracted node C at tt (same view as attempt 1).

Run: `signoff sim signoff/ruspeak.toml ac --corner C` at the five corners.

| figure | value | corner |
|---|---|---|
| bandwidth, worst | 5.12 GHz | ss_hot |
| group delay variation, worst | 8.91 ps | ss_cold |

Result: less neutralisation returns group-delay margin and costs bandwidth at ss_hot; 0.48 GHz
short of the target. Not kept.
