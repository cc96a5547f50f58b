# Writes the picture of the drawn power cell for the README and the datasheet.
# Run by make layout-png: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG
import os
import sys

import pya


def fail(message):
    # KLayout exits 0 on SystemExit with a text, so print it and exit with a code
    print(f"plot_layout.py: {message}", file=sys.stderr)
    raise SystemExit(1)


try:
    source, target = gds, png  # noqa: F821, given by klayout -rd
except NameError:
    fail("give -rd gds=FILE.gds -rd png=FILE.png")
if not os.path.isfile(source):
    fail(f"no layout at {source}; run make layout first")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# fills and markers that hide the devices
hidden = {(44, 0), (51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (28, 0), (128, 0), (32, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden or props.source_datatype not in (0, 25):
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(target, 1000, 720)
