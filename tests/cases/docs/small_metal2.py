import sys

import klayout.db as db

# Metal2, Via1 and Via2 drawing layers of the kit's layer map; M2.d's least area in um2
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
LEAST_AREA = 0.144

if len(sys.argv) != 2:
    sys.exit("usage: small_metal2.py GDS")
layout = db.Layout()
try:
    layout.read(sys.argv[1])
except RuntimeError as problem:
    sys.exit(f"{sys.argv[1]}: {problem}")
top = layout.top_cell()


def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


metal2 = region(METAL2)
if metal2.is_empty():
    sys.exit(f"{sys.argv[1]}: no Metal2")
small = db.Region([shape for shape in metal2.each() if shape.area() * layout.dbu ** 2 < LEAST_AREA])
landings = small.interacting(region(VIA1)).interacting(region(VIA2))
areas = sorted(round(shape.area() * layout.dbu ** 2, 3) for shape in small.each())
print(small.count(), landings.count(), *areas)
