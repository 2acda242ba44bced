# Op-amp layout render
# Run by layout.py as klayout -zz -r with gds, lyp, image, layers and width set by -rd.
# The view is fitted to the cell's box with a 2% margin, and that box is written to the
# layer list too, so the plot can put micrometre axes on the picture. The plot shows the
# picture pixel for pixel, because resampling washes out the kit's stipples.
import json

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Fit the picture to the cell
cellview = view.cellview(0)
top = cellview.cell
box = top.dbbox().enlarged(0.02 * top.dbbox().width(), 0.02 * top.dbbox().width())
pixels_wide = int(width)
pixels_high = int(round(pixels_wide * box.height() / box.width()))
view.save_image_with_options(image, pixels_wide, pixels_high, 0, 3, 0, box, False)

# List the drawn layers with their colours
drawn = []
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    index = node.layer_index()
    name = node.name or node.source
    if node.visible and index >= 0 and name.endswith(".drawing") and not top.bbox_per_layer(index).empty():
        drawn.append({"name": name.removesuffix(".drawing"), "fill": "#%06x" % (node.fill_color & 0xffffff),
                      "frame": "#%06x" % (node.frame_color & 0xffffff)})
    iterator.next()
with open(layers, "w") as handle:
    json.dump({"cell": top.name, "size": [top.dbbox().width(), top.dbbox().height()],
               "box": [box.left, box.bottom, box.right, box.top], "pixels": [pixels_wide, pixels_high],
               "layers": drawn}, handle, indent=1)
print(f"layout render: {top.name}, {len(drawn)} drawn layers, {pixels_wide} x {pixels_high} pixels")
