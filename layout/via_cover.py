"""Every cut of the metal stack lies wholly inside the metals above and below it.

The kit's enclosure rules run as KLayout 'enclosed' checks, and its TV1.d passes a TopVia1 that
lies half outside TopMetal1 (tests/faults/layout_tv1_outside.patch). This check stands in for
that case on nsq_core: klayout -zz -rd gds=FILE -r layout/via_cover.py, exit 1 on any cut
partly or wholly outside a metal, exit 2 when the file can't be read.
"""
import os
import sys

import pya

# (cut, metal below, metal above) by GDS layer, Via1 to TopVia2
STACK = [
    ("Via1", (19, 0), (8, 0), (10, 0)),
    ("Via2", (29, 0), (10, 0), (30, 0)),
    ("Via3", (49, 0), (30, 0), (50, 0)),
    ("Via4", (66, 0), (50, 0), (67, 0)),
    ("TopVia1", (125, 0), (67, 0), (126, 0)),
    ("TopVia2", (133, 0), (126, 0), (134, 0)),
]
METAL_NAMES = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4",
               (67, 0): "Metal5", (126, 0): "TopMetal1", (134, 0): "TopMetal2"}

path = globals().get("gds", "")
if not path or not os.path.isfile(path):
    print(f"via_cover: no layout to read: '{path}'")
    sys.exit(2)
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer)))


misses = 0
for name, cut, below, above in STACK:
    cuts = region(cut)
    for metal in (below, above):
        for polygon in (cuts - region(metal)).each():
            centre = polygon.bbox().center()
            print(f"via_cover: {name} not wholly inside {METAL_NAMES[metal]} "
                  f"at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})")
            misses += 1
    print(f"via_cover: {name}: {cuts.count()} cuts")
print(f"via_cover: {misses} cuts outside their metal in {path}")
sys.exit(1 if misses else 0)
