# BOORA core layout plot

import os
import struct
import zlib

import pya

# take the files from klayout -zz -r layout/plot_core.py -rd gds=IN.gds -rd png=OUT.png
GENERATOR = "layout/plot_core.py"
gds = globals().get("gds", "build/layout/boora_core.gds")
png = globals().get("png", "doc/layout_core.png")
COLOURS = {
    (64, 20): 0xc8c8a0, (65, 20): 0x2fa84f, (65, 44): 0x6fcf7f, (66, 20): 0xd0312d, (67, 20): 0x8a5cc7,
    (68, 20): 0x3a7bd5, (69, 20): 0xe08a1e, (70, 20): 0x20a0a0, (86, 20): 0xf0c0c0,
}

# draw the wells, diffusions, poly, resistor implant and metals in flat colours
print(f"plot_core: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
layout = view.cellview(0).layout()
for (number, datatype), colour in COLOURS.items():
    if layout.find_layer(number, datatype) is None:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 1 if (number, datatype) in ((64, 20), (86, 20)) else 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image_with_options(png, 700, 880, 0, 0, 0, pya.DBox(), False)

# name the generator in the file's Software text chunk
data = open(png, "rb").read()
chunk = b"Software\0" + GENERATOR.encode()
text = struct.pack(">I", len(chunk)) + b"tEXt" + chunk + struct.pack(">I", zlib.crc32(b"tEXt" + chunk))
end = data.rindex(b"IEND") - 4
open(png, "wb").write(data[:end] + text + data[end:])
print(f"plot_core: wrote {png} ({os.path.getsize(png) // 1024} kB)")
