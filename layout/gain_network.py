# Gain network layout

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DEFAULT_GDS = "build/gds/gain_network.gds"

TRACK = 0.3
TRUNK_WIDTH = 0.5
PITCH = 2.5

# string column: horizontal units, interleaved p and n, dummies at both ends
UNIT = {"w": "2u", "l": "37.2u"}
UNIT_LENGTH = 37.2
STRING_UNITS = 30
COLUMN = 2 * STRING_UNITS + 2
Y_COLUMN_BOTTOM = 10.5
TAB = 1.6

# Metal2 straps at both ends of the column; the outer level carries the taps
X_NEAR = 19.5
X_FAR = 20.7

# tap switches beside the column, their Metal3 trunk to the summing node
TRUNK_X = 28.6
X_SWITCH = 32.5
SWITCHES = [
    ("12", 6, {"w": "66u", "l": "0.25u", "ng": 6}, 44.0),
    ("6", 10, {"w": "100u", "l": "0.5u", "ng": 10}, 45.2),
    ("0", 15, {"w": "100u", "l": "0.5u", "ng": 10}, 46.4),
]
TAPS = [6, 10, 15]
BUS_RISE = 1.0
SOURCE_RISE = 1.2
GATE_DROP = 0.55

# tp15 crosses the column to its own side on Metal3
X_CROSS = 26.5

# inputs and outputs leave the column on Metal3
X_INPUT = 30.5
X_OUTPUT = 24.0

# substrate ties: strips below and above the column, columns beside the switches
X_TIE = 48.5
Y_TIE_LOW = 6.0
TIE_WIDTH = 1.0

# selects along the south edge, west pins
Y_SELECT = {"sel12": 1.5, "sel6": 3.0, "sel0": 4.5}

# shunt strings: 0 dB units above the column, 6 dB units at the sides
SHUNT_SWITCH = {"w": "20u", "l": "0.5u", "ng": 2}
SHUNT_UNITS = 10
SHUNT_WIDTH = 1.0
SH0 = {"w": "1u", "l": "89.2u"}
SH6 = {"w": "1u", "l": "202.3u"}
X_SH0_INNER = 3.5
X_SH6_INNER = 52.5
X_SH6_RISER = 50.5
Y_SH6 = 22.0
Y_SH6_SWITCH = 9.0
SH0_RISE = 2.0
SH0_GAP = 16.5

EDGE = 78.5
PIN = 1.0
VSS_PIN = 3.0


def column_y(index):
    """Centre of a column unit, index 0 at the top."""
    return Y_COLUMN_BOTTOM + (COLUMN - 1 - index) * PITCH


def column_index(side, unit):
    return 2 * unit - 1 if side == "p" else 2 * unit


def entry_west(side, unit):
    """The p string enters its odd units from the west, the n string from the east."""
    return (unit % 2 == 1) == (side == "p")


def junction_west(side, unit):
    """Whether units unit and unit + 1 of a string meet at the west end."""
    return entry_west(side, unit + 1)


def close_layers(top, units):
    """Cover an array's gaps in the resistor marker layers, which the PCell leaves apart."""
    unit = top.layout().dbu
    region = kit.pya.Region()
    for placed in units:
        region += placed.region("extblock")
    extent = region.bbox().to_dtype(unit)
    kit.box(top, "extblock", extent.left, extent.bottom, extent.right, extent.top)


def draw_column(top):
    """Place the column and return each unit's pads, west then east."""
    units = []
    pads = []
    for index in range(COLUMN):
        y = column_y(index)
        unit = kit.pcell(top, "rsil", UNIT, UNIT_LENGTH / 2, y - 1.0, rotation=90)
        west, east = sorted(unit.boxes("metal1"), key=lambda box: box.left)
        if abs(west.center().y - y) > 1e-3 or east.left < UNIT_LENGTH / 2:
            raise kit.BuildError(f"column unit {index} is not where it was meant to go")
        units.append(unit)
        pads.append((west, east))
    close_layers(top, units)
    return pads


def tab(top, pad, x, west):
    """A Metal1 tab from a column pad out to x, with a Via1 pair at its end."""
    y = pad.center().y
    if west:
        kit.box(top, "metal1", x - 0.15, y - TAB / 2, pad.right, y + TAB / 2)
    else:
        kit.box(top, "metal1", pad.left, y - TAB / 2, x + 0.15, y + TAB / 2)
    return y


def draw_straps(top, pads):
    """Join each string's units in a snake; return the tap and end points."""
    taps = {}
    for side in ("p", "n"):
        for unit in range(1, STRING_UNITS):
            west = junction_west(side, unit)
            far = (side == "p") == west
            sign = -1 if west else 1
            x = sign * (X_FAR if far else X_NEAR)
            ys = []
            for member in (unit, unit + 1):
                index = column_index(side, member)
                pad = pads[index][0 if west else 1]
                ys.append(tab(top, pad, x, west))
                kit.via(top, "metal1", "metal2", x, ys[-1], 1, 2)
            kit.wire(top, "metal2", [(x, ys[0]), (x, ys[1])], TRACK)
            if unit in TAPS:
                taps[(side, unit)] = (x, (ys[0] + ys[1]) / 2)
    return taps


def draw_dummies(top, pads, y_tie_high):
    """Tie both dummies' pads to the substrate strips above and below."""
    for index, y_tie in ((0, y_tie_high), (COLUMN - 1, Y_TIE_LOW + TIE_WIDTH / 2)):
        for pad in pads[index]:
            kit.box(top, "metal1", pad.left, min(pad.bottom, y_tie), pad.right, max(pad.top, y_tie))


def draw_ends(top, pads):
    """Bring the string inputs up to the north edge and the outputs down to the south edge."""
    ends = {}
    for side, sign, net_in, net_out in (("p", -1, "inp", "outn"), ("n", 1, "inn", "outp")):
        west = side == "p"
        first = pads[column_index(side, 1)][0 if west else 1]
        last = pads[column_index(side, STRING_UNITS)][0 if west else 1]
        y_in = tab(top, first, sign * X_INPUT, west)
        kit.via(top, "metal1", "metal3", sign * X_INPUT, y_in, 1, 2)
        y_out = tab(top, last, sign * X_OUTPUT, west)
        kit.via(top, "metal1", "metal3", sign * X_OUTPUT, y_out, 1, 2)
        ends[net_in] = (sign * X_INPUT, y_in)
        ends[net_out] = (sign * X_OUTPUT, y_out)
    return ends


def gate_pad(top, device, upper):
    """Join the gate fingers below the device and contact them at the middle."""
    poly = device.boxes("gatpoly")
    activ = device.boxes("activ")[0]
    y = activ.bottom - GATE_DROP
    kit.box(top, "gatpoly", poly[0].left, y - 0.15, poly[-1].right, poly[0].bottom + 0.01)
    x = (poly[0].left + poly[-1].right) / 2
    kit.via(top, "gatpoly", upper, x, y)
    return x, y


def place_switch(top, params, x_inner, y_top, sign):
    """Place a switch with its Activ top at y_top and its inner side at sign * x_inner."""
    probe = kit.pcell(top, "nmos", params, 0, 0)
    activ = probe.boxes("activ")[0]
    probe.instance.delete()
    x = sign * x_inner - (activ.width() if sign < 0 else 0) - activ.left
    return kit.pcell(top, "nmos", params, x, y_top - activ.height() - activ.bottom)


def draw_switch(top, params, tap_y, sign, x_tap, x_riser):
    """A tap switch: drains to a bus at the tap's height, sources one track above to the trunk."""
    device = place_switch(top, params, X_SWITCH, tap_y - BUS_RISE, sign)
    strips = device.boxes("metal1")
    y_source = tap_y + SOURCE_RISE
    for number, strip in enumerate(strips):
        y = y_source if number % 2 == 0 else tap_y
        kit.box(top, "metal1", strip.left, strip.top, strip.right, y + 0.15)
        kit.via(top, "metal1", "metal2", strip.center().x, y)
    xs_drain = [strip.center().x for strip in strips[1::2]] + [x_tap]
    xs_source = [strip.center().x for strip in strips[0::2]] + [sign * TRUNK_X]
    kit.wire(top, "metal2", [(min(xs_drain), tap_y), (max(xs_drain), tap_y)], TRACK)
    kit.wire(top, "metal2", [(min(xs_source), y_source), (max(xs_source), y_source)], TRACK)
    kit.via(top, "metal2", "metal3", sign * TRUNK_X, y_source)

    # gate out to its riser
    x, y = gate_pad(top, device, "metal1")
    kit.wire(top, "metal1", [(x, y), (x_riser, y)], 0.2)
    kit.via(top, "metal1", "metal3", x_riser, y)
    return device, y_source, y


def draw_switches(top, taps):
    trunk_tops = []
    risers = {}
    drains = {}
    for side, sign, shift in (("p", -1, 0.0), ("n", 1, -PITCH)):
        for name, tap, params, x_riser in SWITCHES:
            x_tap, tap_y = taps[(side, tap)]
            if tap == 15:
                # the 0 dB tap sits at the far end: cross on Metal3 and drop back to Metal2
                kit.via(top, "metal2", "metal3", x_tap, tap_y)
                kit.wire(top, "metal3", [(x_tap, tap_y), (sign * X_CROSS, tap_y)], TRACK)
                kit.via(top, "metal2", "metal3", sign * X_CROSS, tap_y)
                kit.label(top, "metal3", f"t{side}15", 0.0, tap_y)
                x_tap = sign * X_CROSS
            else:
                kit.label(top, "metal2", f"t{side}{tap}", x_tap, tap_y)
            device, y_source, y_gate = draw_switch(top, params, tap_y, sign, x_tap, sign * x_riser)
            trunk_tops.append(y_source - shift)
            risers[(side, name)] = (sign * x_riser, y_gate)
            drains[(side, tap)] = (x_tap, tap_y)
    return max(trunk_tops), risers, drains


def draw_trunks(top, y_top):
    """Mirror-image trunks from the switches' sources to the south edge."""
    for net, sign in (("vgp", -1), ("vgn", 1)):
        x = sign * TRUNK_X
        kit.wire(top, "metal3", [(x, y_top), (x, PIN * 2)], TRUNK_WIDTH)
        kit.pin(top, "metal3", net, x - PIN / 2, 0.0, x + PIN / 2, PIN * 2)


def shunt_units(top, params, x_inner, y_bottom, sign, first_outer):
    """Ten vertical units from x_inner outward, the first one outermost or innermost."""
    units = []
    for number in range(SHUNT_UNITS):
        place = SHUNT_UNITS - 1 - number if first_outer else number
        offset = x_inner + place * PITCH
        x = offset if sign > 0 else -offset - SHUNT_WIDTH
        units.append(kit.pcell(top, "rsil", params, x, y_bottom))
    close_layers(top, units)
    pads = []
    for unit in units:
        bottom, upper = sorted(unit.boxes("metal1"), key=lambda box: box.bottom)
        pads.append((bottom, upper))
    return pads


def chain_shunt(top, pads):
    """Join the units in a snake; both ends finish on the bottom pads."""
    for number in range(SHUNT_UNITS - 1):
        end = 1 if number % 2 == 0 else 0
        first, second = pads[number][end], pads[number + 1][end]
        left, right = (first, second) if first.left < second.left else (second, first)
        kit.box(top, "metal1", left.left, left.bottom, right.right, right.top)
    return pads[0][0], pads[-1][0]


def draw_shunt_switch(top, pad, y_top, y_tie, sign):
    """A shunt switch under a string's far end, drain up to the pad and sources down to the tie."""
    probe = kit.pcell(top, "nmos", SHUNT_SWITCH, 0, 0)
    activ = probe.boxes("activ")[0]
    strips = probe.boxes("metal1")
    probe.instance.delete()
    x = pad.center().x - strips[1].center().x
    device = kit.pcell(top, "nmos", SHUNT_SWITCH, x, y_top - activ.height() - activ.bottom)
    strips = device.boxes("metal1")
    kit.box(top, "metal1", strips[1].left, strips[1].top, strips[1].right, pad.top)
    for strip in (strips[0], strips[2]):
        kit.box(top, "metal1", strip.left, y_tie - 0.3, strip.right, strip.bottom)
    return device, strips[1]


def draw_shunts(top, drains, risers, y_column_top, y_tie_high):
    """The four shunt strings and their switches; returns the top of the drawing."""
    y_sh0 = y_column_top + SH0_GAP
    top_y = 0.0
    for side, sign in (("p", -1), ("n", 1)):
        # 0 dB shunt above the column, fed from the 0 dB tap's crossing
        pads = shunt_units(top, SH0, X_SH0_INNER, y_sh0, sign, True)
        start, finish = chain_shunt(top, pads)
        x_tap, y_tap = drains[(side, 15)]
        x = start.center().x
        if abs(x - x_tap) > 1e-3:
            raise kit.BuildError(f"sh0{side} starts at x = {x}, off its riser at {x_tap}")
        y_via = start.bottom - 0.6
        kit.wire(top, "metal3", [(x_tap, y_tap), (x_tap, y_via)], TRACK)
        kit.via(top, "metal1", "metal3", x_tap, y_via, 1, 2)
        kit.box(top, "metal1", x - 0.15, y_via - 0.35, x + 0.15, start.top)
        device, drain = draw_shunt_switch(top, finish, finish.bottom - SH0_RISE, y_tie_high, sign)
        kit.label(top, "metal1", f"sh0{side}", drain.center().x, drain.center().y)
        x_gate, y_gate = gate_pad(top, device, "metal2")
        x_riser, _ = risers[(side, "0")]
        kit.wire(top, "metal2", [(x_gate, y_gate), (x_riser, y_gate)], TRACK)
        kit.via(top, "metal2", "metal3", x_riser, y_gate)
        kit.wire(top, "metal3", [risers[(side, "0")], (x_riser, y_gate)], TRACK)
        top_y = max(top_y, pads[0][1].top)

        # 6 dB shunt at the side, fed from the 6 dB tap's bus
        pads = shunt_units(top, SH6, X_SH6_INNER, Y_SH6, sign, False)
        start, finish = chain_shunt(top, pads)
        x_tap, y_tap = drains[(side, 10)]
        x_riser = sign * X_SH6_RISER
        kit.wire(top, "metal2", [(x_tap, y_tap), (x_riser, y_tap)], TRACK)
        kit.via(top, "metal2", "metal3", x_riser, y_tap)
        y_via = start.bottom - 1.0
        kit.wire(top, "metal3", [(x_riser, y_tap), (x_riser, y_via)], TRACK)
        kit.via(top, "metal1", "metal3", x_riser, y_via, 1, 2)
        x = start.center().x
        kit.box(top, "metal1", min(x, x_riser) - 0.15, y_via - 0.35, max(x, x_riser) + 0.15, y_via + 0.35)
        kit.box(top, "metal1", x - 0.15, y_via - 0.35, x + 0.15, start.top)
        device, drain = draw_shunt_switch(top, finish, Y_SH6_SWITCH + 10.0, Y_TIE_LOW + TIE_WIDTH / 2, sign)
        kit.label(top, "metal1", f"sh6{side}", drain.center().x, drain.center().y)
        x_gate, y_gate = gate_pad(top, device, "metal3")
        kit.wire(top, "metal3", [(x_gate, y_gate), (x_gate, Y_SELECT["sel6"])], TRACK)
        kit.via(top, "metal2", "metal3", x_gate, Y_SELECT["sel6"])
        risers[(side, "sh6")] = (x_gate, Y_SELECT["sel6"])
        top_y = max(top_y, pads[0][1].top)
    return top_y


def draw_selects(top, risers):
    """Select buses along the south edge; each switch's gate riser drops onto its own."""
    for (side, name), (x, y) in risers.items():
        if name == "sh6":
            continue
        net = f"sel{name}"
        kit.wire(top, "metal3", [(x, y), (x, Y_SELECT[net])], TRACK)
        kit.via(top, "metal2", "metal3", x, Y_SELECT[net])
    for net, y in Y_SELECT.items():
        xs = [x for (side, name), (x, _) in risers.items() if f"sel{name}" == net or (name == "sh6" and net == "sel6")]
        kit.wire(top, "metal2", [(-EDGE + 1.0, y), (max(xs), y)], 0.4)
        kit.via(top, "metal2", "metal3", -EDGE + 1.0, y)
        kit.pin(top, "metal3", net, -EDGE, y - PIN / 2, -EDGE + 2.0, y + PIN / 2)


def draw_ties(top, y_tie_high):
    """Substrate strips below and above the column, joined by columns beside the switches."""
    kit.ptap(top, -EDGE + 0.03, Y_TIE_LOW, 2 * EDGE - 0.06, TIE_WIDTH)
    kit.ptap(top, -X_TIE - 0.5, y_tie_high - TIE_WIDTH / 2, 2 * X_TIE + 1.0, TIE_WIDTH)
    for sign in (-1, 1):
        x = sign * X_TIE - 0.5
        y_low = Y_TIE_LOW + TIE_WIDTH
        y_high = y_tie_high - TIE_WIDTH / 2
        kit.ptap(top, x, y_low, TIE_WIDTH, round(y_high - y_low, 3))
        kit.box(top, "metal1", x + 0.08, y_low - 0.5, x + 0.92, y_high + 0.5)

    # vss pin at the middle of the south edge
    y = Y_TIE_LOW + TIE_WIDTH / 2
    for x in (-0.8, 0.0, 0.8):
        kit.via(top, "metal1", "metal3", x, y, 1, 2)
    kit.box(top, "metal3", -VSS_PIN / 2, 0.0, VSS_PIN / 2, y + 0.35)
    kit.pin(top, "metal3", "vss", -VSS_PIN / 2, 0.0, VSS_PIN / 2, 2.0)


def draw_pins(top, ends, y_north):
    for net in ("inp", "inn"):
        x, y = ends[net]
        kit.wire(top, "metal3", [(x, y), (x, y_north - 2.0)], TRACK)
        kit.pin(top, "metal3", net, x - PIN / 2, y_north - 2.0, x + PIN / 2, y_north)
    for net in ("outp", "outn"):
        x, y = ends[net]
        kit.wire(top, "metal3", [(x, y), (x, 2.0)], TRACK)
        kit.pin(top, "metal3", net, x - PIN / 2, 0.0, x + PIN / 2, 2.0)


def build(path):
    layout, top = kit.new_layout("gain_network")
    y_column_top = column_y(0) + 1.0
    y_tie_high = y_column_top + 1.5 + TIE_WIDTH / 2

    pads = draw_column(top)
    taps = draw_straps(top, pads)
    draw_dummies(top, pads, y_tie_high)
    ends = draw_ends(top, pads)
    trunk_top, risers, drains = draw_switches(top, taps)
    draw_trunks(top, trunk_top)
    y_north = draw_shunts(top, drains, risers, y_column_top, y_tie_high) + 1.5
    draw_selects(top, risers)
    draw_ties(top, y_tie_high)
    draw_pins(top, ends, y_north)

    # outline of the block, for the macro's placement
    bbox = top.bbox().to_dtype(layout.dbu)
    if bbox.left < -EDGE - 1e-6 or bbox.right > EDGE + 1e-6 or bbox.bottom < -1e-6 or bbox.top > y_north + 1e-6:
        raise kit.BuildError(f"drawing {bbox} runs past the block's edges")
    return kit.write(layout, top, path), (2 * EDGE, y_north)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the gain network on the kit's PCells")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--png", help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    try:
        written, (width, height) = build(arguments.gds)
    except kit.BuildError as error:
        print(f"gain_network.py: failed: {error}")
        sys.exit(1)
    print(f"gain_network.py: wrote {written}, {width:.1f} by {height:.1f} um")
    if arguments.png:
        print(f"gain_network.py: wrote {kit.picture(written, arguments.png, 600, 1000)}")
