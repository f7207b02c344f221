# klayout -zz -r layout/plot_layout.py -rd gds=build/layout/slice.gds -rd out=doc/slice_layout.png
import pya

PIXELS = 1200

# sky130 drawing layers shown, back to front, with the colours of the usual stipple-free view
LAYERS = [
    ("nwell", 64, 20, "#c0c0ff"),
    ("diff", 65, 20, "#00c000"),
    ("tap", 65, 44, "#008000"),
    ("poly", 66, 20, "#ff0000"),
    ("li1", 67, 20, "#b0a0ff"),
    ("met1", 68, 20, "#4080ff"),
    ("met2", 69, 20, "#ff80ff"),
    ("met3", 70, 20, "#40e0e0"),
    ("capm", 89, 44, "#808080"),
    ("met4", 71, 20, "#a0a000"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
cell = view.cellview(index).layout().top_cell()
box = cell.dbbox()
height = max(1, int(PIXELS * box.height() / box.width()))
view.save_image(out, PIXELS, height)
