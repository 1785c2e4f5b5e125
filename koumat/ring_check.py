# ------------------------------------------------------------------------------
# ring_check.py   Guard ring taps, contacts, net and enclosure
# ------------------------------------------------------------------------------
import math
import os
import re
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {
    "li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
}

# conductors from a tap up to metal 4, each joined to the next
STACK = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]

CONTACT_REACH = 0.5
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SHOWN = 5


class Unusable(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def need_file(what, path):
    if not os.path.exists(path):
        raise Unusable(f"{what} {path}: no such file")
    if not os.path.isfile(path):
        raise Unusable(f"{what} {path}: not a file")


def read_rings(path):
    need_file("ring list", path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Unusable(f"ring list {path}: cannot read ({error})")

    rings = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"ring list {path}, line {number}"
        if len(words) != 8:
            raise Unusable(f"{where}: {len(words)} fields, expected 8 "
                           "(name type net x0 y0 x1 y1 band)")
        name, kind, net = words[:3]
        if not NAME.match(name):
            raise Unusable(f"{where}: '{name}' is not a cell name")
        if kind not in ("p", "n"):
            raise Unusable(f"{where}: type must be p or n, got '{kind}'")
        if not NAME.match(net):
            raise Unusable(f"{where}: '{net}' is not a net name")
        try:
            x0, y0, x1, y1, band = (float(word) for word in words[3:])
        except ValueError:
            raise Unusable(f"{where}: box and band must be numbers, got {' '.join(words[3:])}")
        if not all(math.isfinite(value) for value in (x0, y0, x1, y1, band)):
            raise Unusable(f"{where}: box and band must be finite numbers")
        if band <= 0 or x1 - x0 <= 2 * band or y1 - y0 <= 2 * band:
            raise Unusable(f"{where}: box {x0} {y0} {x1} {y1} holds no frame of band {band}")
        if any(ring["name"] == name for ring in rings):
            raise Unusable(f"{where}: ring {name} is listed twice")
        rings.append({"name": name, "type": kind, "net": net,
                      "box": (x0, y0, x1, y1), "band": band})
    if not rings:
        raise Unusable(f"ring list {path}: no rings listed")
    return rings


def read_layout(path):
    need_file("GDS", path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable(f"GDS {path}: cannot read ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if not tops:
        raise Unusable(f"GDS {path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise Unusable(f"GDS {path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------
def flat(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def own(layout, cell, pair, trans):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index)).transformed(trans).merged()


# Labels by depth below the top cell, each list of texts in top coordinates
def texts_by_depth(layout, top, pair):
    index = layout.find_layer(*pair)
    tiers = {}
    if index is None:
        return tiers
    walk = top.begin_shapes_rec(index)
    while not walk.at_end():
        shape = walk.shape()
        if shape.is_text():
            depth = len(walk.path())
            tiers.setdefault(depth, db.Texts()).insert(shape.text.transformed(walk.trans()))
        walk.next()
    return tiers


# true when one polygon of the strap has a hole that holds the whole inner box
def encircles(strap, inner):
    for polygon in strap.each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (inner - hole).is_empty():
                return True
    return False


def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


# every placement of a cell under the top cell, as a transformation to top
def placements(layout, top, cell, memo):
    if cell.cell_index() in memo:
        return memo[cell.cell_index()]
    if cell.cell_index() == top.cell_index():
        found = [db.ICplxTrans()]
    else:
        found = []
        for parent_inst in cell.each_parent_inst():
            parent = layout.cell(parent_inst.parent_cell_index())
            array = parent_inst.child_inst().cell_inst
            for above in placements(layout, top, parent, memo):
                for step in array.each_cplx_trans():
                    found.append(above * step)
    memo[cell.cell_index()] = found
    return found


def um(layout, value):
    return int(round(value / layout.dbu))


def box_text(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f} {box.bottom * scale:.3f})"
            f"-({box.right * scale:.3f} {box.top * scale:.3f})")


def point_text(layout, point):
    return f"({point.x * layout.dbu:.3f} {point.y * layout.dbu:.3f})"


# ------------------------------------------------------------------------------
# Whole layout
# ------------------------------------------------------------------------------
class Chip:
    def __init__(self, layout, top):
        self.layout = layout
        shapes = {name: flat(layout, top, LAYERS[name])
                  for name in ("tap", "diff", "poly", "nwell", "nsdm", "psdm")}
        self.implant = {"p": shapes["psdm"], "n": shapes["nsdm"]}

        # merged gates, one polygon for each device
        gate = shapes["poly"] & shapes["diff"]
        self.devices = {
            "p": (gate & shapes["nsdm"]) - shapes["nwell"],
            "n": gate & shapes["psdm"] & shapes["nwell"],
        }

        # Connectivity leaves out diff and poly, because a channel would join
        # source, drain and gate.
        self.netter = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        deep = {}
        for name in ["tap", "nsdm", "psdm"] + STACK:
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                index = layout.layer(*LAYERS[name])
            deep[name] = self.netter.make_layer(index, name)
        deep["ptap"] = deep["tap"] & deep["psdm"]
        deep["ntap"] = deep["tap"] & deep["nsdm"]
        self.netter.register(deep["ptap"], "ptap")
        self.netter.register(deep["ntap"], "ntap")
        for name in ["ptap", "ntap"] + STACK:
            self.netter.connect(deep[name])
        self.netter.connect(deep["ptap"], deep["licon"])
        self.netter.connect(deep["ntap"], deep["licon"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.netter.connect(deep[lower], deep[upper])
        self.netter.extract_netlist()
        self.deep = deep
        self.labels = {name: texts_by_depth(layout, top, pair) for name, pair in LABELS.items()}

    # Names of the top level net at a tap. The labels nearest the top name
    # the net, because a label inside a subcell names only that cell's pin.
    def net_names(self, kind, point):
        net = self.netter.probe_net(self.deep[kind + "tap"], point)
        if net is None:
            return set()
        depths = sorted({depth for tiers in self.labels.values() for depth in tiers})
        metal = {layer: self.netter.shapes_of_net(net, self.deep[layer], True)
                 for layer in self.labels}
        for depth in depths:
            names = set()
            for layer, tiers in self.labels.items():
                if depth in tiers:
                    for text in tiers[depth].interacting(metal[layer]).each():
                        names.add(text.string)
            if names:
                return names
        return set()


# ------------------------------------------------------------------------------
# Ring checks
# ------------------------------------------------------------------------------
def check_ring(chip, ring, trans, problems):
    layout = chip.layout
    cell = layout.cell(ring["name"])
    x0, y0, x1, y1 = (um(layout, value) for value in ring["box"])
    band = um(layout, ring["band"])
    outer = db.Region(db.Box(x0, y0, x1, y1)).transformed(trans)
    inner = db.Region(db.Box(x0 + band, y0 + band, x1 - band, y1 - band)).transformed(trans)
    frame = outer - inner
    label = ring["name"]

    # tap loop
    tap = own(layout, cell, LAYERS["tap"], trans) & chip.implant[ring["type"]]
    gaps = list((frame - tap).each_merged())
    for gap in gaps:
        problems.append((1, f"{label}: tap gap {box_text(layout, gap.bbox())}"))

    # contacts along the loop
    contacts = own(layout, cell, LAYERS["licon"], trans).inside(tap)
    reach = um(layout, CONTACT_REACH)
    runs = frame - contacts.sized(reach, reach, 2)
    for run in runs.each_merged():
        problems.append((1, f"{label}: missing contact run {box_text(layout, run.bbox())}"))

    # li and metal 1 straps
    half = band // 2
    middle = db.Edges(db.Box(x0 + half, y0 + half, x1 - half, y1 - half)).transformed(trans)
    for layer in ("li", "met1"):
        strap = own(layout, cell, LAYERS[layer], trans) & frame
        if encircles(strap, inner):
            continue
        breaks = [box_text(layout, edge.bbox())
                  for edge in middle.outside_part(strap).merged().each()]
        where = ""
        if breaks:
            more = ", ..." if len(breaks) > SHOWN else ""
            where = f" at {', '.join(breaks[:SHOWN])}{more}"
        problems.append((1, f"{label}: {layer} strap open{where}"))

    # net
    found = [chip.net_names(ring["type"], inner_point(piece)) for piece in tap.each_merged()]
    wrong = set().union(*[names for names in found if names != {ring["net"]}])
    if not found:
        problems.append((1, f"{label}: wrong net, no {ring['type']} tap to trace"))
    elif any(names != {ring["net"]} for names in found):
        shown = "a net without a label" if not wrong else ", ".join(sorted(wrong))
        problems.append((1, f"{label}: wrong net, the tap is on {shown}, "
                            f"the list says {ring['net']}"))

    # enclosure
    devices = chip.devices[ring["type"]]
    enclosed = devices.inside(inner).count()
    device = "nfet" if ring["type"] == "p" else "pfet"
    for crossing in devices.overlapping(frame).each():
        problems.append((1, f"{label}: {device} at {box_text(layout, crossing.bbox())} "
                            "overlaps the ring band"))

    loop = "closed" if not gaps else f"{len(gaps)} gap{'s' if len(gaps) > 1 else ''}"
    return enclosed, loop, inner


def check(gds, ring_list):
    rings = read_rings(ring_list)
    layout, top = read_layout(gds)
    for ring in rings:
        if not layout.has_cell(ring["name"]):
            raise Unusable(f"ring {ring['name']} is listed but is not a cell of {gds}")
    chip = Chip(layout, top)

    problems = []
    rows = []
    memo = {}
    inner_boxes = {"p": [], "n": []}
    for ring in rings:
        cell = layout.cell(ring["name"])
        places = placements(layout, top, cell, memo)
        if not places:
            raise Unusable(f"ring {ring['name']} is not placed under the top cell {top.name}")
        for trans in places:
            enclosed, loop, inner = check_ring(chip, ring, trans, problems)
            name = ring["name"]
            if len(places) > 1:
                name += " at " + point_text(layout, trans.disp)
            rows.append((name, ring["type"], ring["net"], enclosed, loop))
            inner_boxes[ring["type"]].append(inner)

    # devices outside every ring of their type
    for kind, device in (("p", "nfet"), ("n", "pfet")):
        outside = chip.devices[kind]
        for inner in inner_boxes[kind]:
            outside = outside.not_inside(inner)
        stray = list(outside.each())
        if stray:
            shown = ", ".join(point_text(layout, polygon.bbox().center())
                              for polygon in stray[:SHOWN])
            more = ", ..." if len(stray) > SHOWN else ""
            problems.append((len(stray), f"{len(stray)} {device}{'s' if len(stray) > 1 else ''} "
                                         f"outside every {kind} ring, at {shown}{more}"))

    # table and verdict
    width = max(len(row[0]) for row in rows + [("ring",)])
    print(f"{'ring':<{width}}  type  {'net':<8} devices  loop")
    for name, kind, net, enclosed, loop in rows:
        print(f"{name:<{width}}  {kind:<4}  {net:<8} {enclosed:7d}  {loop}")
    for _, problem in problems:
        print(f"  {problem}")
    count = sum(weight for weight, _ in problems)
    if count:
        print(f"ring check: FAIL ({count} problem{'s' if count > 1 else ''})")
        return 1
    print("ring check: PASS")
    return 0


def main(arguments):
    if len(arguments) != 2:
        print("usage: ring_check.py GDS RINGS", file=sys.stderr)
        return 2
    try:
        return check(*arguments)
    except Unusable as error:
        print(f"ring check: cannot run: {error}", file=sys.stderr)
        print("ring check: FAIL (cannot run)")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
