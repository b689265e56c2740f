# deliberate test bug: cuts the left side of gm_input_pair's guard ring out of its built GDS,
# so the tap no longer closes around the pair and the geometry check must name the open ring
import klayout.db as db

PATH = "build/layout/gm_input_pair/gm_input_pair.gds"
TAP = (65, 44)

layout = db.Layout()
layout.read(PATH)
top = layout.cell("gm_input_pair")
shapes = top.shapes(layout.layer(*TAP))
tap = db.Region(shapes)
tap.merge()
ring = max((polygon for polygon in tap.each() if polygon.holes()), key=lambda polygon: polygon.bbox().area())
outer = ring.bbox()
hole = db.Polygon(list(ring.each_point_hole(0))).bbox()

# the side between its corners
cut = tap - db.Region(db.Box(outer.left, hole.bottom, hole.left, hole.top))
shapes.clear()
shapes.insert(cut)
layout.write(PATH)
