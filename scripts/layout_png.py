# klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG -rd width=W -rd height=H
import pya

COLOURS = [((31, 0), 0xd0e8d0, "NWell"), ((1, 0), 0x30a030, "Activ"), ((14, 0), 0xe0c060, "pSD"),
           ((5, 0), 0xd03030, "GatPoly"), ((8, 0), 0x3050d0, "Metal1"), ((10, 0), 0x909090, "Metal2"),
           ((30, 0), 0xc050c0, "Metal3")]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for (layer, datatype), colour, name in COLOURS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, int(width), int(height), 0, 0, 0, pya.DBox(), False)
