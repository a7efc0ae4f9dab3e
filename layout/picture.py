# Floorplan picture of a block: klayout -zz -r layout/picture.py -rd gds=build/gds/vco.gds -rd out=doc/vco_floorplan.png
import os

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom up, with their colours: the plane, devices, the metals that carry RF, capacitors, lines.
LAYERS = [
    ((8, 0), 0xb8d8f0, "Metal1"),
    ((1, 0), 0x60c060, "Activ"),
    ((67, 0), 0xd0a0f0, "Metal5"),
    ((36, 0), 0xc09030, "MIM"),
    ((126, 0), 0xf0a040, "TopMetal1"),
    ((134, 0), 0xe04040, "TopMetal2"),
    ((27, 0), 0x404040, "IND"),
]

for name in ("gds", "out"):
    if name not in globals():
        raise SystemExit(f"picture.py: give -rd {name}=...")
width = int(globals().get("width", "1600"))
height = int(globals().get("height", "1300"))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(index).layout()
view.clear_layers()
for (number, datatype), colour, label in LAYERS:
    layer = layout.find_layer(db.LayerInfo(number, datatype))
    if layer is None:
        raise SystemExit(f"picture.py: {gds} has no {label} ({number}/{datatype})")
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if label == "IND" else (0 if label == "Metal1" else 5)
    props.name = label
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
view.save_image(out, width, height)
print(f"wrote {out}")
