# chain_alone_bw, attempt 1: first extraction of the drawn core

Change: the first drawing of gain_chain (tail mirror as one row, Metal2 stripes over the pair),
extracted with capacitance only; coils as sized on the schematic.

Run: `signoff run signoff/gain_chain.toml` (bench chain_alone, the chain alone with its coils
from 50 ohm into out_driver).

| corner | bandwidth |
|---|---|
| tt | 5.67 GHz |
| ss_hot | 4.80 GHz |
| ss_cold | 4.91 GHz |

Result: 24 to 42 fF of wiring on the inter-stage nodes against a 10 fF estimate, from wires of up
to 47 um and Metal2 over the pair. Redrawn (attempt 2).
