# Deliberate test mutation for tests/escape.test, never to be applied to the project's own layout.
# ------------------------------------------------------------------------------
# tap_strip_deleted.py   One body tap strip of a core copy removed
# ------------------------------------------------------------------------------
# usage: tap_strip_deleted.py SOURCE.gds TARGET.gds CELL GAP ROW
#   GAP counts the tap strips of the array from its left edge (dummy columns
#   included, so strip GAP lies between grid columns GAP - 1 and GAP), ROW the
#   array rows from the bottom, both from 0.
import sys

import klayout.db as db

TAP = (65, 44)
DIFF = (65, 20)
PSDM = (94, 20)
POLY = (66, 20)
LICON = (66, 44)
IMPLANT_OVER = 0.125


def layer(layout, pair):
    index = layout.find_layer(*pair)
    if index is None:
        index = layout.layer(*pair)
    return index


def box_text(box):
    return f"({box.left:.3f} {box.bottom:.3f})-({box.right:.3f} {box.top:.3f})"


# the strip at tap column gap and row row, found among the cell's own tap boxes
def find_strip(layout, cell, gap, row):
    strips = [shape.bbox() for shape in cell.shapes(layer(layout, TAP)).each()
              if shape.polygon.is_box()]
    columns = sorted({box.left for box in strips})
    rows = sorted({box.bottom for box in strips})
    if gap >= len(columns) or row >= len(rows):
        sys.exit(f"{cell.name}: {len(columns)} tap columns and {len(rows)} rows, "
                 f"no strip {gap} in row {row}")
    found = [box for box in strips if box.left == columns[gap] and box.bottom == rows[row]]
    if len(found) != 1:
        sys.exit(f"{cell.name}: {len(found)} tap boxes at strip {gap}, row {row}")
    return found[0], len(columns), len(rows)


# removes what a layer has inside clip, reinserting the parts outside it
def cut_away(layout, cell, pair, clip):
    shapes = cell.shapes(layer(layout, pair))
    hit = [shape for shape in shapes.each_overlapping(clip)]
    kept = db.Region()
    for shape in hit:
        kept.insert(shape.polygon)
        shapes.erase(shape)
    shapes.insert(kept - db.Region(clip))
    return len(hit)


def flat(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(layout, pair)))


def placements(layout, cell):
    found = []
    for top in layout.top_cells():
        walk = top.begin_instances_rec()
        while not walk.at_end():
            if walk.inst_cell().cell_index() == cell.cell_index():
                found.append((top.name, walk.trans() * walk.inst_trans()))
            walk.next()
    return found


if len(sys.argv) != 6:
    sys.exit("usage: tap_strip_deleted.py SOURCE.gds TARGET.gds CELL GAP ROW")
source, target, name, gap, row = sys.argv[1:]
layout = db.Layout()
layout.read(source)
cell = layout.cell(name)
if cell is None:
    sys.exit(f"{source}: no cell {name}")

# strip
strip, columns, rows = find_strip(layout, cell, int(gap), int(row))
scale = layout.dbu
print(f"{name}: strip {gap} of {columns}, row {row} of {rows}, at {box_text(strip.to_dtype(scale))}")
for top, trans in placements(layout, cell):
    print(f"{top}: strip at {box_text(strip.transformed(trans).to_dtype(scale))}")
cuts = flat(layout, cell, LICON).interacting(db.Region(strip))
print(f"licon cuts in the strip: {cuts.count()}")

# tap, diffusion and implant out, cuts and li kept
grown = strip.enlarged(int(round(IMPLANT_OVER / scale)))
for label, pair, clip in (("tap", TAP, strip), ("diff", DIFF, strip), ("psdm", PSDM, grown)):
    print(f"removed {label}: {cut_away(layout, cell, pair, clip)} shapes")

# cuts left on nothing
under = flat(layout, cell, TAP) + flat(layout, cell, DIFF) + flat(layout, cell, POLY)
field = flat(layout, cell, LICON).interacting(db.Region(strip)).not_interacting(under)
print(f"licon cuts on field oxide: {field.count()}")
layout.write(target)
