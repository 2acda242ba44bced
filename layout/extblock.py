# Add EXTBlock to rppd resistors
# Magic writes rppd without EXTBlock (111/0), which both the kit's DRC and
# Magic's own GDS reader need to see the resistor. Each resistor's poly, with its
# contact heads, is covered with a margin of 0.18 um, as Magic's output rules intend.
import klayout.db as db

layout = db.Layout()
layout.read(source)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    resistors = db.Region(cell.shapes(poly)).interacting(bodies) + bodies
    cell.shapes(extblock).insert(resistors.merged().sized(int(0.18 / layout.dbu)))
    count += bodies.count()
layout.write(target)
print(f"extblock: {count} resistor bodies covered in {target}")
