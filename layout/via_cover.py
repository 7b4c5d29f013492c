"""Every cut of the metal stack lies wholly inside the metals above and below it.

The kit's enclosure rules run as KLayout 'enclosed' checks, and its TV1.d passes a TopVia1 that
lies half outside TopMetal1 (tests/faults/layout_tv1_outside.patch). This check stands in for
that case on nsq_core: klayout -zz -rd gds=FILE -r layout/via_cover.py, exit 1 on any cut
partly or wholly outside a metal, exit 2 when the file can't be read.
"""
import os
import sys

import pya

# the metal stack by GDS layer; cut k joins metal k to metal k + 1
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
CUTS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
        ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]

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
for k, (name, cut) in enumerate(CUTS):
    cuts = region(cut)
    for metal, layer in METALS[k:k + 2]:
        for polygon in (cuts - region(layer)).each():
            centre = polygon.bbox().center()
            print(f"via_cover: {name} not wholly inside {metal} "
                  f"at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})")
            misses += 1
    print(f"via_cover: {name}: {cuts.count()} cuts")
print(f"via_cover: {misses} cuts outside their metal in {path}")
sys.exit(1 if misses else 0)
