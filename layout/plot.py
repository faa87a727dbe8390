"""Layout picture"""

import pya

ARGS = globals()
GDS = ARGS.get("gds", "build/gds/csa_core.gds")
PNG = ARGS.get("png", "doc/layout.png")
WIDTH = int(ARGS.get("width", "1200"))
BOX = ARGS.get("box", "")

# layer, datatype, fill colour, dither pattern (KLayout's numbering), name
STYLE = [
    (31, 0, 0x9fc5e8, 5, "NWell"),
    (1, 0, 0x38a838, 0, "Activ"),
    (14, 0, 0xe0c040, 9, "pSD"),
    (5, 0, 0xd03030, 0, "GatPoly"),
    (8, 0, 0x2060c0, 3, "Metal1"),
    (10, 0, 0xc060c0, 4, "Metal2"),
    (30, 0, 0x30a0a0, 8, "Metal3"),
    (50, 0, 0xe08020, 7, "Metal4"),
    (67, 0, 0x807060, 5, "Metal5"),
    (36, 0, 0xb0b0b0, 2, "MIM"),
    (126, 0, 0xc8a000, 6, "TopMetal1"),
    (134, 0, 0x606060, 10, "TopMetal2"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.0")
index = view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, dither, name in STYLE:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
for datatype in (25,):
    for layer in (8, 10, 30, 50, 67, 126, 134):
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.frame_color = 0x000000
        props.text_color = 0x000000
        view.insert_layer(view.end_layers(), props)
top = view.cellview(index).layout().top_cell()
box = top.dbbox()
if BOX:
    x1, y1, x2, y2 = map(float, BOX.split(","))
    box = pya.DBox(x1, y1, x2, y2)
height = max(1, round(WIDTH * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box.enlarged(box.width() * 0.01, box.height() * 0.01), False)
print(f"made {PNG} ({WIDTH} x {height} px) from {GDS}")
