# chain_alone_bw, attempt 3: coils refitted on the extracted C, neutralisation swept

Change: the coils refitted for m = 3.1 on the extracted node C at tt, and the neutralising caps
at 0.60, 0.55 and 0.58 fF/um (the same sweep as chain_bw_target's attempts); 0.58 kept.

Run: `signoff run signoff/gain_chain.toml` at each size; the CI run of b5277c9 for the kept one.

| corner | bandwidth at 0.58 fF/um |
|---|---|
| tt | 6.33 GHz |
| ss_hot | 5.36 GHz |
| ss_hot_lowr | 6.87 GHz |
| ss_cold | 6.30 GHz |
| ff_cold | 7.42 GHz |

Result: 0.14 GHz short at ss_hot; more neutralisation spends the group-delay row's margin at
ss_cold (attempt 1 of chain_bw_target).
