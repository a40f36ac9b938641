# OTA layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DEFAULT_GDS = "build/gds/ota.gds"

GAP = 1.0
TRACK = 0.3
TRACK_PITCH = 0.8
TRACK_START = 0.6
GATE_DROP = 0.55
GATE_TRACK_START = 1.3
ROW_SPACE = 1.6
BUS = 0.5
BUS_PITCH = 1.2

# Metal3 trunks, mirrored about x = 0 where the nets come in pairs
TRUNK = {
    "x1p": -25.0, "x1n": 25.0,
    "x2p": -26.2, "x2n": 26.2,
    "o3n": -27.4, "o3p": 27.4,
    "vgp": -28.6, "vgn": 28.6,
    "m1": -29.8, "m2": 29.8,
    "tail": -31.0, "tail2": 31.0,
    "vbp": -32.2, "vbn": 32.2,
    "vss": -33.4, "vdd": 33.4,
    "cmc": -34.6, "pd": 34.6,
    "pdb": -35.8,
}
EDGE = 36.0

PORTS = ["vgp", "vgn", "o3p", "o3n", "cmc", "vbp", "vbn", "pd", "pdb", "vdd", "vss"]
INNER = ["tail", "x1p", "x1n", "m1", "tail2", "x2p", "x2n", "m2"]


def pmos(w, l, ng):
    return ("pmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


def nmos(w, l, ng):
    return ("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


# device, gate, source, drain, flipped; a dummy has every terminal on the rail
P_DUMMY_16 = (pmos(16, 0.5, 1), "vdd", "vdd", "vdd", False)
P_DUMMY_20 = (pmos(20, 1, 1), "tail", "tail", "tail", False)
N_DUMMY_6 = (nmos(6, 2, 1), "vss", "vss", "vss", False)
N_DUMMY_12 = (nmos(12, 1, 1), "vss", "vss", "vss", False)
N_DUMMY_8 = (nmos(8, 1, 1), "vss", "vss", "vss", False)

# stage 3 and the stage-2 loads, common centroid between them
ROW_OUTPUT_LOADS = [
    P_DUMMY_16,
    (pmos(192, 0.5, 12), "x2p", "vdd", "o3n", False),
    (pmos(26, 0.5, 2), "m2", "vdd", "x2p", False),
    (pmos(26, 0.5, 2), "m2", "vdd", "x2n", False),
    (pmos(26, 0.5, 2), "m2", "vdd", "x2n", True),
    (pmos(26, 0.5, 2), "m2", "vdd", "x2p", True),
    (pmos(192, 0.5, 12), "x2n", "vdd", "o3p", True),
    P_DUMMY_16,
]

# stage-1 tail
ROW_TAIL = [(pmos(960, 0.5, 48), "vbp", "vdd", "tail", False)]

# input pair, cross-coupled over two rows
PAIR = {"a": (pmos(180, 1, 9), "vgp", "tail", "x1p"), "b": (pmos(180, 1, 9), "vgn", "tail", "x1n")}
ROW_PAIR_UPPER = [P_DUMMY_20, (*PAIR["a"], False), (*PAIR["b"], True), P_DUMMY_20]
ROW_PAIR_LOWER = [P_DUMMY_20, (*PAIR["b"], False), (*PAIR["a"], True), P_DUMMY_20]

# stage-1 loads, interdigitated
LOADS = {"a": (nmos(6, 2, 1), "m1", "vss", "x1p"), "b": (nmos(6, 2, 1), "m1", "vss", "x1n")}
ROW_LOADS = [N_DUMMY_6] + [(*LOADS[unit], index >= 5) for index, unit in enumerate("ababababab")] + [N_DUMMY_6]

# stage-2 pair in common centroid about its tail
STAGE2 = {"a": (nmos(108, 1, 9), "x1p", "tail2", "x2p"), "b": (nmos(108, 1, 9), "x1n", "tail2", "x2n")}
ROW_STAGE2 = [
    N_DUMMY_12,
    (*STAGE2["a"], False),
    (*STAGE2["b"], False),
    (nmos(52, 1, 13), "vbn", "vss", "tail2", False),
    (*STAGE2["b"], True),
    (*STAGE2["a"], True),
    N_DUMMY_12,
]

# stage-3 sinks
ROW_SINKS = [
    N_DUMMY_8,
    (nmos(24, 1, 3), "cmc", "vss", "o3n", False),
    (nmos(32, 1, 8), "vbn", "vss", "o3n", False),
    (nmos(32, 1, 8), "vbn", "vss", "o3p", True),
    (nmos(24, 1, 3), "cmc", "vss", "o3p", True),
    N_DUMMY_8,
]

# power-down clamps: stage-2 gates to vss, stage-3 gates to vdd
ROW_CLAMPS_N = [(nmos(3, 0.13, 1), "pd", "vss", "x1p", False), (nmos(3, 0.13, 1), "pd", "vss", "x1n", True)]
ROW_CLAMPS_P = [(pmos(3, 1, 1), "pdb", "vdd", "x2p", False), (pmos(3, 1, 1), "pdb", "vdd", "x2n", True)]

# resistors left to right, bottom and top nets
RESISTOR = {"w": "1u", "l": "6.65u"}
RESISTORS = [("x2p", "m2"), ("x1p", "m1"), ("x1n", "m1"), ("x2n", "m2")]
RESISTOR_PITCH = 3.0

# Miller capacitors: Cm1 halves in a column each side of the devices, upper
# then lower, and Cm2 halves in a row below the buses; size, top plate, bottom plate
CM1 = {"w": "67.1u", "l": "67.1u"}
CM2 = {"w": "14.1u", "l": "14.1u"}
CM1_LEFT = [(CM1, "outp", "x1p"), (CM1, "outn", "x1n")]
CM1_RIGHT = [(CM1, "outn", "x1n"), (CM1, "outp", "x1p")]
CM2_ROW = [(CM2, "outn", "x2p"), (CM2, "outp", "x2n"), (CM2, "outp", "x2n"), (CM2, "outn", "x2p")]
CAP_GAP = 3.0
COLUMN_X = EDGE + 3.5
BUS_ORDER = ["outp", "x1p", "x2p", "x2n", "x1n", "outn"]


def snap(value):
    return round(value * 200) / 200


class Wiring:
    """Metal2 tracks of each row and the Metal3 trunks that join them."""

    def __init__(self, top):
        self.top = top
        self.tracks = {}
        self.trunk_ys = {net: [] for net in TRUNK}

    def track(self, key, net, y):
        self.tracks.setdefault((key, net), {"y": y, "xs": []})
        if self.tracks[(key, net)]["y"] != y:
            raise kit.BuildError(f"track {net} of {key} given at two heights")

    def drop(self, key, net, x, y):
        """A Via1 from Metal1 at (x, y) onto the row's track of the net."""
        entry = self.tracks.get((key, net))
        if entry is None or abs(entry["y"] - y) > 1e-6:
            raise kit.BuildError(f"no track {net} at y = {y} in {key}")
        kit.via(self.top, "metal1", "metal2", x, y)
        entry["xs"].append(x)

    def tap(self, net, x, y):
        kit.via(self.top, "metal1", "metal3", x, y)
        self.trunk_ys[net].append(y)

    def draw(self):
        for (key, net), entry in self.tracks.items():
            if not entry["xs"]:
                raise kit.BuildError(f"track {net} of {key} joins nothing")
            xs = entry["xs"] + [TRUNK[net]]
            kit.wire(self.top, "metal2", [(min(xs), entry["y"]), (max(xs), entry["y"])], TRACK)
            kit.via(self.top, "metal2", "metal3", TRUNK[net], entry["y"])
            self.trunk_ys[net].append(entry["y"])
        for net, ys in self.trunk_ys.items():
            if not ys:
                raise kit.BuildError(f"trunk {net} joins nothing")

            # a net met once gets a short trunk for its label
            if len(ys) == 1:
                ys.append(ys[0] + 1.0)
            kit.wire(self.top, "metal3", [(TRUNK[net], min(ys)), (TRUNK[net], max(ys))], TRACK)


def place_units(top, units, y):
    """Place a row of units GAP apart, centred on x = 0."""
    placed = []
    x = 0.0
    for (kind, params), gate, source, drain, flipped in units:
        device = kit.pcell(top, kind, params, x, y)
        activ = device.boxes("activ")[0]
        if abs(activ.bottom - y) > 1e-6:
            raise kit.BuildError(f"{kind} {params} has its Activ at {activ.bottom}, not {y}")
        placed.append((device, gate, source, drain, flipped))
        x = activ.right + GAP
    left = placed[0][0].boxes("activ")[0].left
    right = placed[-1][0].boxes("activ")[0].right
    shift = snap(-(left + right) / 2)
    for device, *_ in placed:
        device.instance.transform(kit.pya.Trans(kit.dbu(shift), 0))
    return placed


def draw_row(top, wiring, key, units, y_top):
    """A row of transistors whose Activ tops meet y_top; returns the lowest y used."""
    height = max(float(params["w"][:-1]) / params["ng"] for (kind, params), *_ in units)
    y = snap(y_top - height)
    body_nets = []
    gate_nets = []
    for unit in units:
        for net in (unit[2], unit[3]):
            if net not in body_nets:
                body_nets.append(net)
        if unit[1] not in gate_nets:
            gate_nets.append(unit[1])
    shortest = min(float(params["w"][:-1]) / params["ng"] for (kind, params), *_ in units)
    body_y = {net: snap(y + TRACK_START + k * TRACK_PITCH) for k, net in enumerate(body_nets)}
    gate_y = {net: snap(y - GATE_TRACK_START - k * TRACK_PITCH) for k, net in enumerate(gate_nets)}
    if max(body_y.values()) > y + shortest - TRACK_START:
        raise kit.BuildError(f"row {key}: {len(body_nets)} tracks do not fit on {shortest} um fingers")
    for net, track_y in body_y.items():
        wiring.track((key, "body"), net, track_y)
    for net, track_y in gate_y.items():
        wiring.track((key, "gate"), net, track_y)

    placed = place_units(top, units, y)
    for device, gate, source, drain, flipped in placed:
        strips = device.boxes("metal1")
        if len(strips) != len(device.boxes("gatpoly")) + 1:
            raise kit.BuildError(f"row {key}: a device has {len(strips)} Metal1 strips for its fingers")
        nets = [source if k % 2 == 0 else drain for k in range(len(strips))]
        if flipped:
            nets.reverse()
        for strip, net in zip(strips, nets):
            wiring.drop((key, "body"), net, snap(strip.center().x), body_y[net])

        # join the gate fingers below the Activ and take them to the gate track
        poly = device.boxes("gatpoly")
        activ = device.boxes("activ")[0]
        pad_y = snap(activ.bottom - GATE_DROP)
        kit.box(top, "gatpoly", poly[0].left, pad_y - 0.15, poly[-1].right, poly[0].bottom + 0.01)
        x = snap((poly[0].left + poly[-1].right) / 2)
        kit.via(top, "gatpoly", "metal1", x, pad_y)
        kit.box(top, "metal1", x - 0.15, gate_y[gate] - 0.1, x + 0.15, pad_y + 0.08)
        wiring.drop((key, "gate"), gate, x, gate_y[gate])
    return min(gate_y.values()) - TRACK / 2


def draw_resistors(top, wiring, y_top):
    """The midpoint resistors in one row; returns the lowest y used."""
    upper_y = {"m1": snap(y_top - 0.15), "m2": snap(y_top - 0.15 - TRACK_PITCH)}
    body_top = upper_y["m2"] - 1.0
    first = -RESISTOR_PITCH * (len(RESISTORS) - 1) / 2 - 0.5
    units = []
    for index, (bottom_net, top_net) in enumerate(RESISTORS):
        unit = kit.pcell(top, "rhigh", RESISTOR, snap(first + index * RESISTOR_PITCH), 0)
        units.append((unit, bottom_net, top_net))
    pads = units[0][0].boxes("metal1")
    shift = snap(body_top - pads[-1].top)
    for unit, *_ in units:
        unit.instance.transform(kit.pya.Trans(0, kit.dbu(shift)))
    lowest = units[0][0].boxes("metal1")[0].bottom
    lower_y = {net: snap(lowest - 1.0 - k * TRACK_PITCH) for k, net in enumerate(["x2p", "x1p", "x1n", "x2n"])}
    for net, track_y in upper_y.items():
        wiring.track(("resistors", "upper"), net, track_y)
    for net, track_y in lower_y.items():
        wiring.track(("resistors", "lower"), net, track_y)

    for unit, bottom_net, top_net in units:
        bottom, upper = sorted(unit.boxes("metal1"), key=lambda box: box.bottom)
        x = snap(bottom.center().x)
        kit.box(top, "metal1", x - 0.15, lower_y[bottom_net] - 0.1, x + 0.15, bottom.top)
        wiring.drop(("resistors", "lower"), bottom_net, x, lower_y[bottom_net])
        kit.box(top, "metal1", x - 0.15, upper.bottom, x + 0.15, upper_y[top_net] + 0.1)
        wiring.drop(("resistors", "upper"), top_net, x, upper_y[top_net])
    return min(lower_y.values()) - TRACK / 2


def substrate_tie(top, wiring, y_top):
    """A ptap strip across the block, tied to the vss trunk; returns its bottom."""
    y = snap(y_top - 1.0)
    kit.ptap(top, -EDGE, y, 2 * EDGE, 1)
    wiring.tap("vss", TRUNK["vss"], y + 0.5)
    return y


def well_tie(top, wiring, y):
    kit.ntap(top, -EDGE, y, 2 * EDGE, 1)
    wiring.tap("vdd", TRUNK["vdd"], y + 0.5)


def guard_ring(top, wiring, x1, x2, bars, width=0.6):
    """An n+ ladder in the pair's well, its rungs at the given heights, tied to the tail trunk."""
    bars = sorted(bars)
    sides = [(x1, y, x2, y + width) for y in bars]
    for low, high in zip(bars, bars[1:]):
        sides += [(x1, low + width, x1 + width, high), (x2 - width, low + width, x2, high)]
    for side in sides:
        kit.box(top, "activ", *side)
        kit.box(top, "metal1", *side)

    # contacts along the middle of each side, 0.36 um apart
    pitch = 0.36
    half = 0.08
    for sx1, sy1, sx2, sy2 in sides:
        horizontal = sx2 - sx1 > sy2 - sy1
        length = (sx2 - sx1) if horizontal else (sy2 - sy1)
        count = int((length - 0.6) / pitch) + 1
        start = (length - (count - 1) * pitch) / 2
        for k in range(count):
            along = start + k * pitch
            cx = snap(sx1 + along) if horizontal else snap((sx1 + sx2) / 2)
            cy = snap((sy1 + sy2) / 2) if horizontal else snap(sy1 + along)
            kit.box(top, "cont", cx - half, cy - half, cx + half, cy + half)
    for y in bars:
        wiring.tap("tail", TRUNK["tail"], snap(y + width / 2))


def size_of(params):
    return float(params["w"][:-1])


def capacitor(top, params, x, y):
    """One MIM half whose Metal5 plate has its lower left corner at (x, y)."""
    cap = kit.pcell(top, "cmim", params, snap(x + 0.6), snap(y + 0.6))
    return cap.boxes("metal5")[0], cap.boxes("topmetal1")[0]


def straight_tabs(top, bus_y, ends, plate, upper, nets, upward):
    """Take a half's plates straight up or down to their buses."""
    upper_net, lower_net = nets
    width = plate.width()
    x_low = snap(plate.left + 0.2 * width)
    x_high = snap(plate.right - 0.2 * width)
    if upward:
        kit.box(top, "metal5", x_low - 0.5, plate.top - 0.1, x_low + 0.5, bus_y[lower_net] + 0.5)
        kit.box(top, "topmetal1", x_high - 1.0, upper.top - 2.0, x_high + 1.0, bus_y[upper_net] + 1.0)
    else:
        kit.box(top, "metal5", x_low - 0.5, bus_y[lower_net] - 0.5, x_low + 0.5, plate.bottom + 0.1)
        kit.box(top, "topmetal1", x_high - 1.0, bus_y[upper_net] - 1.0, x_high + 1.0, upper.bottom + 2.0)
    kit.via(top, "metal4", "metal5", x_low, bus_y[lower_net])
    kit.via(top, "metal4", "topmetal1", x_high, bus_y[upper_net])
    ends[lower_net].append(x_low)
    ends[upper_net].append(x_high)


def lane_tabs(top, bus_y, ends, plate, upper, nets, side):
    """Take an upper half's plates out to lanes at the outer side and down to their buses."""
    upper_net, lower_net = nets
    outer = plate.left if side < 0 else plate.right
    x_low = snap(outer + side * 2.5)
    x_high = snap(outer + side * 6.0)
    y_low = snap(plate.center().y - 10.0)
    y_high = snap(plate.center().y + 10.0)
    edge = plate.left + 0.1 if side < 0 else plate.right - 0.1
    kit.box(top, "metal5", x_low, y_low - 0.5, edge, y_low + 0.5)
    kit.box(top, "metal5", x_low - 0.5, bus_y[lower_net] - 0.5, x_low + 0.5, y_low + 0.5)
    inner = upper.left + 2.0 if side < 0 else upper.right - 2.0
    kit.box(top, "topmetal1", x_high, y_high - 1.0, inner, y_high + 1.0)
    kit.box(top, "topmetal1", x_high - 1.0, bus_y[upper_net] - 1.0, x_high + 1.0, y_high + 1.0)
    kit.via(top, "metal4", "metal5", x_low, bus_y[lower_net])
    kit.via(top, "metal4", "topmetal1", x_high, bus_y[upper_net])
    ends[lower_net].append(x_low)
    ends[upper_net].append(x_high)


def draw_capacitors(top, y_top):
    """The Miller capacitors around their Metal4 buses, which start at y_top."""
    bus_y = {net: snap(y_top - BUS / 2 - k * BUS_PITCH) for k, net in enumerate(BUS_ORDER)}
    ends = {net: [] for net in BUS_ORDER}

    # Cm1 columns above the buses, crossed so each capacitor's halves share a centroid
    column_bottom = y_top + CAP_GAP
    for side, halves in ((-1, CM1_LEFT), (1, CM1_RIGHT)):
        pitch = size_of(CM1) + 1.2 + CAP_GAP
        for level, (params, *nets) in enumerate(reversed(halves)):
            extent = size_of(params) + 1.2
            x = COLUMN_X if side > 0 else -COLUMN_X - extent
            plate, upper = capacitor(top, params, x, column_bottom + level * pitch)
            if level == 0:
                straight_tabs(top, bus_y, ends, plate, upper, nets, upward=False)
            else:
                lane_tabs(top, bus_y, ends, plate, upper, nets, side)

    # Cm2 row below the buses
    extents = [size_of(params) + 1.2 for params, *_ in CM2_ROW]
    x = -(sum(extents) + CAP_GAP * (len(extents) - 1)) / 2
    row_top = min(bus_y.values()) - 3.0
    for (params, *nets), extent in zip(CM2_ROW, extents):
        plate, upper = capacitor(top, params, x, row_top - extent)
        straight_tabs(top, bus_y, ends, plate, upper, nets, upward=True)
        x += extent + CAP_GAP
    return bus_y, ends


def build():
    layout, top = kit.new_layout("ota")
    wiring = Wiring(top)

    # stage-3 gate clamps above the output stage, in the same vdd well
    clamps_top = 5.5
    well_tie(top, wiring, clamps_top + 0.5)
    draw_row(top, wiring, "clamps_p", ROW_CLAMPS_P, clamps_top)
    well_top = 0.0
    well_tie(top, wiring, well_top - 1.5)
    y = draw_row(top, wiring, "output_loads", ROW_OUTPUT_LOADS, well_top - 2.5)
    well_tie(top, wiring, snap(y - 1.5))
    y = draw_row(top, wiring, "tail", ROW_TAIL, y - 3.0)
    well_tie(top, wiring, y - 1.8)
    well_bottom = y - 2.3
    kit.nwell(top, -EDGE - 0.5, well_bottom, EDGE + 0.5, clamps_top + 2.0)

    # input pair in its own well inside the guard ring
    pair_top = well_bottom - 3.0
    ring_top = pair_top - 0.5
    y = draw_row(top, wiring, "pair_upper", ROW_PAIR_UPPER, ring_top - 1.5)

    # Put a rung of the ring between the rows: the middle of a 20 um finger
    # is otherwise beyond the 20 um that LU.a allows from a well tie.
    rung = snap(y - 1.05)
    y = draw_row(top, wiring, "pair_lower", ROW_PAIR_LOWER, rung - 1.5)
    ring_bottom = snap(y - 1.0)
    guard_ring(top, wiring, -EDGE, EDGE, [ring_bottom, rung, snap(ring_top - 0.6)])
    kit.nwell(top, -EDGE - 0.5, ring_bottom - 0.5, EDGE + 0.5, pair_top)

    # stage-1 loads, midpoint resistors, stage 2 and the sinks
    y = substrate_tie(top, wiring, ring_bottom - 2.5)
    y = draw_row(top, wiring, "loads", ROW_LOADS, y - 1.5)
    y = draw_resistors(top, wiring, y - ROW_SPACE)
    y = substrate_tie(top, wiring, y - 1.0)
    y = draw_row(top, wiring, "stage2", ROW_STAGE2, y - 1.5)
    y = substrate_tie(top, wiring, y - 1.0)
    y = draw_row(top, wiring, "sinks", ROW_SINKS, y - 1.5)
    y = substrate_tie(top, wiring, y - 1.0)
    y = draw_row(top, wiring, "clamps_n", ROW_CLAMPS_N, y - 1.5)
    y = substrate_tie(top, wiring, y - 1.0)

    # Miller capacitors, their buses fed from the trunks
    bus_y, ends = draw_capacitors(top, y - 2.0)
    for net, y_bus in bus_y.items():

        # run both buses of a pair over the same length, so the halves load alike
        partner = {"p": "n", "n": "p"}[net[-1]]
        xs = ends[net] + ends[net[:-1] + partner] + ([TRUNK[net]] if net in TRUNK else [])
        kit.wire(top, "metal4", [(min(xs), y_bus), (max(xs), y_bus)], BUS)
        if net in TRUNK:
            kit.via(top, "metal3", "metal4", TRUNK[net], y_bus)
            wiring.trunk_ys[net].append(y_bus)
        else:
            kit.pin(top, "metal4", net, min(xs) - 0.25, y_bus - 0.25, min(xs) + 1.0, y_bus + 0.25)
    wiring.draw()

    # label the ports and inner nets on their trunks
    for net in PORTS + INNER:
        x = TRUNK[net]
        y_label = max(wiring.trunk_ys[net]) - 0.3
        if net in PORTS:
            kit.pin(top, "metal3", net, x - 0.15, y_label - 0.3, x + 0.15, y_label + 0.3)
        else:
            kit.label(top, "metal3", net, x, y_label)
    return layout, top


if __name__ == "__main__":
    sys.exit(kit.draw_block("ota.py", "Draw the OTA from the kit's PCells.", DEFAULT_GDS, build, (800, 800)))
