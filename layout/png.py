# Picture of a GDS for the datasheet: klayout -zz -rd gds=IN -rd png=OUT -r layout/png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
colours = {(31, 0): 0x9fc5e8, (1, 0): 0x38761d, (14, 0): 0xf6b26b, (5, 0): 0xcc0000,
           (8, 0): 0x3d85c6, (10, 0): 0x8e7cc3, (30, 0): 0xe69138, (50, 0): 0x6aa84f}
view.clear_layers()
for (layer, datatype), colour in colours.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (31, 14) else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 660, 540)
