# klayout -zz -rd gds=build/layout/weipa_stage1.gds -rd png=doc/layout_stage1.png -rd lyp=... -r tools/plot_layout.py
import pya

gds = globals().get("gds")
png = globals().get("png")
lyp = globals().get("lyp")
if not (gds and png and lyp):
    raise SystemExit("plot_layout.py: give gds, png and lyp with -rd")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# the drawn layers that show the floorplan; fill and markers stay hidden
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.save_image(png, 560, 1200)
