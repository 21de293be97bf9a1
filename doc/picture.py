# Picture of the VCO top cell
#
# Run as: klayout -zz -r doc/picture.py -rd gds=build/gds/hopcoil_vco.gds -rd png=doc/hopcoil_vco.png

import os
import sys

import pya

gds = globals().get("gds", "build/gds/hopcoil_vco.gds")
png = globals().get("png", "doc/hopcoil_vco.png")
if "PDK_ROOT" not in os.environ:
    sys.stderr.write("picture: PDK_ROOT is not set, so the kit's layer colours can't be found\n")
    sys.exit(1)
kit = os.environ.get("PDK", "sky130A")
properties = os.path.join(os.environ["PDK_ROOT"], kit, "libs.tech", "klayout", "tech", kit + ".lyp")

# Check the inputs before drawing
for path in (gds, properties):
    if not os.path.isfile(path):
        sys.stderr.write("picture: cannot read %s\n" % path)
        sys.exit(1)

# Draw every level of the hierarchy with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 800)
print("picture: wrote %s from %s" % (png, gds))
