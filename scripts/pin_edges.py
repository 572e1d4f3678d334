# Port labels of a GDS and their distance from the top cell's boundary:
# pin_edges.py GDS LIMIT_UM NAME... prints one line a port and exits 1 when
# a port has no label or none of its labels lies within LIMIT_UM of the edge
import sys

import klayout.db as db

path, limit, names = sys.argv[1], float(sys.argv[2]), sys.argv[3:]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
box = top.dbbox()

nearest = {}
for layer in layout.layer_indexes():
    shapes = top.begin_shapes_rec(layer)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            x, y = text.x * layout.dbu, text.y * layout.dbu
            distance = min(x - box.left, box.right - x, y - box.bottom, box.top - y)
            nearest[text.string] = min(distance, nearest.get(text.string, distance))
        shapes.next()

failed = False
for name in names:
    if name not in nearest:
        print(f"{name} unlabelled")
        failed = True
        continue
    print(f"{name} {nearest[name]:.3f}")
    failed |= nearest[name] > limit
sys.exit(1 if failed else 0)
