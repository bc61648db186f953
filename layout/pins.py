"""Writes the leaves' bounding boxes and pin labels as Tcl for the core script.

Magic's findlabel needs a window, so the core script reads this instead. Output:
build/layout/core/pins.tcl, with bbox(CELL) and pins(CELL,NAME) in um, one entry a label.
"""
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {(67, 20): "locali", (67, 5): "locali", (67, 16): "locali", (68, 20): "metal1", (69, 20): "metal2", (70, 20): "metal3", (71, 20): "metal4",
          (68, 5): "metal1", (69, 5): "metal2", (70, 5): "metal3", (71, 5): "metal4",
          (68, 16): "metal1", (69, 16): "metal2", (70, 16): "metal3", (71, 16): "metal4"}


def describe(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    scale = layout.dbu
    box = top.bbox()
    lines = [f"set bbox({top.name}) {{{box.left * scale:.3f} {box.bottom * scale:.3f} "
             f"{box.right * scale:.3f} {box.top * scale:.3f}}}"]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = LAYERS.get((info.layer, info.datatype))
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            if layer is None:
                raise SystemExit(f"{gds}: label {shape.text.string} on unknown layer {info}")
            text = shape.text
            lines.append(f"lappend pins({top.name},{text.string}) "
                         f"{{{text.x * scale:.3f} {text.y * scale:.3f} {layer}}}")
    return lines


def main(out, sources):
    lines = []
    for gds in sources:
        lines += describe(gds)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
