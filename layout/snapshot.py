# Layout snapshot

# Run as: klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG
import os

import pya

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
if not os.path.exists(layer_properties):
    raise SystemExit(f"snapshot: missing {layer_properties}")
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# write a small picture
view.save_image(png, 800, 600)
print(f"snapshot: {png}")
