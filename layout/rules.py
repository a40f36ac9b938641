# Latch-up and wide-metal spacing measurements

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LAYER_DEFINITIONS = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "layers_def.drc"

# the kit's layer names that the measurements read
KIT_LAYERS = [
    "activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw",
    "metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw", "topmetal2_drw",
]

LATCHUP_UM = 20.0

# name, kit rule, layer, least space, width exceeded, run exceeded (um)
SPACING_RULES = [
    ("m1e", "M1.e", "metal1_drw", 0.22, 0.3, 1.0),
    ("m1f", "M1.f", "metal1_drw", 0.6, 10.0, 10.0),
    *[(f"m{n}e", f"M{n}.e", f"metal{n}_drw", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"m{n}f", f"M{n}.f", f"metal{n}_drw", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("tm2br", "TM2.bR", "topmetal2_drw", 5.0, 5.0, 50.0),
]

# how far beyond each limit a margin is looked for, or the limit itself if larger
MARGIN_WINDOW_UM = 1.0

# sides of the polygon that stands for a circle in the latch-up distance
CIRCLE_SIDES = 128


class RuleError(Exception):
    pass


def say(text):
    print(f"rules.py: {text}", flush=True)


def kit_layers():
    """Layer and datatype of each needed layer, read from the kit's DRC layer definitions."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_DEFINITIONS
    if not path.is_file():
        raise RuleError(f"the kit's layer definitions are missing: {path}")
    found = {name: (int(number), int(datatype)) for name, number, datatype in
             re.findall(r"(?m)^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", path.read_text())}
    missing = [name for name in KIT_LAYERS if name not in found]
    if missing:
        raise RuleError(f"{path} defines no {', '.join(missing)}")
    return {name: found[name] for name in KIT_LAYERS}


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} holds no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"top cell {top.name} of {path} is empty")
    return layout, top


def flat(layout, top, layers, name):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def place(layout, box):
    centre = box.center()
    return f"({um(layout, centre.x):.3f}, {um(layout, centre.y):.3f})"


def circle(radius):
    """A polygon inside the circle of this radius (dbu), so distances err on the safe side."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(radius)).merged()


def latchup(layout, top, layers):
    """Worst distance from N+ Activ outside a well to a substrate tie, as the kit derives both."""
    extent = db.Region(top.bbox())
    digisub = flat(layout, top, layers, "digisub_drw")
    pwell = extent - flat(layout, top, layers, "pwell_block") - flat(layout, top, layers, "nwell_drw")
    pwell -= digisub - digisub.sized(-1)
    activ = flat(layout, top, layers, "activ_drw")
    psd = flat(layout, top, layers, "psd_drw")
    nplus = (activ - (psd + flat(layout, top, layers, "nsd_block"))) & pwell
    ties = (activ & psd) & pwell
    say(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties")

    limit = round(LATCHUP_UM / layout.dbu)
    if nplus.is_empty():
        return 0.0, []
    if ties.is_empty():
        return math.inf, list(nplus.each())

    # Bisect for the least reach that covers every N+ area, to 5 nm.
    low, high = 0, max(top.bbox().width(), top.bbox().height()) * 2
    if not (nplus - reach(ties, high)).is_empty():
        raise RuleError("LU.b: the bisection's upper bound does not cover the N+ areas")
    while high - low > 5:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    worst = um(layout, high)
    outside = (nplus - reach(ties, limit)).merged()
    return worst, list(outside.each())


def wide_spacing(layout, top, layers, rule):
    """Pairs closer than the limit beside a line wider than the width, over a longer run."""
    name, kit_rule, layer, space, width, run = rule
    metal = flat(layout, top, layers, layer)
    if metal.is_empty():
        return None, []
    half = round(width / layout.dbu) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, []
    wide_edges = metal.edges() & wide.edges()

    window = round((space + max(MARGIN_WINDOW_UM, space)) / layout.dbu)
    projection = round(run / layout.dbu) + 1
    pairs = metal.space_check(window, False, db.Metrics.Euclidian, None, projection, None)

    # keep the pairs of which one side is the edge of a wide part
    distances = []
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not (sides & wide_edges).is_empty():
            distances.append((pair.distance(), pair))
    distances.sort(key=lambda item: item[0])
    limit = round(space / layout.dbu)
    violations = [pair for distance, pair in distances if distance < limit]
    worst = um(layout, distances[0][0]) - space if distances else None
    return worst, violations


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file has more than one")
    arguments = parser.parse_args()
    try:
        layers = kit_layers()
        layout, top = load(arguments.gds, arguments.top)
        say(f"{arguments.gds}, top cell {top.name}")

        worst, outside = latchup(layout, top, layers)
        for polygon in outside:
            say(f"LU.b violation: N+ beyond {LATCHUP_UM:g} um of a substrate tie at {place(layout, polygon.bbox())}")
        print(f"lub_worst_um = {worst:.3f}" if math.isfinite(worst) else "lub_worst_um = inf")
        print(f"lub_violations = {len(outside)}")

        total = 0
        for rule in SPACING_RULES:
            name, kit_rule, layer, space, width, run = rule
            worst, violations = wide_spacing(layout, top, layers, rule)
            total += len(violations)
            for pair in violations:
                say(f"{kit_rule} violation: {um(layout, pair.distance()):.3f} um at {place(layout, pair.bbox())}")
            if worst is None:
                say(f"{kit_rule}: no line wider than {width:g} um has a neighbour within the window")
            else:
                print(f"{name}_margin_um = {worst:.3f}")
            print(f"{name}_violations = {len(violations)}")
        print(f"spacing_violations = {total}")
    except RuleError as error:
        say(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
