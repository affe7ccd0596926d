# Layout rules measured by the project

## 1. Measurement
layout/rules.py reads a GDS flat from its top cell and measures two of the kit's rules as margins:
latch-up reach LU.b, and the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. A margin
is the measured value less the rule's limit, so it is negative when the rule is broken. It runs
with $PYTHON_EXE (`import klayout.db`) and is called by `make rules`, which `make check` runs on
the drawn macro after `make layout`:

```
make rules                                   # build/layout/ruspeak_core.gds
make rules GDS=path.gds RULES_CELL=top       # another file, or one top cell of several
```

On the macro (`make rules`, this tree) the farthest N+ point lies 12.66 um from a tie (margin
7.34 um over 131 N+ areas and 33 ties), the closest space beside a wide Metal1 line is 0.745 um
(margin 0.525 um), and beside a wide line of Metal2 to Metal5 0.300 um (margin 0.060 um, at the
filter inputs' Metal4 stubs near the macro's right edge).

`make rules` fails when the script cannot measure and when any margin is negative. The full DRC
and LVS of the kit are run by `signoff`, not here.

## 2. LU.b
An N+ area is Activ that is covered by neither pSD nor nSD.block, outside NWell and PWell.block. A
substrate tie is Activ under pSD, outside NWell and PWell.block. The measured value is the largest
distance from any point of an N+ area to the nearest tie, in the Euclidean metric, so a large area
whose near edge is close to a tie can still fail at its far corner, and the worst point can lie
inside an area (halfway between two ties, or the middle of a guard ring). Note that this is
stricter than passing an area as a whole when part of it is in reach.

The distance is found by bisection on the radius by which the ties are grown (a Minkowski sum
with a many-sided polygon drawn around a circle) until the grown ties cover every N+ area. It is
exact to within 2 nm. The farthest point is printed on stderr.

## 3. Wide-metal spacing
A wide line is the part of a layer that survives shrinking and regrowing by half the rule's width,
so a line exactly as wide as the rule's width is not wide. The space is measured from every wide
part to the rest of the layer, over a projected run longer than the rule's run, out to ten times
the rule's space. The smallest space found is the group's value, and Metal2 to Metal5 form one
group. TopMetal2 inside IND is not counted as a wide line, as in TM2.bR.

## 4. Output
The figures are printed as `name = number` lines, in the order of the table below.

| figure | rule | value |
|---|---|---|
| lub_margin_um | LU.b | the rule's reach less the largest distance |
| lub_distance_um | LU.b | the largest distance |
| lub_n_areas, lub_n_ties | LU.b | merged N+ areas and ties |
| m1_wide_space_margin_um | M1.e | smallest space less the rule's space |
| m1_wide10_space_margin_um | M1.f | as above |
| m2_5_wide_space_margin_um | Mn.e | as above, over Metal2 to Metal5 |
| m2_5_wide10_space_margin_um | Mn.f | as above, over Metal2 to Metal5 |
| tm2_wide_space_margin_um | TM2.bR | as above |
| GROUP_n_lines, GROUP_n_pairs | each group | wide parts, and edge pairs within the search |

A spacing rule with nothing to apply to (no wide line, or no neighbour over the run) prints no
margin line, its pair count as 0, and a line "not applicable" with the reason on stderr. The script
stops with exit status 2 and a one-line reason when it cannot measure: a missing or unreadable
file, no top cell or several without `--cell`, an empty cell, no N+ area outside NWell, N+ areas
without any tie, or no shape on Metal1 to Metal5 and TopMetal2. With `--fail-on-violation` a
negative margin gives exit status 1 after every figure is printed.
