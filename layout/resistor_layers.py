# ==============================================================================
# resistor_layers.py  EXTBlock and nSD on Magic's poly resistors
# ==============================================================================
# Usage: klayout -b -r layout/resistor_layers.py -rd gds=build/layout/gain_chain.gds
# Magic's GDS leaves EXTBlock (111/0) off rppd and rhigh, and nSD (7/0) off rhigh;
# without them neither the kit's deck nor Magic's extraction sees a resistor. Both
# are drawn here over each generated resistor's poly (GatPoly and PolyRes), grown
# by 0.18 um as the kit's rules Rppd.d and Rhi.e ask.
import pya

layout = pya.Layout()
layout.read(gds)
grow = int(round(0.18 / layout.dbu))
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

marked = 0
for cell in layout.each_cell():
    if not cell.name.startswith(("rppd_", "rhigh_")):
        continue
    region = pya.Region(cell.begin_shapes_rec(poly)) + pya.Region(cell.begin_shapes_rec(polyres))
    region = region.merged().sized(grow)
    cell.shapes(extblock).insert(region)
    if cell.name.startswith("rhigh_"):
        cell.shapes(nsd).insert(region)
    marked += 1

if marked == 0:
    raise SystemExit(f"{gds}: no rppd or rhigh cell found")
layout.write(gds)
print(f"{gds}: EXTBlock on {marked} resistor cells")
