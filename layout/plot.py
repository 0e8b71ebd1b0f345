import argparse
import os
import struct
import sys
import zlib

import klayout.lay as lay

# drawing layers worth seeing at block scale; the rest would only hide the devices
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (89, 44), (86, 20), (66, 44)}


# a tEXt chunk right after the header chunk names the generator
def tag(png, text):
    with open(png, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    split = 8 + 25  # signature, then IHDR with its length, type and CRC
    with open(png, "wb") as handle:
        handle.write(data[:split] + chunk + data[split:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot: no layout at {args.gds}; run make layout first")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    tag(args.png, f"made by layout/plot.py from {args.gds} (make layout-plot)")


if __name__ == "__main__":
    main()
