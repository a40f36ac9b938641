# Summing-node hold layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DEFAULT_GDS = "build/gds/vg_hold.gds"

# Capacitor at the west, then the rows, the Metal3 trunks and the dividers. The
# 81.6 um square is drawn as two halves in parallel, because the kit's deck allows
# at most 5625 um2 in one MIM (MIM.g); the halves add 7 fF of edge to 10 pF.
CAP_HALF = {"w": "81.6u", "l": "40.8u"}
CAP_SIDE = 81.6 + 1.2
CAP_GAP = 2.0
CAP_BOTTOM = 17.0
ROWS_X = CAP_SIDE + 3.0
TRUNK_START = ROWS_X + 39.0
TRUNK_NETS = [
    "sense_p", "source_p", "sense_n", "source_n", "vbp", "pd", "pdb",
    "va", "dp", "sp", "sn", "sd", "cs", "gt", "th", "x1r", "na", "nb", "te", "da",
]
RAILS = {"vss": 1.0, "vdd": 1.0}
RAIL_WIDTH = 3.0


def trunks():
    """Rails first with room for their wide pins, then one 0.8 um pitch a net."""
    places = {"vss": TRUNK_START + 1.5, "vdd": TRUNK_START + 5.5}
    for index, net in enumerate(TRUNK_NETS):
        places[net] = kit.snap(TRUNK_START + 8.0 + index * kit.TRACK_PITCH)
    return places


TRUNK = trunks()
DIVIDERS_X = max(TRUNK.values()) + 3.0

# pins on the south edge: the summing-node pins mirrored about the block's centre
PIN_OFFSETS = {"sense_p": -6.0, "source_p": -2.0, "source_n": 2.0, "sense_n": 6.0}
OTHER_PINS = {"vbp": 50.0, "pd": 54.0, "pdb": 58.0, "vbn": 62.0}
JOG_Y = {"sense_p": 2.5, "source_p": 4.0, "source_n": 5.5, "sense_n": 7.0, "vbp": 8.5, "pd": 10.0, "pdb": 11.5}
ROW_START = 20.5
ROW_SPACE = 1.2
WELL_MARGIN = 0.5
WELL_SPACE = 2.0
INNER = ["gt", "th", "x1r", "na", "nb", "te", "da", "va", "dp", "cs", "sd", "sp", "sn"]


def nmos(w, l, ng=1):
    return ("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


def pmos(w, l, ng=1):
    return ("pmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


# device, gate, source, drain, flipped; dummies have every terminal on their body's net
ROW_NMOS = [
    (nmos(1, 4), "vss", "vss", "vss", False),
    (nmos(1, 4), "da", "vss", "da", False),
    (nmos(1, 4), "da", "vss", "va", True),
    (nmos(1, 4), "vss", "vss", "vss", False),
    (nmos(3.4, 2), "x1r", "vss", "x1r", False),
    (nmos(1, 0.13), "pd", "vss", "th", False),
    (nmos(0.3, 0.13), "pd", "vss", "va", False),
    (nmos(1, 0.5), "pdb", "gt", "vbp", False),
    (nmos(8, 0.3), "va", "cc", "dp", False),
    (nmos(8, 0.13), "pdb", "cs", "cc", True),
]

# error amplifier pair in the te well
ROW_AMPLIFIER = [
    (pmos(4, 2), "te", "te", "te", False),
    (pmos(4, 2), "nb", "te", "da", False),
    (pmos(4, 2), "na", "te", "va", True),
    (pmos(4, 2), "te", "te", "te", False),
]

# tail gate, the amplifier's tail and the pull-ups
ROW_SWITCHES = [
    (pmos(1, 0.5), "pd", "gt", "vbp", False),
    (pmos(1, 0.5), "pdb", "vdd", "gt", False),
    (pmos(1, 0.5), "pdb", "vdd", "dp", False),
    (pmos(1, 10), "gt", "vdd", "te", False),
]

# copy of the input pair in the th well
ROW_COPY = [
    (pmos(20, 1), "th", "th", "th", False),
    (pmos(20, 1), "sense_p", "th", "x1r", False),
    (pmos(20, 1), "sense_n", "th", "x1r", True),
    (pmos(20, 1), "th", "th", "th", False),
]

# sources in common centroid about their diode, then the copy's tail
SOURCE_P = (pmos(20, 1), "dp", "sp", "source_p")
SOURCE_N = (pmos(20, 1), "dp", "sn", "source_n")
ROW_SOURCES = [
    (pmos(20, 1), "vdd", "vdd", "vdd", False),
    (*SOURCE_P, False),
    (*SOURCE_N, False),
    (pmos(10, 1), "dp", "sd", "dp", False),
    (*SOURCE_N, True),
    (*SOURCE_P, True),
    (pmos(20, 1), "vdd", "vdd", "vdd", False),
    (pmos(20, 0.5), "vdd", "vdd", "vdd", False),
    (pmos(60, 0.5, 3), "gt", "vdd", "th", False),
    (pmos(20, 0.5), "vdd", "vdd", "vdd", False),
]

# degeneration of the sources side by side between dummies; bottom and top ends
DEGENERATION = {"w": "2u", "l": "4u"}
ROW_DEGENERATION = [
    (DEGENERATION, "vdd", "vdd"),
    (DEGENERATION, "sp", "vdd"),
    (DEGENERATION, "sn", "vdd"),
    (DEGENERATION, "vdd", "vdd"),
]

# dividers and the diode's resistors, bottoms aligned
def rhigh(length):
    return {"w": "1u", "l": f"{length}u"}


ROW_DIVIDERS = [
    (rhigh(127.9), "nb", "vss"),
    (rhigh(98.3), "na", "th"),
    (rhigh(83.7), "na", "vss"),
    (rhigh(55.1), "nb", "x1r"),
    (rhigh(8), "sd", "vdd"),
    (rhigh(3.7), "cs", "vss"),
]


def pmos_row(top, routing, key, units, y, tie_net, tie_below=False):
    extent, _ = kit.device_row(top, routing, key, units, y, x=ROWS_X, tie=("ntap", tie_net), tie_below=tie_below)
    left, bottom, right, upper = extent
    kit.nwell(top, left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, upper + WELL_MARGIN)
    return upper + WELL_MARGIN


def next_row(upper, units, tie_below=False):
    return kit.snap(upper + WELL_SPACE + kit.gate_depth(units) + (1.5 if tie_below else 0.0))


def build():
    layout, top = kit.new_layout("vg_hold")
    routing = kit.Routing(top, TRUNK, RAILS)

    # place the hold capacitor, fed from below, and join its upper half on both plates
    lower, _ = kit.mim(top, routing, "hold_cap", CAP_HALF, 0.0, CAP_BOTTOM, "va", "vss")
    plate = lower.boxes("metal5")[0]
    upper = kit.pcell(top, "cmim", CAP_HALF, 0.6, kit.snap(plate.top + CAP_GAP + 0.6))
    upper_plate = upper.boxes("metal5")[0]
    kit.box(top, "metal5", plate.left, plate.top - 0.1, plate.right, upper_plate.bottom + 0.1)
    first, second = lower.boxes("topmetal1")[0], upper.boxes("topmetal1")[0]
    kit.box(top, "topmetal1", first.right - 4.0, first.top - 2.0, first.right - 1.0, second.bottom + 2.0)

    # place the dividers east of the trunks
    kit.resistor_row(top, routing, "dividers", ROW_DIVIDERS, ROW_START - 0.4, x=DIVIDERS_X, pitch=3.0, fill=False)

    # place the NMOS row under its substrate tie
    y = kit.snap(ROW_START + kit.gate_depth(ROW_NMOS))
    extent, _ = kit.device_row(top, routing, "nmos", ROW_NMOS, y, x=ROWS_X, tie=("ptap", "vss"))
    upper = extent[3]

    # place the PMOS rows, each in its own well
    upper = pmos_row(top, routing, "amplifier", ROW_AMPLIFIER, next_row(upper, ROW_AMPLIFIER), "te")
    upper = pmos_row(top, routing, "switches", ROW_SWITCHES, next_row(upper, ROW_SWITCHES), "vdd")
    upper = pmos_row(top, routing, "copy", ROW_COPY, next_row(upper, ROW_COPY, True), "th", tie_below=True)
    upper = pmos_row(top, routing, "sources", ROW_SOURCES, next_row(upper, ROW_SOURCES, True), "vdd", tie_below=True)

    # place the degeneration above the sources
    y = kit.snap(upper + ROW_SPACE + 0.41 + 0.9 + 2 * kit.TRACK_PITCH + 0.15)
    kit.resistor_row(top, routing, "degeneration", ROW_DEGENERATION, y, x=ROWS_X + 2.0, pitch=2.5)

    # take the pins to the south edge
    extent = top.dbbox()
    centre = kit.snap((extent.left + extent.right) / 2)
    trunk_span = (min(TRUNK.values()) - 1.0, max(TRUNK.values()) + 1.0)
    places = {net: kit.snap(centre + offset) for net, offset in PIN_OFFSETS.items()}
    places.update(OTHER_PINS)
    for net, x in places.items():
        if trunk_span[0] < x < trunk_span[1]:
            raise kit.BuildError(f"pin {net} at x = {x} lies among the trunks")
        if net in JOG_Y:
            y_jog = JOG_Y[net]
            routing.jog(net, y_jog, x)
            kit.via(top, "metal2", "metal3", x, y_jog)
            kit.box(top, "metal3", x - 0.5, 1.0, x + 0.5, y_jog + 0.5)
        kit.edge_pin(top, "metal3", net, "south", x, 0.0)
    for net in RAILS:
        routing.reach(net, RAILS[net] / 2)
        kit.edge_pin(top, "metal3", net, "south", TRUNK[net], 0.0, width=RAIL_WIDTH)
    routing.draw()

    # label the inner nets on their trunks
    for net in INNER:
        kit.label(top, "metal3", net, TRUNK[net], max(routing.trunk_ys[net]))
    return layout, top


if __name__ == "__main__":
    sys.exit(kit.draw_block("vg_hold.py", "Draw the summing-node hold from the kit's PCells.", DEFAULT_GDS, build, (600, 800)))
