# BOORA block layout plot

import os
import struct
import zlib

import pya

# take the files from klayout -zz -r layout/plot.py -rd png=OUT.png
GENERATOR = "layout/plot.py"
BLOCKS = ["boora_core", "boora_divider", "boora_bias", "boora_stage2", "boora_hold", "boora_output"]
png = globals().get("png", "doc/layout.png")
COLOURS = {
    (64, 20): 0xc8c8a0, (65, 20): 0x2fa84f, (65, 44): 0x6fcf7f, (66, 20): 0xd0312d, (67, 20): 0x8a5cc7,
    (68, 20): 0x3a7bd5, (69, 20): 0xe08a1e, (70, 20): 0x20a0a0, (86, 20): 0xf0c0c0, (89, 44): 0xb0b0b0,
}

# place every block side by side, bottoms aligned, 10 um apart
combined = pya.Layout()
combined.dbu = 0.001
top = combined.create_cell("boora_blocks")
x = 0.0
for block in BLOCKS:
    path = f"build/layout/{block}.gds"
    print(f"plot: reading {path}")
    source = pya.Layout()
    source.read(path)
    cell = combined.create_cell(block)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x - box.left, -box.bottom))))
    x += box.width() + 10.0
gds = "build/layout/boora_blocks.gds"
combined.write(gds)

# draw the wells, diffusions, poly, resistor implant and metals in flat colours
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
view.save_image_with_options(png, 1400, 560, 0, 0, 0, pya.DBox(), False)

# name the generator in the file's Software text chunk
data = open(png, "rb").read()
chunk = b"Software\0" + GENERATOR.encode()
text = struct.pack(">I", len(chunk)) + b"tEXt" + chunk + struct.pack(">I", zlib.crc32(b"tEXt" + chunk))
end = data.rindex(b"IEND") - 4
open(png, "wb").write(data[:end] + text + data[end:])
print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB)")
