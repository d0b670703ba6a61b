import pya

SHOWN = {(68, 20): "#8080ff", (69, 20): "#ff60ff", (70, 20): "#40c0c0", (89, 44): "#e0a000", (71, 20): "#40a040"}

view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
for (layer, datatype), colour in SHOWN.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 1000)
