# Bias layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DEFAULT_GDS = "build/gds/bias.gds"

# Metal3 trunks east of the rows, west to east; the rails leave room for their wide pins
TRUNK = {
    "iref": 25.0, "pin": 25.8, "fn": 26.6, "sb": 27.4, "pb": 28.2,
    "vss": 30.7, "vdd": 34.7,
    "vbn": 37.2, "vbp": 38.0, "pd": 38.8, "pdb": 39.6,
}
RAILS = {"vss": 1.0, "vdd": 1.0}

# pins: net, edge and height of its Metal2 jog in the band below the rows
PINS = [
    ("pdb", "east", 2.5), ("pd", "east", 4.0), ("vbp", "east", 5.5), ("vbn", "east", 7.0),
    ("pin", "west", 8.5), ("iref", "west", 10.0),
]
RAIL_WIDTH = 3.0
ROW_START = 11.0
ROW_SPACE = 1.2
WELL_MARGIN = 0.5
INNER = ["fn", "sb", "pb"]


def nmos(w, l, ng=1):
    return ("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


def pmos(w, l, ng=1):
    return ("pmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


# device, gate, source, drain, flipped; dummies have every terminal on the rail
N_UNIT = nmos(4, 1)
N_DUMMY = (N_UNIT, "vss", "vss", "vss", False)
P_DUMMY = (pmos(20, 0.5), "vdd", "vdd", "vdd", False)

# power-down switches and the source lift
ROW_SWITCHES = [
    (nmos(1, 0.13), "pd", "sb", "iref", False),
    (nmos(1, 0.13), "pd", "vss", "vbn", False),
    (nmos(10, 0.13), "pdb", "fn", "iref", False),
    (nmos(80, 0.13, 8), "pdb", "vss", "sb", False),
]

# reference diode between the two halves of the tail line's mirror
ROW_MIRROR = [
    N_DUMMY,
    (N_UNIT, "vbn", "sb", "pb", False),
    (N_UNIT, "iref", "vss", "iref", False),
    (N_UNIT, "vbn", "sb", "pb", True),
    N_DUMMY,
]

# gate filters, bottom and top ends
RESISTOR = {"w": "1u", "l": "13.4u"}
ROW_RESISTORS = [(RESISTOR, "fn", "vbn"), (RESISTOR, "pb", "vbp")]

# tail line's diode between dummies, the vbp pull-up and the pd pin's pull-up
ROW_PMOS = [
    (pmos(0.15, 10), "vss", "vdd", "pin", False),
    (pmos(1, 1), "pdb", "vdd", "vbp", False),
    P_DUMMY,
    (pmos(80, 0.5, 4), "pb", "vdd", "pb", False),
    P_DUMMY,
]

CAP = {"w": "25.8u", "l": "25.8u"}
CAP_SIDE = 25.8 + 1.2
CAP_SPACE = 2.0


def build():
    layout, top = kit.new_layout("bias")
    routing = kit.Routing(top, TRUNK, RAILS)

    # place the NMOS rows under their substrate ties
    y = ROW_START + kit.gate_depth(ROW_SWITCHES)
    extent, _ = kit.device_row(top, routing, "switches", ROW_SWITCHES, y, tie=("ptap", "vss"))
    y = kit.snap(extent[3] + ROW_SPACE + kit.gate_depth(ROW_MIRROR))
    extent, _ = kit.device_row(top, routing, "mirror", ROW_MIRROR, y, tie=("ptap", "vss"))

    # place the filter resistors
    y = kit.snap(extent[3] + ROW_SPACE + 0.9 + 0.8 + 0.15 + 0.41)
    extent, _ = kit.resistor_row(top, routing, "filters", ROW_RESISTORS, y, x=2.0, pitch=3.0, fill=False)

    # place the PMOS row in its well, with ties above and below the 20 um fingers
    y = kit.snap(extent[3] + ROW_SPACE + 2.0 + kit.gate_depth(ROW_PMOS))
    extent, _ = kit.device_row(top, routing, "pmos", ROW_PMOS, y, tie=("ntap", "vdd"), tie_below=True)
    left, bottom, right, upper = extent
    kit.nwell(top, left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, upper + WELL_MARGIN)

    # place the filter capacitors side by side above the rows
    y = kit.snap(upper + WELL_MARGIN + 1.0 + 4.4)
    kit.mim(top, routing, "cbn", CAP, 0.0, y, "vbn", "vss")
    kit.mim(top, routing, "cbp", CAP, CAP_SIDE + CAP_SPACE, y + 3.4, "vdd", "vbp")

    # take the pins through the band below the rows to the block's sides
    extent = top.dbbox()
    edges = {"east": kit.snap(max(extent.right, max(TRUNK.values()) + 2.5)), "west": kit.snap(extent.left - 1.0)}
    for net, side, y_pin in PINS:
        x_stub = edges[side] + (-0.75 if side == "east" else 0.75)
        routing.jog(net, y_pin, x_stub)
        kit.via(top, "metal2", "metal3", x_stub, y_pin)
        kit.edge_pin(top, "metal3", net, side, y_pin, edges[side])
    for net in RAILS:
        routing.reach(net, RAILS[net] / 2)
        kit.edge_pin(top, "metal3", net, "south", TRUNK[net], 0.0, length=1.5, width=RAIL_WIDTH)
    routing.draw()

    # label the inner nets on their trunks
    for net in INNER:
        kit.label(top, "metal3", net, TRUNK[net], max(routing.trunk_ys[net]))
    return layout, top


if __name__ == "__main__":
    sys.exit(kit.draw_block("bias.py", "Draw the bias from the kit's PCells.", DEFAULT_GDS, build, (600, 800)))
