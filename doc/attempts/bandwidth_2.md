# bandwidth, attempt 2: more neutralisation, the same in every cell or in the front cells

Change: the cross-coupled cap_cmim of every cell 5 % larger in area (0.61 fF per um of pair
width); then cell 1's caps at the kit's smallest (2 um a side) and those of cells 2 to 6 12 %
larger, coils refitted for m = 3.1 at tt.

Run: scratch, the ac bench's deck and the model bench's stage runs on the extracted macro of
commit dc9dd11 with the caps edited.

| change | bandwidth at ss_hot | group delay at ss_cold | largest stage misfit of the model |
|---|---|---|---|
| every cell +5 % | 5.03 GHz | 11.40 ps | |
| cell 1 smallest, cells 2 to 6 +12 % | 5.09 GHz | 11.53 ps | 4.2 % |

Result: each leaves under 0.6 ps of the 12 ps group-delay row at ss_cold for 0.6 to 1.8 % of
bandwidth margin. Not kept.
