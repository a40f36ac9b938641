# CMFB layout

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DEFAULT_GDS = "build/gds/cmfb.gds"

# resistor array
PITCH = 1.5
UNIT = {"w": "1u", "l": "13.4u"}
UNITS = 38

# M2 tracks below the array; top joins the dividers' switched ends
Y_VOCM = -1.2
Y_TOP = -1.9
Y_OUT = -2.7

# M2 tracks between the array and the NMOS gates
Y_GATE_TRACK = {"gp": 14.8, "gn": 15.5, "ga": 16.2}

# NMOS row, its drain tracks and its substrate tie
Y_NMOS = 19.0
Y_NMOS_TRACK = {"tail1": 23.8, "tail2": 24.5, "nm": 25.2, "dn": 25.9, "dp": 26.6, "cmc": 27.3}
Y_PTAP = 28.2

# PMOS row in its well, its drain tracks and its well tie
Y_WELL = 30.5
Y_NTAP_LOW = 31.0
Y_PMOS = 33.5
Y_PMOS_TRACK = {"nm": 37.5, "dn": 39.5, "dp": 41.5, "cmc": 43.5, "top": 45.5}
Y_NTAP = 54.5
Y_WELL_TOP = 56.5

# capacitors and their top-plate feeds
Y_FEED = 57.5
Y_CAP = 60.5
CAP = {"w": "31.6u", "l": "31.6u"}
CAP_SIDE = 31.6
CAP_EDGE = 0.6
CAP_SPACE = 2.0

GAP = 1.0
TRACK = 0.3
TAB = 0.14
PAD_DROP = 0.55

# vdd and pd risers, left of the array and the rows
X_VDD = -5.0
X_PD = -4.0

# ports on Metal3 at the bottom edge, for the macro: risers left of the array, and right of it
Y_EDGE = -3.5
X_EDGE = {"vss": -6.0, "vdd": X_VDD, "pd": X_PD, "cmc": -3.0, "vocm": 56.5, "vbn": 58.0}

N_LONG = {"w": "8u", "l": "2u", "ng": 1}
N_TAIL = {"w": "2u", "l": "1u", "ng": 1}
N_MIRROR = {"w": "4u", "l": "4u", "ng": 1}
P_LOAD = {"w": "40u", "l": "4u", "ng": 2}
P_DUMMY = {"w": "20u", "l": "4u", "ng": 1}
N_CLAMP = {"w": "1u", "l": "0.13u", "ng": 1}
P_SWITCH = {"w": "40u", "l": "0.5u", "ng": 2}
P_PULLUP = {"w": "1u", "l": "0.5u", "ng": 1}

# left strip, gate, right strip; None marks a dummy tied to the rail
NMOS_ROW = [
    ("MCLAMP", N_CLAMP, ("vss", "pd", "cmc")),
    ("dummy", N_MIRROR, None),
    ("MCN1", N_MIRROR, ("vss", "nm", "nm")),
    ("MCN2", N_MIRROR, ("vss", "nm", "cmc")),
    ("dummy", N_MIRROR, None),
    ("dummy", N_LONG, None),
    ("MC1", N_LONG, ("dn", "gp", "tail1")),
    ("MC2", N_LONG, ("tail1", "ga", "dp")),
    ("MC4", N_LONG, ("dp", "ga", "tail2")),
    ("MC3", N_LONG, ("tail2", "gn", "dn")),
    ("dummy", N_LONG, None),
    ("dummy", N_TAIL, None),
    ("MCT1", N_TAIL, ("vss", "vbn", "tail1")),
    ("MCT2", N_TAIL, ("tail2", "vbn", "vss")),
    ("dummy", N_TAIL, None),
]

# strips left to right, gate
PMOS_ROW = [
    ("MSW", P_SWITCH, (("vdd", "top", "vdd"), "pd")),
    ("MPUN", P_PULLUP, (("vdd", "dn"), "top")),
    ("MPUP", P_PULLUP, (("vdd", "dp"), "top")),
    ("dummy", P_DUMMY, None),
    ("MCL3", P_LOAD, (("vdd", "cmc", "vdd"), "dn")),
    ("MCL1", P_LOAD, (("vdd", "dn", "vdd"), "dn")),
    ("MCL2", P_LOAD, (("vdd", "dp", "vdd"), "dp")),
    ("MCL4", P_LOAD, (("vdd", "nm", "vdd"), "dp")),
    ("dummy", P_DUMMY, None),
]

# M3 risers from the NMOS drain tracks to the PMOS ones, offsets from the centre
RISERS = {"nm": -1.8, "dn": -0.9, "cmc": 0.0, "dp": 0.9}


def unit_x(position):
    return position * PITCH


def array_order():
    """Each unit's string and place in it, left to right: a divides vocm, p and n the outputs.

    The output dividers sit mirrored at both ends of the vocm string, so that the
    array keeps its symmetry about the centre of the rows above.
    """
    order = [("dummy", 0), ("p", 3), ("p", 2), ("p", 1)]
    order += [("a", k) for k in range(30, 0, -1)]
    order += [("n", 1), ("n", 2), ("n", 3), ("dummy", 0)]
    return order


def pad_boxes(unit):
    bottom, upper = unit.boxes("metal1")[0], unit.boxes("metal1")[-1]
    if bottom.bottom > upper.bottom:
        bottom, upper = upper, bottom
    return bottom, upper


def strap(top, first, second):
    """Join two resistor pads with Metal1 and return the strap's centre."""
    left, right = (first, second) if first.left < second.left else (second, first)
    kit.box(top, "metal1", left.left, left.bottom, right.right, right.top)
    return (left.right + right.left) / 2, (left.bottom + left.top) / 2


def draw_array(top):
    order = array_order()
    if len(order) != UNITS:
        raise kit.BuildError(f"the array holds {len(order)} units, not {UNITS}")
    units = [kit.pcell(top, "rhigh", UNIT, unit_x(position), 0) for position in range(UNITS)]
    pads = [pad_boxes(unit) for unit in units]
    index = {key: position for position, key in enumerate(order) if key[0] != "dummy"}

    # close the gaps of the implant and block layers
    for name in ("psd", "nsd", "extblock", "salblock"):
        extent = units[0].region(name).bbox().to_dtype(top.layout().dbu)
        last = units[-1].region(name).bbox().to_dtype(top.layout().dbu)
        kit.box(top, name, extent.left, extent.bottom, last.right, extent.top)

    # chain the vocm string, odd units upward
    taps = {}
    for k in range(1, 30):
        first, second = pads[index[("a", k)]], pads[index[("a", k + 1)]]
        end = 1 if k % 2 else 0
        taps[k] = strap(top, first[end], second[end])
    taps["ga"], taps["ra"] = taps[10], taps[20]

    # chain the output dividers
    for side, gate, middle in (("p", "gp", "rp"), ("n", "gn", "rn")):
        taps[gate] = strap(top, pads[index[(side, 1)]][1], pads[index[(side, 2)]][1])
        taps[middle] = strap(top, pads[index[(side, 2)]][0], pads[index[(side, 3)]][0])

    # tie the dummies to the switched ends beside them
    for dummy, neighbour in ((0, index[("p", 3)]), (UNITS - 1, index[("n", 3)])):
        bottom, upper = pads[dummy]
        strap(top, upper, pads[neighbour][1])
        kit.box(top, "metal1", bottom.left, bottom.bottom, bottom.left + 0.3, upper.top)

    for net in ("ra", "rp", "rn"):
        kit.label(top, "metal1", net, *taps[net])

    ends = {
        "vocm": pads[index[("a", 1)]][0],
        "top_low": pads[index[("a", 30)]][0],
        "top_high": [pads[index[("p", 3)]][1], pads[index[("n", 3)]][1]],
        "outp": pads[index[("p", 1)]][0],
        "outn": pads[index[("n", 1)]][0],
    }
    return taps, ends


def down_tab(top, pad, y, upper="metal2"):
    """A Metal1 tab from a pad's centre down to y, with a via stack there."""
    x = pad.center().x
    kit.box(top, "metal1", x - TAB, y - 0.15, x + TAB, pad.top)
    kit.via(top, "metal1", upper, x, y)
    return x


def draw_array_wiring(top, taps, ends):
    x = down_tab(top, ends["vocm"], Y_VOCM)
    kit.wire(top, "metal2", [(x, Y_VOCM), (X_EDGE["vocm"], Y_VOCM)], TRACK)
    kit.via(top, "metal2", "metal3", X_EDGE["vocm"], Y_VOCM)
    edge_riser(top, "vocm", Y_VOCM)

    x_low = down_tab(top, ends["top_low"], Y_TOP)
    kit.label(top, "metal2", "top", x_low, Y_TOP)

    # take the top ends of the output dividers down to the same track
    risers = []
    for pad in ends["top_high"]:
        x = pad.center().x
        y = (pad.bottom + pad.top) / 2
        kit.via(top, "metal1", "metal3", x, y)
        kit.wire(top, "metal3", [(x, y), (x, Y_TOP)], TRACK)
        kit.via(top, "metal2", "metal3", x, Y_TOP)
        risers.append(x)
    xs = risers + [x_low]
    kit.wire(top, "metal2", [(min(xs), Y_TOP), (max(xs), Y_TOP)], TRACK)

    feeds = {}
    for net in ("outp", "outn"):
        x = down_tab(top, ends[net], Y_OUT, "metal4")
        kit.label(top, "metal2", net, x, Y_OUT)
        kit.wire(top, "metal4", [(x, Y_EDGE + TRACK / 2), (x, Y_OUT)], TRACK)
        kit.pin(top, "metal4", net, x - TRACK / 2, Y_EDGE, x + TRACK / 2, Y_EDGE + 1.0)
        feeds[net] = x

    # gates of the pairs: gp and gn from the top straps, ga from a bottom one
    gate_x = {}
    for net in ("gp", "gn"):
        x, y = taps[net]
        y_track = Y_GATE_TRACK[net]
        kit.box(top, "metal1", x - TAB, y - 0.1, x + TAB, y_track + 0.15)
        kit.via(top, "metal1", "metal2", x, y_track)
        gate_x[net] = x
    x, y = taps["ga"]
    y_track = Y_GATE_TRACK["ga"]
    kit.via(top, "metal1", "metal3", x, y)
    kit.wire(top, "metal3", [(x, y), (x, y_track)], TRACK)
    kit.via(top, "metal2", "metal3", x, y_track)
    gate_x["ga"] = x
    return feeds, gate_x, risers


def place_row(top, kind, row, y, centre):
    """Place a row of devices GAP apart, centred on x = centre."""
    cells = []
    x = 0.0
    for name, params, nets in row:
        device = kit.pcell(top, kind, params, x, y)
        activ = device.boxes("activ")[0]
        cells.append([name, device, nets, activ])
        x = activ.right + GAP
    shift = centre - (cells[0][3].left + cells[-1][3].right) / 2
    placed = []
    for name, device, nets, activ in cells:
        device.instance.transform(kit.pya.Trans(kit.dbu(shift), 0))
        placed.append((name, device, nets))
    return placed


def gate_pad(top, device, lower="metal1"):
    """Contact the gate fingers below the device and return the contact's centre."""
    poly = device.boxes("gatpoly")
    activ = device.boxes("activ")[0]
    y = activ.bottom - PAD_DROP
    kit.box(top, "gatpoly", poly[0].left, y - 0.15, poly[-1].right, poly[0].bottom + 0.01)
    x = (poly[0].left + poly[-1].right) / 2
    kit.via(top, "gatpoly", lower, x, y)
    return x, y


def strip_down(top, strip, y):
    kit.box(top, "metal1", strip.left, y - 0.1, strip.right, strip.bottom)


def strip_up(top, strip, y, via=True):
    kit.box(top, "metal1", strip.left, strip.top, strip.right, y + (0.15 if via else 0))
    if via:
        kit.via(top, "metal1", "metal2", strip.center().x, y)


def draw_nmos(top, centre, gate_x):
    row = place_row(top, "nmos", NMOS_ROW, Y_NMOS, centre)
    track_x = {net: [] for net in Y_NMOS_TRACK}
    pads = {}
    y_tie = Y_PTAP + 0.5
    for name, device, nets in row:
        strips = device.boxes("metal1")
        if nets is None:
            x, y = gate_pad(top, device)
            strip_down(top, strips[0], y)
            kit.box(top, "metal1", strips[0].left, y - 0.1, x + 0.13, y + 0.1)
            for strip in strips:
                strip_up(top, strip, y_tie, via=False)
            continue
        left, gate, right = nets
        lower = "metal3" if gate in Y_GATE_TRACK else "metal1"
        pads[name] = gate_pad(top, device, lower)
        for strip, net in ((strips[0], left), (strips[-1], right)):
            if net == "vss":
                strip_up(top, strip, y_tie, via=False)
            else:
                strip_up(top, strip, Y_NMOS_TRACK[net])
                track_x[net].append(strip.center().x)
        if name == "MCN1":
            strip_down(top, strips[-1], pads[name][1])

    # gates of the pairs down to their tracks
    for name, net in (("MC1", "gp"), ("MC2", "ga"), ("MC4", "ga"), ("MC3", "gn")):
        x, y = pads[name]
        y_track = Y_GATE_TRACK[net]
        kit.wire(top, "metal3", [(x, y), (x, y_track)], TRACK)
        kit.via(top, "metal2", "metal3", x, y_track)
        kit.wire(top, "metal2", [(x, y_track), (gate_x[net], y_track)], TRACK)
        kit.label(top, "metal2", net, (x + gate_x[net]) / 2, y_track)

    # mirror and tail gates joined in Metal1
    for first, second in (("MCN1", "MCN2"), ("MCT1", "MCT2")):
        (x1, y), (x2, _) = pads[first], pads[second]
        kit.box(top, "metal1", x1, y - 0.1, x2, y + 0.1)
    (x1, y), (x2, _) = pads["MCT1"], pads["MCT2"]
    kit.label(top, "metal1", "vbn", (x1 + x2) / 2, y)
    kit.via(top, "metal1", "metal2", (x1 + x2) / 2, y)
    kit.wire(top, "metal2", [((x1 + x2) / 2, y), (X_EDGE["vbn"], y)], TRACK)
    kit.via(top, "metal2", "metal3", X_EDGE["vbn"], y)
    edge_riser(top, "vbn", y)

    # drain and tail tracks
    for net, y in Y_NMOS_TRACK.items():
        xs = track_x[net] + ([centre + RISERS[net]] if net in RISERS else [])
        kit.wire(top, "metal2", [(min(xs), y), (max(xs), y)], TRACK)
        if net == "cmc":
            kit.label(top, "metal2", net, min(xs), y)
            kit.wire(top, "metal2", [(X_EDGE["cmc"], y), (min(xs), y)], TRACK)
            kit.via(top, "metal2", "metal3", X_EDGE["cmc"], y)
            edge_riser(top, "cmc", y)
        else:
            kit.label(top, "metal2", net, min(xs), y)
        if net in RISERS:
            kit.via(top, "metal2", "metal3", centre + RISERS[net], y)
    xs = [x for name, device, nets in row for x in (device.boxes("activ")[0].left, device.boxes("activ")[0].right)]
    return (min(xs), max(xs)), pads["MCLAMP"]


def draw_pmos(top, centre, risers):
    row = place_row(top, "pmos", PMOS_ROW, Y_PMOS, centre)
    track_x = {net: [] for net in Y_PMOS_TRACK}
    pads = {}
    y_tie = Y_NTAP + 0.5
    for name, device, nets in row:
        strips = device.boxes("metal1")
        x, y = gate_pad(top, device)
        pads[name] = (x, y)
        if nets is None:
            strip_down(top, strips[0], y)
            kit.box(top, "metal1", strips[0].left, y - 0.1, x + 0.13, y + 0.1)
            for strip in strips:
                strip_up(top, strip, y_tie, via=False)
            continue
        strip_nets, gate = nets
        for strip, net in zip(strips, strip_nets):
            if net == "vdd":
                strip_up(top, strip, y_tie, via=False)
                continue
            y_track = Y_PMOS_TRACK[net]
            if strip.top < y_track:
                strip_up(top, strip, y_track)
            else:
                kit.via(top, "metal1", "metal2", strip.center().x, y_track)
            track_x[net].append(strip.center().x)
            if net == gate:
                strip_down(top, strip, y)

    # join the gates of each mirror
    for first, second in (("MCL3", "MCL1"), ("MCL2", "MCL4")):
        (x1, y), (x2, _) = pads[first], pads[second]
        kit.box(top, "metal1", x1, y - 0.1, x2, y + 0.1)

    # Take the switch's drain down on the nearest output divider's riser, which
    # runs to the dividers' track below the array. A riser of its own would pass
    # closer than the Metal3 space to that one.
    x_top = track_x["top"][0]
    x_riser = min(risers, key=lambda x: abs(x - x_top))
    y = Y_PMOS_TRACK["top"]
    kit.wire(top, "metal2", [(min(x_top, x_riser) - 0.3, y), (max(x_top, x_riser) + 0.3, y)], TRACK)
    kit.via(top, "metal2", "metal3", x_riser, y)
    kit.wire(top, "metal3", [(x_riser, Y_TOP), (x_riser, y)], TRACK)

    # take the pull-up gates up to the same track on risers of their own
    gates = [pads[name][0] for name in ("MPUN", "MPUP")]
    for x, y_pad in (pads[name] for name in ("MPUN", "MPUP")):
        kit.box(top, "metal1", x - 0.15, y_pad - 0.2, x + 0.15, y_pad + 0.2)
        kit.via(top, "metal1", "metal3", x, y_pad)
        kit.wire(top, "metal3", [(x, y_pad), (x, y)], TRACK)
        kit.via(top, "metal2", "metal3", x, y)
    kit.wire(top, "metal2", [(min(gates + [x_top]) - 0.3, y), (max(gates + [x_top]) + 0.3, y)], TRACK)

    # drain tracks and their risers from the NMOS side; cmc goes on to the capacitors
    for net, y in Y_PMOS_TRACK.items():
        if net == "top":
            continue
        x_riser = centre + RISERS[net]
        xs = track_x[net] + [x_riser]
        kit.wire(top, "metal2", [(min(xs), y), (max(xs), y)], TRACK)
        kit.via(top, "metal2", "metal3", x_riser, y)
        y_low = Y_NMOS_TRACK[net]
        y_high = Y_CAP + 0.5 if net == "cmc" else y
        kit.wire(top, "metal3", [(x_riser, y_low), (x_riser, y_high)], TRACK)
    xs = [x for name, device, nets in row for x in (device.boxes("activ")[0].left, device.boxes("activ")[0].right)]
    return (min(xs), max(xs)), pads["MSW"]


def edge_riser(top, net, y):
    """A Metal3 riser from y down to the bottom edge, with the port's pin at its end."""
    x = X_EDGE[net]
    kit.wire(top, "metal3", [(x, Y_EDGE + TRACK / 2), (x, y)], TRACK)
    kit.pin(top, "metal3", net, x - TRACK / 2, Y_EDGE, x + TRACK / 2, Y_EDGE + 1.0)


def draw_power_down(top, clamp_pad, switch_pad):
    """Join the gates of the cmc clamp and the divider switch on a riser left of the rows."""
    for x, y in (clamp_pad, switch_pad):
        kit.box(top, "metal1", X_PD, y - 0.1, x, y + 0.1)
        kit.via(top, "metal1", "metal3", X_PD, y)
    kit.wire(top, "metal3", [(X_PD, clamp_pad[1]), (X_PD, switch_pad[1])], TRACK)
    edge_riser(top, "pd", max(clamp_pad[1], switch_pad[1]))


def draw_ties(top, nmos_span, pmos_span):
    # substrate tie above the NMOS drain tracks
    left, right = nmos_span[0] - 1.0, nmos_span[1] + 1.0
    kit.ptap(top, left, Y_PTAP, round(right - left, 2), 1)
    y = Y_PTAP + 0.5
    kit.wire(top, "metal1", [(X_EDGE["vss"], y), (left + 0.5, y)], 0.4)
    kit.via(top, "metal1", "metal3", X_EDGE["vss"], y)
    edge_riser(top, "vss", y)

    # well and its tie, taken to the vdd riser at the left
    left, right = pmos_span[0] - 0.5, pmos_span[1] + 0.5
    kit.nwell(top, left - 1.0, Y_WELL, right + 1.0, Y_WELL_TOP)
    for y in (Y_NTAP_LOW, Y_NTAP):
        kit.ntap(top, left, y, round(right - left, 2), 1)
        kit.wire(top, "metal1", [(X_VDD, y + 0.5), (left + 0.5, y + 0.5)], 0.4)
        kit.via(top, "metal1", "metal3", X_VDD, y + 0.5)
    kit.wire(top, "metal3", [(X_VDD, Y_NTAP_LOW + 0.5), (X_VDD, Y_NTAP + 0.5)], TRACK)
    edge_riser(top, "vdd", Y_NTAP + 0.5)


def draw_capacitors(top, centre, feeds):
    # place the two capacitors 2 um apart and join their bottom plates to cmc
    caps = [kit.pcell(top, "cmim", CAP, centre - CAP_SPACE / 2 - CAP_EDGE - CAP_SIDE, Y_CAP),
            kit.pcell(top, "cmim", CAP, centre + CAP_SPACE / 2 + CAP_EDGE, Y_CAP)]
    plates = [cap.boxes("metal5")[0] for cap in caps]
    kit.box(top, "metal5", plates[0].right, plates[0].bottom, plates[1].left, plates[0].top)
    kit.via(top, "metal3", "metal5", centre, Y_CAP + 0.5)

    # feed each top plate from its output's Metal4 riser
    for cap, net in ((caps[0], "outp"), (caps[1], "outn")):
        plate = cap.boxes("topmetal1")[0]
        x_feed = plate.center().x
        x_riser = feeds[net]
        kit.wire(top, "metal4", [(x_riser, Y_OUT), (x_riser, Y_FEED), (x_feed, Y_FEED)], TRACK)
        kit.via(top, "metal4", "topmetal1", x_feed, Y_FEED, 2, 2)
        kit.box(top, "topmetal1", x_feed - 1.0, Y_FEED, x_feed + 1.0, plate.bottom + 1.0)


def build(path):
    layout, top = kit.new_layout("cmfb")
    taps, ends = draw_array(top)
    centre = (unit_x(0) + unit_x(UNITS - 1) + 1.0) / 2
    feeds, gate_x, risers = draw_array_wiring(top, taps, ends)
    nmos_span, clamp_pad = draw_nmos(top, centre, gate_x)
    pmos_span, switch_pad = draw_pmos(top, centre, risers)
    draw_power_down(top, clamp_pad, switch_pad)
    draw_ties(top, nmos_span, pmos_span)
    draw_capacitors(top, centre, feeds)
    return kit.write(layout, top, path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the CMFB on the kit's PCells")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--png", help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    try:
        written = build(arguments.gds)
    except kit.BuildError as error:
        print(f"cmfb.py: failed: {error}")
        sys.exit(1)
    print(f"cmfb.py: wrote {written}")
    if arguments.png:
        print(f"cmfb.py: wrote {kit.picture(written, arguments.png, 700, 700)}")
