# Layout helpers on the SG13G2 PCells

import argparse
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api" / "source" / "python")]

# The PCell library writes and deletes <module>_pre.py in the temporary folder, so
# parallel runs race in /tmp. Give this process a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LIBRARY = "SG13_dev"

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "salblock": (28, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "mim": (36, 0),
    "substrate": (40, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "extblock": (111, 0),
    "text": (63, 0),
}

# names of the routing layers in the via_stack PCell
STACK_NAMES = {
    "activ": "Activ",
    "gatpoly": "GatPoly",
    "metal1": "Metal1",
    "metal2": "Metal2",
    "metal3": "Metal3",
    "metal4": "Metal4",
    "metal5": "Metal5",
    "topmetal1": "TopMetal1",
    "topmetal2": "TopMetal2",
}

PIN_DATATYPE = 2
LABEL_DATATYPE = 25


class BuildError(Exception):
    pass


def dbu(value):
    """Micrometres to database units (1 nm)."""
    return int(round(value * 1000))


def layer(cell, name, datatype=None):
    number, drawing = LAYERS[name]
    return cell.layout().layer(number, drawing if datatype is None else datatype)


class Placed:
    """An instance in the top cell, with its shapes in top-cell micrometres."""

    def __init__(self, top, instance, kind):
        self.top = top
        self.instance = instance
        self.kind = kind

    def region(self, name, datatype=None):
        cell = self.instance.cell
        index = layer(self.top, name, datatype)
        return pya.Region(cell.begin_shapes_rec(index)).transformed(self.instance.trans).merged()

    def boxes(self, name, datatype=None):
        """Merged shapes of one layer as DBoxes, left to right, then bottom to top."""
        unit = self.top.layout().dbu
        found = [polygon.bbox().to_dtype(unit) for polygon in self.region(name, datatype).each()]
        return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    @property
    def bbox(self):
        return self.instance.bbox().to_dtype(self.top.layout().dbu)


def new_layout(name):
    """A layout of 1 nm grid and its top cell."""
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


_variants = {}


def pcell(top, kind, params, x=0.0, y=0.0, rotation=0, mirror=False):
    """Place one kit PCell at (x, y) um, turned by a multiple of 90 degrees; sizes go as strings such as "4u"."""
    layout = top.layout()
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise BuildError(f"the kit's PCell library {LIBRARY} did not load")
    declaration = library.layout().pcell_declaration(kind)
    if declaration is None:
        raise BuildError(f"the kit has no PCell {kind}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise BuildError(f"{kind}: unknown parameters {unknown}, which the PCell would ignore")
    key = (id(layout), kind, tuple(sorted((name, str(value)) for name, value in params.items())))
    cell = _variants.get(key)
    if cell is None:
        cell = layout.create_cell(kind, LIBRARY, params)
        if cell is None or cell.bbox().empty():
            raise BuildError(f"{kind} {params}: the PCell drew nothing")
        _variants[key] = cell
    trans = pya.Trans(rotation // 90, mirror, dbu(x), dbu(y))
    instance = top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return Placed(top, instance, kind)


def box(top, name, x1, y1, x2, y2, datatype=None):
    shape = pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
    if shape.empty() or shape.width() == 0 or shape.height() == 0:
        raise BuildError(f"empty {name} box at ({x1}, {y1}, {x2}, {y2})")
    top.shapes(layer(top, name, datatype)).insert(shape)
    return shape


def wire(top, name, points, width):
    """Straight segments between the points, each extended by half the width at its ends."""
    if len(points) < 2:
        raise BuildError(f"a {name} wire needs two points")
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise BuildError(f"{name} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        box(top, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


STACK_ORDER = ["activ", "gatpoly", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
LANDING = 0.4


def via(top, bottom, upper, x, y, columns=1, rows=1):
    """A kit via stack centred at (x, y), from one routing layer up to another."""
    params = {"b_layer": STACK_NAMES[bottom], "t_layer": STACK_NAMES[upper], "vn_columns": columns, "vn_rows": rows}
    placed = pcell(top, "via_stack", params, x, y)

    # Pad the metals inside the stack: the PCell draws them below the minimum area.
    inside = STACK_ORDER[STACK_ORDER.index(bottom) + 1:STACK_ORDER.index(upper)]
    for name in inside:
        if name.startswith("metal"):
            box(top, name, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    return placed


def label(top, name, text, x, y):
    """A net name on a metal's label layer, which extraction keeps."""
    index = layer(top, name, LABEL_DATATYPE)
    top.shapes(index).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))


def pin(top, name, text, x1, y1, x2, y2):
    """A port: the metal, its pin shape and its label, in the top cell."""
    box(top, name, x1, y1, x2, y2)
    box(top, name, x1, y1, x2, y2, PIN_DATATYPE)
    label(top, name, text, (x1 + x2) / 2, (y1 + y2) / 2)


def nwell(top, x1, y1, x2, y2):
    return box(top, "nwell", x1, y1, x2, y2)


def ptap(top, x, y, width, length):
    """A substrate tie of the kit, lower left corner at (x, y)."""
    return pcell(top, "ptap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)


def ntap(top, x, y, width, length):
    """An n-well tie of the kit, lower left corner at (x, y); draw the well around it."""
    return pcell(top, "ntap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)


def write(layout, top, path):
    """Write the top cell and its children; refuse an empty one."""
    if top.bbox().empty():
        raise BuildError(f"{top.name} is empty")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return path


def draw_block(script, description, default_gds, build, size=(600, 800)):
    """Command line of a block's script: build the layout, write it, and draw it on request."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", nargs="?", default=default_gds)
    parser.add_argument("--png", help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    try:
        layout, top = build()
        written = write(layout, top, arguments.gds)
    except BuildError as error:
        print(f"{script}: failed: {error}")
        return 1
    box = top.dbbox()
    print(f"{script}: wrote {written}, ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) um,"
          f" {box.width():.1f} by {box.height():.1f} um")
    if arguments.png:
        print(f"{script}: wrote {picture(written, arguments.png, *size)}")
    return 0


def picture(gds, path, width=800, height=800):
    """Draw a written layout in the kit's colours, for the documents."""
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT.parent / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), width, height)
    return path


# Rows, tracks and trunks shared by the smaller blocks

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
METAL2_SPACE = 0.21


def snap(value):
    """Round to the 5 nm grid."""
    return round(value * 200) / 200


class Routing:
    """Metal2 tracks of each row and the Metal3 trunks that join them; checks that tracks of different nets stay apart."""

    def __init__(self, top, trunks, widths=None):
        self.top = top
        self.trunks = dict(trunks)
        self.widths = dict(widths or {})
        self.tracks = {}
        self.trunk_ys = {net: [] for net in self.trunks}
        self.jogs = []

    def width(self, net):
        return self.widths.get(net, TRACK_WIDTH)

    def track(self, key, net, y):
        entry = self.tracks.setdefault((key, net), {"y": y, "xs": []})
        if abs(entry["y"] - y) > 1e-6:
            raise BuildError(f"track {net} of {key} given at two heights")

    def drop(self, key, net, x, y, bottom="metal1"):
        """A via from the bottom layer at (x, y) onto the row's track of the net."""
        self.track(key, net, y)
        via(self.top, bottom, "metal2", x, y)
        self.tracks[(key, net)]["xs"].append(x)

    def tap(self, net, y, bottom="metal1"):
        """A via stack from the bottom layer straight onto the net's trunk."""
        via(self.top, bottom, "metal3", self.trunks[net], y)
        self.trunk_ys[net].append(y)

    def reach(self, net, y):
        self.trunk_ys[net].append(y)

    def jog(self, net, y, x_end, width=TRACK_WIDTH):
        """A Metal2 run at y from the net's trunk to x_end, for a pin beyond the trunks."""
        x = self.trunks[net]
        wire(self.top, "metal2", [(x, y), (x_end, y)], width)
        via(self.top, "metal2", "metal3", x, y)
        self.trunk_ys[net].append(y)
        self.jogs.append((net, y, min(x, x_end), max(x, x_end), width))

    def segments(self):
        found = list(self.jogs)
        for (key, net), entry in self.tracks.items():
            xs = entry["xs"] + ([self.trunks[net]] if net in self.trunks else [])
            found.append((net, entry["y"], min(xs), max(xs), TRACK_WIDTH))
        return found

    def check(self):
        segments = self.segments()
        for index, (net, y, x1, x2, width) in enumerate(segments):
            for other, y_other, x1_other, x2_other, width_other in segments[index + 1:]:
                if other == net:
                    continue
                clear = (width + width_other) / 2 + METAL2_SPACE + 0.05
                if abs(y - y_other) < clear and x1 < x2_other + clear and x1_other < x2 + clear:
                    raise BuildError(f"Metal2 of {net} at y = {y} runs into {other} at y = {y_other}")

    def draw(self):
        self.check()
        for (key, net), entry in self.tracks.items():
            if not entry["xs"]:
                raise BuildError(f"track {net} of {key} joins nothing")

            # keep a net without a trunk on its row's track
            if net not in self.trunks:
                if len(entry["xs"]) < 2:
                    raise BuildError(f"track {net} of {key} has no trunk and joins one point")
                wire(self.top, "metal2", [(min(entry["xs"]), entry["y"]), (max(entry["xs"]), entry["y"])], TRACK_WIDTH)
                continue
            xs = entry["xs"] + [self.trunks[net]]
            wire(self.top, "metal2", [(min(xs), entry["y"]), (max(xs), entry["y"])], TRACK_WIDTH)
            via(self.top, "metal2", "metal3", self.trunks[net], entry["y"])
            self.trunk_ys[net].append(entry["y"])
        for net, ys in self.trunk_ys.items():
            if not ys:
                raise BuildError(f"trunk {net} joins nothing")
            if len(set(ys)) == 1:
                ys.append(ys[0] + 1.0)
            x = self.trunks[net]
            wire(self.top, "metal3", [(x, min(ys)), (x, max(ys))], self.width(net))


def finger_width(params):
    return float(params["w"].rstrip("u")) / params["ng"]


def gate_depth(units):
    """How far a row's gate tracks reach below its Activ."""
    gates = {gate for device, gate, *_ in units}
    return 1.3 + (len(gates) - 1) * TRACK_PITCH + TRACK_WIDTH / 2


def device_row(top, routing, key, units, y, x=0.0, tie=None, gap=1.0, tie_below=False):
    """Transistors left to right from x with their Activ bottoms at y, gate tracks below and body tracks above.

    Each unit is ((kind, params), gate, source, drain, flipped). Strips on the tie's net run
    up into the tie, a ptap1 or ntap1 strip above the body tracks given as (kind, net);
    tie_below adds a second one under the gate tracks, for long fingers.
    Returns the row's extent as (left, bottom, right, top) and the devices placed.
    """
    tie_kind, tie_net = tie
    height = max(finger_width(params) for (kind, params), *_ in units)
    gate_nets, body_nets = [], []
    for (kind, params), gate, source, drain, flipped in units:
        if gate not in gate_nets:
            gate_nets.append(gate)
        for net in (source, drain):
            if net != tie_net and net not in body_nets:
                body_nets.append(net)
    gate_y = {net: snap(y - 1.3 - k * TRACK_PITCH) for k, net in enumerate(gate_nets)}
    body_y = {net: snap(y + height + 0.7 + k * TRACK_PITCH) for k, net in enumerate(body_nets)}
    tie_y = snap(y + height + 0.7 + len(body_nets) * TRACK_PITCH)

    placed = []
    for (kind, params), gate, source, drain, flipped in units:
        device = pcell(top, kind, params, x, y)
        activ = device.boxes("activ")[0]
        if abs(activ.bottom - y) > 1e-6 or abs(activ.left - x) > 1e-6:
            raise BuildError(f"{kind} {params} has its Activ at ({activ.left}, {activ.bottom}), not ({x}, {y})")
        strips = device.boxes("metal1")
        poly = device.boxes("gatpoly")
        if len(strips) != len(poly) + 1:
            raise BuildError(f"row {key}: a {kind} has {len(strips)} Metal1 strips for {len(poly)} fingers")
        nets = [source if k % 2 == 0 else drain for k in range(len(strips))]
        if flipped:
            nets.reverse()
        for strip, net in zip(strips, nets):
            if net == tie_net:
                box(top, "metal1", strip.left, strip.top - 0.01, strip.right, tie_y + 0.5)
            else:
                box(top, "metal1", strip.left, strip.top - 0.01, strip.right, body_y[net] + 0.1)
                routing.drop((key, "body"), net, snap(strip.center().x), body_y[net])

        # join the gate fingers below the Activ and take them down to their track
        pad_y = snap(activ.bottom - 0.55)
        box(top, "gatpoly", poly[0].left, pad_y - 0.15, poly[-1].right, poly[0].bottom + 0.01)
        x_gate = snap((poly[0].left + poly[-1].right) / 2)
        via(top, "gatpoly", "metal1", x_gate, pad_y)
        box(top, "metal1", x_gate - 0.15, gate_y[gate] - 0.1, x_gate + 0.15, pad_y + 0.08)
        routing.drop((key, "gate"), gate, x_gate, gate_y[gate])
        placed.append(device)
        x = snap(activ.right + gap)

    left = placed[0].boxes("activ")[0].left
    right = placed[-1].boxes("activ")[0].right
    tie_left, tie_right = snap(left - 0.5), snap(right + 0.5)
    if tie_kind == "ptap":
        ptap(top, tie_left, tie_y, snap(tie_right - tie_left), 1)
    else:
        ntap(top, tie_left, tie_y, snap(tie_right - tie_left), 1)
    routing.drop((key, "tie"), tie_net, snap(tie_right - 0.6), tie_y + 0.5)
    bottom = min(gate_y.values()) - TRACK_WIDTH / 2
    if tie_below:
        low_y = snap(bottom - 0.5 - 1.0)
        (ptap if tie_kind == "ptap" else ntap)(top, tie_left, low_y, snap(tie_right - tie_left), 1)
        routing.drop((key, "tie_below"), tie_net, snap(tie_right - 0.6), low_y + 0.5)
        bottom = low_y
    return (tie_left, bottom, tie_right, tie_y + 1.0), placed


def resistor_row(top, routing, key, units, y, x=0.0, pitch=1.5, fill=True):
    """Resistors side by side from x with their bodies starting at y, end tracks below and above.

    Each unit is (params, bottom net, top net); a dummy has both ends on one net. Units
    of one length get their implant and block layers joined across the gaps.
    """
    placed = []
    for index, (params, bottom_net, top_net) in enumerate(units):
        placed.append(pcell(top, "rhigh", params, snap(x + index * pitch), y))
    lows = [min(unit.boxes("metal1"), key=lambda box: box.bottom) for unit in placed]
    highs = [max(unit.boxes("metal1"), key=lambda box: box.bottom) for unit in placed]
    if fill:
        for name in ("psd", "nsd", "extblock", "salblock"):
            first = placed[0].region(name).bbox().to_dtype(top.layout().dbu)
            last = placed[-1].region(name).bbox().to_dtype(top.layout().dbu)
            box(top, name, first.left, first.bottom, last.right, first.top)

    lower_nets, upper_nets = [], []
    for params, bottom_net, top_net in units:
        if bottom_net not in lower_nets:
            lower_nets.append(bottom_net)
        if top_net not in upper_nets:
            upper_nets.append(top_net)
    low = min(pad.bottom for pad in lows)
    high = max(pad.top for pad in highs)
    lower_y = {net: snap(low - 0.9 - k * TRACK_PITCH) for k, net in enumerate(lower_nets)}
    upper_y = {net: snap(high + 0.9 + k * TRACK_PITCH) for k, net in enumerate(upper_nets)}
    for (params, bottom_net, top_net), low_pad, high_pad in zip(units, lows, highs):
        x_pad = snap(low_pad.center().x)
        box(top, "metal1", x_pad - 0.15, lower_y[bottom_net] - 0.1, x_pad + 0.15, low_pad.top)
        routing.drop((key, "lower"), bottom_net, x_pad, lower_y[bottom_net])
        box(top, "metal1", x_pad - 0.15, high_pad.bottom, x_pad + 0.15, upper_y[top_net] + 0.1)
        routing.drop((key, "upper"), top_net, x_pad, upper_y[top_net])
    extents = [unit.bbox for unit in placed]
    left = min(extent.left for extent in extents)
    right = max(extent.right for extent in extents)
    return (left, min(lower_y.values()) - TRACK_WIDTH / 2, right, max(upper_y.values()) + TRACK_WIDTH / 2), placed


def mim(top, routing, key, params, x, y, top_net, bottom_net):
    """A MIM capacitor with its plates' lower left corner at (x, y), both plates fed down to Metal2 tracks below it.

    The feeds leave the plates' bottom edge and drop to Metal2 at once, so Metal4 carries
    nothing but the via stacks' landings beside the capacitor. Returns the capacitor and the feeds' span.
    """
    cap = pcell(top, "cmim", params, snap(x + 0.6), snap(y + 0.6))
    plate = cap.boxes("metal5")[0]
    upper = cap.boxes("topmetal1")[0]
    bottom_y = snap(plate.bottom - 1.2)
    top_y = snap(plate.bottom - 2.8)
    x_bottom = snap(plate.left + 1.0)
    x_top = snap(plate.right - 2.0)
    box(top, "metal5", x_bottom - 0.5, bottom_y - 0.5, x_bottom + 0.5, plate.bottom + 0.1)
    via(top, "metal2", "metal5", x_bottom, bottom_y)
    box(top, "topmetal1", x_top - 1.0, top_y - 1.0, x_top + 1.0, upper.bottom + 2.0)
    via(top, "metal2", "topmetal1", x_top, top_y, 2, 2)
    for net, x_feed, y_feed in ((bottom_net, x_bottom, bottom_y), (top_net, x_top, top_y)):
        routing.track((key, "feed"), net, y_feed)
        routing.tracks[((key, "feed"), net)]["xs"].append(x_feed)
    return cap, (top_y - 1.0, bottom_y)


def edge_pin(top, name, text, side, position, edge, length=1.5, width=1.0):
    """A Metal3 pin stub of the given width whose outer end lies on the block's edge.

    side is west, east, south or north; position is the stub's centre along that edge.
    """
    half = width / 2
    if side == "west":
        pin(top, name, text, edge, position - half, edge + length, position + half)
    elif side == "east":
        pin(top, name, text, edge - length, position - half, edge, position + half)
    elif side == "south":
        pin(top, name, text, position - half, edge, position + half, edge + length)
    elif side == "north":
        pin(top, name, text, position - half, edge - length, position + half, edge)
    else:
        raise BuildError(f"no side {side}")
