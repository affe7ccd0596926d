# ==============================================================================
# plot_layout.py  PNG of the drawn chain
# ==============================================================================
# Usage: klayout -zz -r layout/plot_layout.py -rd gds=build/layout/gain_chain.gds -rd png=doc/plots/gain_chain_layout.png
import pya

# layer colours: diffusion and poly, then the metals from Metal1 to TopMetal2
colours = [
    ((1, 0), 0x2e8b57, "Activ"),
    ((5, 0), 0xc0392b, "GatPoly"),
    ((128, 0), 0xe67e22, "PolyRes"),
    ((14, 0), 0xf1c40f, "pSD"),
    ((8, 0), 0x2980b9, "Metal1"),
    ((10, 0), 0x8e44ad, "Metal2"),
    ((30, 0), 0x16a085, "Metal3"),
    ((50, 0), 0xd35400, "Metal4"),
    ((67, 0), 0x555555, "Metal5"),
    ((36, 0), 0xe84393, "MIM"),
    ((126, 0), 0x34495e, "TopMetal1"),
    ((134, 0), 0xb7950b, "TopMetal2"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in colours:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer in (126, 134) else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image(png, width, int(width * box.height() / box.width()) + 20)
