# ------------------------------------------------------------
# rules.py   latch-up tie distance and wide-line spacing
# ------------------------------------------------------------
# usage: python3 layout/rules.py [GDS] [--lyp LAYER_PROPERTIES]

import math
import os
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GDS = "build/gds/efuse_core.gds"

# LU.b
TIE_DISTANCE = 20.0
CIRCLE_POINTS = 256

# wide-line spacing: rule, layers, width above, run above, least space
WIDE_RULES = [
    ("M1.e",   ["Metal1"],                               0.30,  1.0, 0.22),
    ("Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39,  1.0, 0.24),
    ("Mn.f",   ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"],
                                                        10.0,  10.0, 0.60),
    ("TM2.bR", ["TopMetal2"],                            5.0,  50.0, 5.00),
]

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
          "Metal5.drawing", "TopMetal2.drawing"]


class RuleError(Exception):
    pass


# layer numbers from the kit's layer properties
def layer_numbers(path):
    if not os.path.isfile(path):
        raise RuleError(f"missing layer properties {path}")
    numbers = {}
    for properties in tree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name in LAYERS and source:
            layer, datatype = source.split("@")[0].strip().split("/")
            numbers[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        raise RuleError(f"layers missing from {path}: {', '.join(missing)}")
    return numbers


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"missing layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable layout {path}: {error}")
    if len(layout.top_cells()) != 1:
        raise RuleError(f"{path} has {len(layout.top_cells())} top cells, one wanted")
    return layout


def region(layout, numbers, name):
    layer, datatype = numbers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(layout.top_cell().begin_shapes_rec(index))
    shapes.merge()
    return shapes


def micrometre(layout, value):
    return int(round(value / layout.dbu))


# LU.b: every part of N+ Activ outside NWell within 20 um of a P+ tie
def tie_distance(layout, numbers):
    get = lambda name: region(layout, numbers, name)
    activ = get("Activ.drawing")
    psd = get("pSD.drawing")
    extent = db.Region(layout.top_cell().bbox())
    substrate = extent - get("PWell.block") - get("NWell.drawing")
    n_activ = (activ - (psd + get("nSD.block"))) & substrate
    ties = (activ & psd) & substrate

    # The circle is circumscribed, so a point exactly 20 um away counts as
    # covered; it reaches at most 1 nm beyond.
    radius = micrometre(layout, TIE_DISTANCE) / math.cos(math.pi / CIRCLE_POINTS)
    circle = db.Polygon([db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                                  int(round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    reach.merge()

    beyond = n_activ - reach
    return [area.bbox() for area in n_activ.interacting(beyond).each()]


# wide-line spacing, a gap counted once whichever line is the wide one
def wide_space(layout, numbers):
    counts = {}
    places = []
    for rule, metals, width, run, space in WIDE_RULES:
        counts[rule] = 0
        for metal in metals:
            lines = region(layout, numbers, metal + ".drawing")
            half = micrometre(layout, width / 2)
            wide = lines.sized(-half).sized(half)
            # Shielding is off: with it, each wide line's own edges hide the
            # gap between two wide lines.
            pairs = lines.separation_check(wide, micrometre(layout, space), False,
                                           db.Region.Euclidian, None,
                                           micrometre(layout, run) + 1, None, False)
            gaps = pairs.polygons()
            gaps.merge()
            counts[rule] += gaps.count()
            places += [(rule, metal, gap.bbox()) for gap in gaps.each()]
    return counts, places


def main(arguments):
    gds, lyp = GDS, LYP
    while arguments:
        argument = arguments.pop(0)
        if argument == "--lyp" and arguments:
            lyp = arguments.pop(0)
        elif argument.startswith("-"):
            raise RuleError("usage: python3 layout/rules.py [GDS] [--lyp LAYER_PROPERTIES]")
        else:
            gds = argument

    numbers = layer_numbers(lyp)
    layout = read_layout(gds)
    scale = layout.dbu

    far = tie_distance(layout, numbers)
    for box in far:
        print(f"LU.b N+ area at {box.center().x * scale:.3f} {box.center().y * scale:.3f} um")

    counts, places = wide_space(layout, numbers)
    for rule, metal, box in places:
        print(f"{rule} {metal} gap at {box.center().x * scale:.3f} {box.center().y * scale:.3f} um")
    for rule, count in counts.items():
        print(f"{rule} {count}")

    print(f"lu_b_violations = {len(far)}")
    print(f"wide_space_violations = {sum(counts.values())}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
