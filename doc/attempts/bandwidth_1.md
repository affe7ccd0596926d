# bandwidth, attempt 1: feedback tails held at their current

Change: none kept. At ss_hot each cell's feedback tail (xft) sits at 0.08 to 0.09 V, below its
weak-inversion saturation, and gives 0.83 to 0.93 of its tt current where the rail asks for 1.007.
The tails were replaced on the extracted macro's netlist by ideal sources, first at the rail's
ratio to tt, then at the tt current at every corner (a feedback current from iref).

Run: scratch, the ac bench's deck on the extracted macro of commit dc9dd11 with the xft devices
edited, coils as in use.

| feedback tails | bandwidth at ss_hot | gain at ss_hot_lowr | group delay at ss_cold |
|---|---|---|---|
| as drawn | 4.93 GHz | 33.23 dB | 10.12 ps |
| at the tt current at every corner | 5.06 GHz | 33.16 dB | 9.74 ps |
| at 1.196 of the tt current at ss_hot_lowr, the rail's ratio there | | 31.92 dB | |

Result: holding the tails at the rail's ratio raises the feedback at ss_hot_lowr too and fails the
32 dB gain row there. A feedback current that does not follow the rail meets both, but needs nine
more bias lines from iref and a replica for each tail, whose gates would load every output node.
Not built.
