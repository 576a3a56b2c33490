#!/usr/bin/env python3
"""Latch-up rule LU.b and the wide-line spacing rules on GDS files, measured with KLayout.

Run with KLayout's Python ($PYTHON_EXE): rule_check.py FILE.gds [FILE.gds ...]
"""

import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("rule_check: the klayout module is missing; run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

KLAYOUT_TECH = Path("ihp-sg13g2/libs.tech/klayout/tech")
LAYER_PROPERTIES = KLAYOUT_TECH / "sg13g2.lyp"
RULE_VALUES = KLAYOUT_TECH / "drc/rule_decks/sg13g2_tech_default.json"

# kit layer names, looked up in the kit's layer properties
LAYERS = [
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "DigiSub.drawing",
    "Cont.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
    "Metal5.drawing", "TopMetal2.drawing", "IND.drawing",
]

# rule, metal, kit keys of space, width and parallel run
SPACING_RULES = [
    ("M1.e", "Metal1", "M1_e", "M1_e_w", "M1_e_cr"),
    ("M1.f", "Metal1", "M1_f", "M1_f_w", "M1_f_cr"),
] + [
    (f"M{n}.{letter}", f"Metal{n}", f"Mn_{letter}", f"Mn_{letter}_w", f"Mn_{letter}_cr")
    for n in range(2, 6) for letter in "ef"
] + [
    ("TM2.bR", "TopMetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]

# a space up to this much above the rule is still reported as the least space found
SPACE_WINDOW_UM = 5.0

# sides of the polygon that stands for a circle when ties are grown; it lies inside the circle,
# so a grown tie never covers more than the true distance
CIRCLE_SIDES = 256
DISTANCE_STEP_UM = 0.01
LISTED = 20


class CheckError(Exception):
    pass


@dataclass
class SpacingRule:
    name: str
    metal: str
    space: float
    width: float
    run: float


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise CheckError(f"kit file missing: {path}")
    return path


def kit_layers():
    """GDS layer and datatype of each kit layer name, from the kit's KLayout layer properties."""
    found = {}
    for entry in ElementTree.parse(kit_file(LAYER_PROPERTIES)).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name in LAYERS and source:
            layer, _, datatype = source.split("@")[0].partition("/")
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise CheckError("kit layer properties lack " + ", ".join(missing))
    return found


def kit_rules():
    values = json.loads(kit_file(RULE_VALUES).read_text())["drc_rules"]
    try:
        latchup = float(values["LU_b"])
        spacing = [SpacingRule(name, metal, float(values[space]), float(values[width]), float(values[run]))
                   for name, metal, space, width, run in SPACING_RULES]
    except KeyError as error:
        raise CheckError(f"kit rule values lack {error}") from None
    return latchup, spacing


class Design:
    def __init__(self, path, layers):
        if not path.is_file():
            raise CheckError("no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"unreadable: {error}") from None
        self.tops = self.layout.top_cells()
        if not self.tops:
            raise CheckError("no top cell")
        self.dbu = self.layout.dbu
        self.layers = layers

    def region(self, name):
        region = db.Region()
        index = self.layout.find_layer(*self.layers[name])
        if index is not None:
            for top in self.tops:
                region.insert(top.begin_shapes_rec(index))
        region.merge()
        return region

    def extent(self):
        box = db.Box()
        for top in self.tops:
            box += top.bbox()
        return db.Region(box)

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def point(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f})"


def circle(radius):
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES))),
                       int(round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def grown(ties, radius):
    return ties.minkowski_sum(circle(radius)) if radius > 0 else ties.dup()


def farthest_from(area, ties, design):
    """Largest distance of any point of an N+ area from the nearest tie, to DISTANCE_STEP_UM."""
    area_region = db.Region(area)
    box = area.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    step = design.to_dbu(DISTANCE_STEP_UM)
    while high - low > step:
        middle = (low + high) // 2
        nearby = ties.interacting(db.Region(area.bbox().enlarged(middle, middle)))
        if (area_region - grown(nearby, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * design.dbu


def check_latchup(design, limit):
    """LU.b, with the kit's own derivations of an N+ area and a substrate tie."""
    # p-type substrate: the layout's extent outside NWell and PWell:block, less the DigiSub edge
    digisub = design.region("DigiSub.drawing")
    pwell = design.extent() - design.region("PWell.block") - design.region("NWell.drawing")
    pwell -= digisub - digisub.sized(-1)

    activ = design.region("Activ.drawing")
    psd = design.region("pSD.drawing")
    nplus = (activ - (psd + design.region("nSD.block"))) & pwell

    # A pSD Activ tie counts only where it holds a Cont, as the kit derives its NWell ties.
    ties = ((activ & psd) & pwell).covering(design.region("Cont.drawing"))

    areas = list(nplus.each())
    if not areas:
        print(f"  LU.b: no N+ area outside a well ({counted(ties.count(), 'substrate tie')})")
        return 0
    if ties.is_empty():
        print(f"  LU.b: {counted(len(areas), 'N+ area')} outside a well and no substrate tie")
        for area in areas[:LISTED]:
            print(f"    violation: N+ area at {design.point(area.bbox())} has no tie")
        return len(areas)

    distances = sorted(((farthest_from(area, ties, design), area) for area in areas),
                       key=lambda item: -item[0])
    print(f"  LU.b: {counted(len(areas), 'N+ area')} outside a well, {counted(ties.count(), 'substrate tie')}, "
          f"farthest part {distances[0][0]:.2f} um from a tie (at most {limit:g} um)")
    for distance, area in distances[:LISTED]:
        print(f"    N+ area at {design.point(area.bbox())}: {distance:.2f} um")
    if len(distances) > LISTED:
        print(f"    and {len(distances) - LISTED} nearer areas")

    uncovered = nplus - grown(ties, design.to_dbu(limit))
    for part in uncovered.each():
        print(f"    violation: N+ at {design.point(part.bbox())} lies over {limit:g} um from a tie")
    return uncovered.count()


def check_spacing(design, rule):
    """Space beside lines wider than the rule's width over a parallel run above its length."""
    metal = design.region(f"{rule.metal}.drawing")
    source = metal
    if rule.metal == "TopMetal2":
        # the kit leaves inductors out of the wide TopMetal2 lines
        source = metal - design.region("IND.drawing")
    half = design.to_dbu(rule.width / 2)
    wide = source.sized(-half).sized(half)
    space = design.to_dbu(rule.space)
    run = design.to_dbu(rule.run) + 1

    heading = (f"  {rule.name}: {rule.metal} wider than {rule.width:g} um, run over {rule.run:g} um, "
               f"space at least {rule.space:g} um: {metal.count()} shapes, {wide.count()} wide")
    if wide.is_empty():
        print(heading + ", no wide line")
        return 0

    # Shielding is off because a wide line's own edges on the metal layer would shield it, and the
    # space between two wide lines would go unseen.
    def pairs(distance):
        return metal.separation_check(wide, distance, min_projection=run, shielded=False).each()

    nearby = pairs(space + design.to_dbu(SPACE_WINDOW_UM))
    distances = [pair.distance() for pair in nearby]
    least = f"least space {min(distances) * design.dbu:.3f} um" if distances else \
        f"no space under {rule.space + SPACE_WINDOW_UM:g} um"

    violations = {}
    for pair in pairs(space):
        violations.setdefault(pair.bbox().to_s(), pair)
    print(f"{heading}, {least}, {counted(len(violations), 'violation')}")
    for pair in list(violations.values())[:LISTED]:
        print(f"    violation at {design.point(pair.bbox())}: space {pair.distance() * design.dbu:.3f} um")
    return len(violations)


def main(argv):
    if not argv:
        print("usage: rule_check.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
        latchup_limit, spacing_rules = kit_rules()
    except (CheckError, OSError, ValueError, ElementTree.ParseError) as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    violations = 0
    failed = []
    for name in argv:
        path = Path(name)
        try:
            design = Design(path, layers)
        except CheckError as error:
            print(f"{path}: {error}")
            failed.append(name)
            continue
        print(f"{path}: top cell {', '.join(top.name for top in design.tops)}, dbu {design.dbu:g} um")
        found = check_latchup(design, latchup_limit)
        for rule in spacing_rules:
            found += check_spacing(design, rule)
        print(f"  {counted(found, 'violation')}")
        violations += found

    checked = len(argv) - len(failed)
    print(f"rule_check: {counted(violations, 'violation')} in {counted(checked, 'file')}, "
          f"{counted(len(failed), 'file')} not checked")
    if failed:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
