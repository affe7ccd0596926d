# chain_bw_target, attempt 1: neutralising caps at 0.60 fF/um

Change: every gain cell's cross-coupled cap_cmim raised to 0.60 fF per um of pair width, coils
refitted for m = 3.1 on the extracted node C at tt (the view of commit 3105648, gain_chain drawn
and extracted, every other block schematic).

Run: `signoff sim signoff/ruspeak.toml ac --corner C` at the five corners.

| figure | value | corner |
|---|---|---|
| bandwidth, worst | 5.33 GHz | ss_hot |
| group delay variation, worst | 11.25 ps | ss_cold |

Result: 0.27 GHz short of the 5.6 GHz target, with 0.75 ps left to the 12 ps group-delay row
at ss_cold, where the gain is highest (45 dB) and the caps over-neutralise. Not kept.
