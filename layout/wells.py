# N-well outlines of the op-amp
# Each merged n-well of the drawn cell is written with its area, perimeter and
# outline in um, for the junction step of layout/merge.py.
import klayout.db as db

layout = db.Layout()
layout.read(source)
dbu = layout.dbu
top = layout.top_cell()
wells = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
if wells.is_empty():
    raise RuntimeError(f"no n-well (31/0) in {source}")
with open(target, "w") as handle:
    for polygon in wells.each():
        if polygon.holes():
            raise RuntimeError(f"n-well with a hole at {polygon.bbox()}: its outline would be wrong")
        outline = " ".join(f"{point.x * dbu:.3f},{point.y * dbu:.3f}" for point in polygon.each_point_hull())
        handle.write(f"nwell {polygon.area() * dbu * dbu:.4f} {polygon.perimeter() * dbu:.4f} {outline}\n")
print(f"wells: {wells.count()} n-wells in {target}")
