# Channel macro layout

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

pya = kit.pya

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_GDS = "build/gds/hayslew.gds"
DEFAULT_LEF = "build/lef/hayslew.lef"
BLOCK_GDS = "build/gds/{cell}.gds"
TOP_NETLIST = ROOT / "circuit" / "hayslew.spice"

# instance of each drawn block in the top level
INSTANCES = {
    "ota": "XOTA",
    "cmfb": "XCMFB",
    "gain_network": "XNETWORK",
    "vg_hold": "XHOLD",
    "bias": "XBIAS",
    "gain_decode": "XDECODE",
}

# port directions for the LEF
DIRECTIONS = {
    "inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"),
    "outp": ("OUTPUT", "SIGNAL"), "outn": ("OUTPUT", "SIGNAL"),
    "vocm": ("INPUT", "SIGNAL"), "iref": ("INPUT", "SIGNAL"),
    "gain1": ("INPUT", "SIGNAL"), "gain0": ("INPUT", "SIGNAL"), "pd": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
}

LEF_LAYERS = {
    "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
    "metal5": "Metal5", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2",
}

# signal wires and supply straps
WIRE = 0.3
STRAP = 2.0
PIN_DEPTH = 1.0


def snap(value):
    return round(value * 200) / 200


def subckt_ports(path, name):
    """The port list of one .subckt, joining continuation lines."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise kit.BuildError(f"{path} has no .subckt {name}")


def instance_nets(path, instance):
    """The nets of one instance line of the top level, in port order."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            return fields[1:-1]
    raise kit.BuildError(f"{path} has no instance {instance}")


def net_map(block):
    """Top-level net of each port of a block, from the netlists."""
    ports = subckt_ports(ROOT / "circuit" / f"{block}.spice", block)
    nets = instance_nets(TOP_NETLIST, INSTANCES[block])
    if len(ports) != len(nets):
        raise kit.BuildError(f"{INSTANCES[block]} has {len(nets)} nets for the {len(ports)} ports of {block}")
    return dict(zip(ports, nets))


class Block:
    """A drawn block read into the macro, placed once, its labels in top-level names."""

    def __init__(self, layout, top, name, x, y, rotation=0, mirror=False):
        gds = ROOT / BLOCK_GDS.format(cell=name)
        if not gds.is_file():
            raise kit.BuildError(f"{gds} is missing; make layout builds it")
        options = pya.LoadLayoutOptions()
        options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
        layout.read(str(gds), options)
        cell = layout.cell(name)
        if cell is None:
            raise kit.BuildError(f"{gds} has no cell {name}")
        self.name = name
        self.cell = cell
        self.ports = net_map(name)
        self.rename_labels(layout)
        trans = pya.Trans(rotation // 90, mirror, kit.dbu(x), kit.dbu(y))
        self.instance = top.insert(pya.CellInstArray(cell.cell_index(), trans))
        self.top = top

    def rename_labels(self, layout):
        """Give ports their top-level nets and inner nets the instance's prefix."""
        prefix = INSTANCES[self.name].lower()
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype != kit.LABEL_DATATYPE:
                continue
            for shape in self.cell.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text_string
                if text in self.ports:
                    shape.text_string = self.ports[text]
                elif text.lower() in ("vdd", "vss") and text.lower() in self.ports:
                    shape.text_string = self.ports[text.lower()]
                else:
                    shape.text_string = f"{prefix}_{text}"

    @property
    def bbox(self):
        return self.instance.bbox().to_dtype(self.top.layout().dbu)

    def pins(self, net):
        """Pin shapes of the block that carry a top-level net, in macro micrometres."""
        layout = self.top.layout()
        found = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != kit.LABEL_DATATYPE:
                continue
            metal = layout.find_layer(info.layer, 0)
            region = pya.Region(self.cell.shapes(metal)) if metal is not None else pya.Region()
            for shape in self.cell.shapes(index).each():
                if not shape.is_text() or shape.text_string != net:
                    continue
                point = shape.text.trans.disp
                for polygon in region.each():
                    if polygon.inside(point) or polygon.bbox().contains(point):
                        box = polygon.bbox().transformed(self.instance.trans).to_dtype(layout.dbu)
                        found.append((layer_name(info.layer), box))
                        break
        if not found:
            raise kit.BuildError(f"{self.name} has no labelled shape of {net}")
        return found

    def region(self, name):
        """Merged shapes of one layer in the block's top cell, as macro boxes."""
        layout = self.top.layout()
        index = kit.layer(self.top, name)
        merged = pya.Region(self.cell.shapes(index)).merged()
        return [polygon.bbox().transformed(self.instance.trans).to_dtype(layout.dbu) for polygon in merged.each()]

    def pin(self, net, layer=None):
        """The one labelled shape of a net, on a layer if given."""
        found = [item for item in self.pins(net) if layer is None or item[0] == layer]
        if not found:
            raise kit.BuildError(f"{self.name} has no {net} on {layer}")
        return found[0][1]


def layer_name(number):
    for name, (layer_number, _) in kit.LAYERS.items():
        if layer_number == number:
            return name
    raise kit.BuildError(f"layer {number} has no name")


# OTA at the origin; the CMFB below it, turned upside down so its ports face the OTA
CMFB_AT = (-28.25, -215.5)

# hold above the OTA, the gain network above the hold, the bias and the decoder west of them
HOLD_AT = (-83.6, 25.0)
GAIN_AT = (0.0, 186.0)
BIAS_AT = (-148.0, 25.0)
DECODE_AT = (-207.2, 275.92)

# output columns beside the OTA, and the hops past its output rails on Metal5
X_OUTN = -122.0
X_OUTP = 122.0
X_CMC_HOP = -37.3
X_PD_HOP = 37.3
X_VBN_HOP = 38.3
Y_HOP_END = -196.0
X_VOCM = 42.0

# tracks of the channel between the OTA and the CMFB
Y_OUTN_TRACK = -203.5
Y_OUTP_TRACK = -204.5
Y_VOCM_TRACK = -205.5
Y_PD_TRACK = -206.5
Y_VBN_TRACK = -207.5
Y_CMC_TRACK = -208.5
Y_VSS_TRACK = -209.5
Y_VDD_TRACK = -210.5

# tracks of the channel between the OTA and the hold, Metal5; supply straps on TopMetal1
Y_VSS_STRAP = 10.0
Y_SUMMING = 11.5
Y_OUT = 12.5
TRACKS_A = {"vbn": 13.5, "pdo": 14.5, "vbp": 15.5, "pdb": 16.5}
Y_VDD_STRAP = 20.0
STRAP_WIDTH = 3.0

# Metal4 risers between the bias and decoder and the hold and gain network
GAP_X = {"pdb": -91.0, "pdo": -90.0, "vbp": -89.0, "vbn": -88.0}
X_OUTN_GAP = -86.5
X_OUTP_GAP = 86.5
SELECT_X = {"sel12": -85.0, "sel6": -84.0, "sel0": -83.0}
Y_PDB_DECODE = 157.0
Y_GAIN1 = 155.0

# tracks of the channel between the hold and the gain network
Y_OUT_B = 179.0
Y_VSS_B = 182.0

# supply trunks on TopMetal2, from the macro's south edge up to the decoder's rings
X_VDD_TRUNK = -95.5
X_VSS_TRUNK = -86.5
TRUNK_WIDTH = 3.0

# macro edges beyond the blocks
X_WEST = -210.2
X_PD_RISER = -209.0
Y_SOUTH = -310.0


def centre(box):
    return snap((box.left + box.right) / 2), snap((box.bottom + box.top) / 2)


def stub_via(top, box, upper="metal4"):
    """A via from a block's Metal3 pin stub up to the given metal, at the stub's middle."""
    x, y = centre(box)
    kit.via(top, "metal3", upper, x, y)
    return x, y


def route_bottom(top, ota, cmfb, columns):
    """The OTA's lower ports, the CMFB and the outputs' columns."""
    # outputs: the OTA's rails out to the columns
    for net, x_column in (("outp", X_OUTP), ("outn", X_OUTN)):
        rail = ota.pin(net, "metal4")
        y = centre(rail)[1]
        end = rail.left if x_column < 0 else rail.right
        kit.wire(top, "metal4", [(end, y), (x_column, y)], rail.height())
        columns[net].append(y)

    # the CMFB's outputs up to the channel and across to the columns on Metal5
    for net, x_column, y_track in (("outp", X_OUTP, Y_OUTP_TRACK), ("outn", X_OUTN, Y_OUTN_TRACK)):
        x, y = centre(cmfb.pin(net, "metal4"))
        kit.wire(top, "metal4", [(x, y), (x, y_track)], WIRE)
        kit.via(top, "metal4", "metal5", x, y_track)
        kit.wire(top, "metal5", [(x, y_track), (x_column, y_track)], WIRE)
        kit.via(top, "metal4", "metal5", x_column, y_track)
        columns[net].append(y_track)

    # cmc: past the output rails on Metal5, down to the CMFB
    pad = centre(ota.pin("cmc", "metal3"))
    kit.via(top, "metal3", "metal4", *pad)
    kit.wire(top, "metal4", [pad, (X_CMC_HOP, pad[1])], WIRE)
    hop(top, X_CMC_HOP, pad[1], Y_CMC_TRACK)
    x, y = centre(cmfb.pin("cmc", "metal3"))
    kit.via(top, "metal3", "metal4", X_CMC_HOP, Y_CMC_TRACK)
    kit.wire(top, "metal3", [(X_CMC_HOP, Y_CMC_TRACK), (x, Y_CMC_TRACK), (x, y)], WIRE)

    # pd (the decoder's pdo) and vbn: the same way on the right
    box = ota.pin("pdo", "metal3")
    pad = (centre(box)[0], snap(box.top - 0.3))
    kit.via(top, "metal3", "metal4", *pad)
    kit.wire(top, "metal4", [pad, (X_PD_HOP, pad[1])], WIRE)
    hop(top, X_PD_HOP, pad[1], Y_PD_TRACK)
    kit.via(top, "metal3", "metal4", X_PD_HOP, Y_PD_TRACK)
    x, y = stub_via(top, cmfb.pin("pdo", "metal3"))
    kit.wire(top, "metal3", [(X_PD_HOP, Y_PD_TRACK), (x, Y_PD_TRACK)], WIRE)
    kit.via(top, "metal3", "metal4", x, Y_PD_TRACK)
    kit.wire(top, "metal4", [(x, Y_PD_TRACK), (x, y)], WIRE)

    riser = ota.pin("vbn", "metal3")
    x, y = centre(riser)[0], snap(riser.bottom + 0.35)
    kit.via(top, "metal3", "metal5", x, y)
    kit.wire(top, "metal5", [(x, y), (X_VBN_HOP, y)], WIRE)
    kit.wire(top, "metal5", [(X_VBN_HOP, y), (X_VBN_HOP, Y_HOP_END)], WIRE)
    kit.via(top, "metal4", "metal5", X_VBN_HOP, Y_HOP_END)
    kit.wire(top, "metal4", [(X_VBN_HOP, Y_HOP_END), (X_VBN_HOP, Y_VBN_TRACK)], WIRE)
    kit.via(top, "metal3", "metal4", X_VBN_HOP, Y_VBN_TRACK)
    x, y = centre(cmfb.pin("vbn", "metal3"))
    kit.wire(top, "metal3", [(X_VBN_HOP, Y_VBN_TRACK), (x, Y_VBN_TRACK), (x, y)], WIRE)

    # vocm: up to its track, right past the CMFB and down to the macro's edge
    x, y = stub_via(top, cmfb.pin("vocm", "metal3"))
    kit.wire(top, "metal4", [(x, y), (x, Y_VOCM_TRACK)], WIRE)
    kit.via(top, "metal3", "metal4", x, Y_VOCM_TRACK)
    kit.wire(top, "metal3", [(x, Y_VOCM_TRACK), (X_VOCM, Y_VOCM_TRACK)], WIRE)
    kit.via(top, "metal3", "metal4", X_VOCM, Y_VOCM_TRACK)
    columns["vocm"].append(Y_VOCM_TRACK)

    # the CMFB's supplies out to the trunks on their tracks
    for net, y_track, x_trunk in (("vss", Y_VSS_TRACK, X_VSS_TRUNK), ("vdd", Y_VDD_TRACK, X_VDD_TRUNK)):
        x, y = centre(cmfb.pin(net, "metal3"))
        if net == "vss":
            stub_via(top, cmfb.pin(net, "metal3"))
            kit.wire(top, "metal4", [(x, y), (x, y_track)], WIRE)
            kit.via(top, "metal3", "metal4", x, y_track)
        else:
            kit.wire(top, "metal3", [(x, y), (x, y_track)], WIRE)
        kit.wire(top, "metal3", [(x, y_track), (x_trunk, y_track)], WIRE)
        kit.via(top, "metal3", "topmetal2", x_trunk, y_track, 2, 1)


def hop(top, x, y_start, y_track):
    """A Metal5 run from y_start past the OTA's output rails, then Metal4 down to a channel track."""
    kit.via(top, "metal4", "metal5", x, y_start)
    kit.wire(top, "metal5", [(x, y_start), (x, Y_HOP_END)], WIRE)
    kit.via(top, "metal4", "metal5", x, Y_HOP_END)
    kit.wire(top, "metal4", [(x, Y_HOP_END), (x, y_track)], WIRE)


def by_x(block, net, layer="metal3"):
    """Every labelled shape of a net on a layer, west to east."""
    return sorted((box for found_layer, box in block.pins(net) if found_layer == layer), key=lambda box: box.left)


def riser(top, x, y_from, y_to, lower="metal3"):
    """A Metal4 riser from a via at y_from to one at y_to."""
    kit.via(top, lower, "metal4", x, y_from)
    kit.wire(top, "metal4", [(x, y_from), (x, y_to)], WIRE)


def onto_track(top, x, y):
    """A via from a Metal4 riser onto a Metal5 track."""
    kit.via(top, "metal4", "metal5", x, y)


def route_channel_a(top, ota, hold):
    """The OTA's upper ports and the hold's ports, joined on the tracks above the OTA."""
    ends = {net: [] for net in list(TRACKS_A) + ["outn", "outp", "vgp", "vgn"]}

    # OTA trunks up to their tracks
    for net in TRACKS_A:
        box = ota.pin(net, "metal3")
        x, y = centre(box)[0], snap(box.top - 0.3)
        riser(top, x, y, TRACKS_A[net])
        onto_track(top, x, TRACKS_A[net])
        ends[net].append(x)
    for net in ("outn", "outp"):
        box = by_x(ota, net)[0]
        x, y = centre(box)[0], snap(box.top - 0.3)
        riser(top, x, y, Y_OUT)
        onto_track(top, x, Y_OUT)
        ends[net].append(x)

    # hold pins down to their tracks
    for net in TRACKS_A:
        box = hold.pin(net, "metal3")
        x, y = centre(box)
        riser(top, x, y, TRACKS_A[net])
        onto_track(top, x, TRACKS_A[net])
        ends[net].append(x)
    for net in ("vgp", "vgn"):
        for box in by_x(hold, net):
            x, y = centre(box)
            riser(top, x, y, Y_SUMMING)
            onto_track(top, x, Y_SUMMING)
            ends[net].append(x)

    # summing nodes straight up from the OTA's gates to the gain network's switches
    for net in ("vgp", "vgn"):
        box = ota.pin(net, "metal3")
        x = centre(box)[0]
        onto_track(top, x, Y_SUMMING)
        ends[net].append(x)
    return ends


def route_summing_nodes(top, ota, network):
    """The summing-node risers, one a side, mirror images about the OTA's centre."""
    lengths = {}
    for net in ("vgp", "vgn"):
        box = ota.pin(net, "metal3")
        x, y_low = centre(box)[0], snap(box.top - 0.3)
        target = network.pin(net, "metal3")
        if abs(centre(target)[0] - x) > 1e-3:
            raise kit.BuildError(f"the gain network's {net} is at x = {centre(target)[0]}, off the OTA's {x}")
        y_high = centre(target)[1]
        riser(top, x, y_low, y_high)
        kit.via(top, "metal3", "metal4", x, y_high)
        lengths[net] = y_high - y_low
    return lengths


def route_gap(top, bias, decode, network, ends):
    """Bias lines, power-down lines and selects on risers beside the hold."""
    # bias pins east to their risers
    y_bias = {}
    for net, x in GAP_X.items():
        box = bias.pin(net, "metal3")
        y_bias[net] = centre(box)[1]
        kit.wire(top, "metal3", [(box.left, y_bias[net]), (x, y_bias[net])], WIRE)
        ends[net].append(x)

    # the decoder's pdo from its east edge, pdb from its south edge on Metal5
    box = decode.pin("pdo", "metal3")
    y_pdo = centre(box)[1]
    kit.wire(top, "metal3", [(box.left, y_pdo), (GAP_X["pdo"], y_pdo)], WIRE)
    box = decode.pin("pdb", "metal2")
    x = centre(box)[0]
    kit.wire(top, "metal2", [(x, box.top), (x, Y_PDB_DECODE)], WIRE)
    kit.via(top, "metal2", "metal5", x, Y_PDB_DECODE)
    kit.wire(top, "metal5", [(x, Y_PDB_DECODE), (GAP_X["pdb"], Y_PDB_DECODE)], WIRE)

    # risers down to the channel's tracks
    tops = {"pdb": Y_PDB_DECODE, "pdo": y_pdo, "vbp": y_bias["vbp"], "vbn": y_bias["vbn"]}
    for net, x in GAP_X.items():
        y_top = tops[net]
        if net == "pdb":
            kit.via(top, "metal4", "metal5", x, y_top)
            kit.via(top, "metal3", "metal4", x, y_bias[net])
            kit.wire(top, "metal4", [(x, y_top), (x, TRACKS_A[net])], WIRE)
        else:
            riser(top, x, y_top, TRACKS_A[net])
            if net == "pdo":
                kit.via(top, "metal3", "metal4", x, y_bias[net])
        onto_track(top, x, TRACKS_A[net])

    # selects from the decoder's east edge down to the gain network's west edge
    for net, x in SELECT_X.items():
        start = decode.pin(net, "metal3")
        end = network.pin(net, "metal3")
        y_start, y_end = centre(start)[1], centre(end)[1]
        kit.wire(top, "metal3", [(start.left, y_start), (x, y_start)], WIRE)
        riser(top, x, y_start, y_end)
        kit.via(top, "metal3", "metal4", x, y_end)
        kit.wire(top, "metal3", [(x, y_end), (end.right, y_end)], WIRE)


def route_outputs(top, network, ends, columns):
    """The strings' output ends round the hold to the channel above the OTA, and the columns down."""
    for net, x_gap, x_column in (("outn", X_OUTN_GAP, X_OUTN), ("outp", X_OUTP_GAP, X_OUTP)):
        box = network.pin(net, "metal3")
        x, y = centre(box)
        kit.wire(top, "metal3", [(x, y), (x, Y_OUT_B)], WIRE)
        kit.via(top, "metal3", "metal5", x, Y_OUT_B)
        kit.wire(top, "metal5", [(x, Y_OUT_B), (x_gap, Y_OUT_B)], WIRE)
        onto_track(top, x_gap, Y_OUT_B)
        kit.wire(top, "metal4", [(x_gap, Y_OUT_B), (x_gap, Y_OUT)], WIRE)
        onto_track(top, x_gap, Y_OUT)
        onto_track(top, x_column, Y_OUT)
        ends[net] += [x_gap, x_column]
        columns[net].append(Y_OUT)


def draw_tracks(top, ends):
    """Each channel track from its westmost to its eastmost via."""
    for net, xs in ends.items():
        y = {"vgp": Y_SUMMING, "vgn": Y_SUMMING, "outn": Y_OUT, "outp": Y_OUT}.get(net, TRACKS_A.get(net))
        if len(xs) < 2:
            raise kit.BuildError(f"track {net} joins {len(xs)} point")
        kit.wire(top, "metal5", [(min(xs), y), (max(xs), y)], WIRE)


def draw_columns(top, columns):
    """The output columns from the channel above the OTA down to the macro's south edge."""
    for net, x in (("outn", X_OUTN), ("outp", X_OUTP), ("vocm", X_VOCM)):
        y_top = max(columns[net])
        kit.wire(top, "metal4", [(x, y_top), (x, Y_SOUTH + WIRE / 2)], WIRE)
        kit.pin(top, "metal4", net, x - WIRE / 2, Y_SOUTH, x + WIRE / 2, Y_SOUTH + PIN_DEPTH)


def route_supplies(top, ota, hold, bias, network, decode):
    """TopMetal2 trunks west of the hold, TopMetal1 straps across the channels, stacks onto the blocks."""
    # The flow rings the decoder's core on TopMetal2, vdd outside vss. Take the
    # side of each ring that faces south, found by the labelled side's extent.
    rings = {}
    sides = decode.region("topmetal2")
    for net in ("vdd", "vss"):
        labelled = decode.pin(net, "topmetal2")
        matching = [box for box in sides if abs(box.left - labelled.left) < 1e-3 and abs(box.right - labelled.right) < 1e-3]
        rings[net] = min(matching, key=lambda box: box.bottom)
    if not rings["vdd"].top < rings["vss"].bottom:
        raise kit.BuildError("the decoder's vdd ring does not lie outside its vss ring on the south side")
    y_vdd_top = rings["vdd"].top
    kit.box(top, "topmetal2", rings["vss"].right - 1.0, rings["vss"].bottom,
            X_VSS_TRUNK + TRUNK_WIDTH / 2, rings["vss"].top)
    y_vss_top = Y_VSS_B + STRAP_WIDTH / 2

    # trunks
    for x, y_top, net in ((X_VDD_TRUNK, y_vdd_top, "vdd"), (X_VSS_TRUNK, y_vss_top, "vss")):
        kit.box(top, "topmetal2", x - TRUNK_WIDTH / 2, Y_SOUTH, x + TRUNK_WIDTH / 2, y_top)
        kit.pin(top, "topmetal2", net, x - TRUNK_WIDTH / 2, Y_SOUTH, x + TRUNK_WIDTH / 2, Y_SOUTH + PIN_DEPTH)

    # straps above the OTA and under the gain network
    straps = {"vss": Y_VSS_STRAP, "vdd": Y_VDD_STRAP}
    points = {"vss": [], "vdd": []}
    for net, y in straps.items():
        box = ota.pin(net, "metal3")
        x = centre(box)[0]
        y_pin = snap(box.top - 0.3)
        riser(top, x, y_pin, y)
        points[net].append(x)
        for block in (hold, bias):
            box = block.pin(net, "metal3")
            x_pin, y_pin = centre(box)
            riser(top, x_pin, y_pin, y)
            points[net].append(x_pin)
    for net, x_trunk in (("vss", X_VSS_TRUNK), ("vdd", X_VDD_TRUNK)):
        y = straps[net]
        xs = points[net] + [x_trunk]
        kit.box(top, "topmetal1", min(xs) - 1.0, y - STRAP_WIDTH / 2, max(xs) + 1.0, y + STRAP_WIDTH / 2)
        for x in points[net]:
            kit.via(top, "metal4", "topmetal1", x, y)
        kit.via(top, "topmetal1", "topmetal2", x_trunk, y, 2, 2)

    box = network.pin("vss", "metal3")
    x = centre(box)[0]
    kit.wire(top, "metal3", [(x, box.top), (x, Y_VSS_B)], STRAP_WIDTH)
    kit.via(top, "metal3", "topmetal1", x, Y_VSS_B, 2, 2)
    kit.box(top, "topmetal1", X_VSS_TRUNK - 2.0, Y_VSS_B - STRAP_WIDTH / 2, x + 2.0, Y_VSS_B + STRAP_WIDTH / 2)
    kit.via(top, "topmetal1", "topmetal2", X_VSS_TRUNK, Y_VSS_B, 2, 2)


def route_ports(top, bias, decode, network):
    """The remaining ports out to the macro's edges."""
    # inputs at the north edge, over the gain network's own pins
    for net in ("inp", "inn"):
        box = network.pin(net, "metal3")
        kit.pin(top, "metal3", net, box.left, box.top - PIN_DEPTH, box.right, box.top)

    # iref and gain0 straight west
    box = bias.pin("iref", "metal3")
    y = centre(box)[1]
    kit.wire(top, "metal3", [(X_WEST + WIRE / 2, y), (box.right, y)], WIRE)
    kit.pin(top, "metal3", "iref", X_WEST, y - WIRE / 2, X_WEST + PIN_DEPTH, y + WIRE / 2)
    box = decode.pin("gain0", "metal3")
    y = centre(box)[1]
    kit.wire(top, "metal3", [(X_WEST + WIRE / 2, y), (box.right, y)], WIRE)
    kit.pin(top, "metal3", "gain0", X_WEST, y - WIRE / 2, X_WEST + PIN_DEPTH, y + WIRE / 2)

    # gain1 from the decoder's south edge
    box = decode.pin("gain1", "metal2")
    x = centre(box)[0]
    kit.wire(top, "metal2", [(x, box.top), (x, Y_GAIN1), (X_WEST + WIRE / 2, Y_GAIN1)], WIRE)
    kit.pin(top, "metal2", "gain1", X_WEST, Y_GAIN1 - WIRE / 2, X_WEST + PIN_DEPTH, Y_GAIN1 + WIRE / 2)

    # pd to the decoder and to the bias's pull-up
    start = decode.pin("pd", "metal3")
    end = bias.pin("pd", "metal3")
    y_start, y_end = centre(start)[1], centre(end)[1]
    kit.wire(top, "metal3", [(start.right, y_start), (X_PD_RISER, y_start)], WIRE)
    riser(top, X_PD_RISER, y_start, y_end)
    kit.via(top, "metal3", "metal4", X_PD_RISER, y_end)
    kit.wire(top, "metal3", [(X_WEST + WIRE / 2, y_end), (end.right, y_end)], WIRE)
    kit.pin(top, "metal3", "pd", X_WEST, y_end - WIRE / 2, X_WEST + PIN_DEPTH, y_end + WIRE / 2)


def build():
    layout, top = kit.new_layout("hayslew")
    ota = Block(layout, top, "ota", 0, 0)
    cmfb = Block(layout, top, "cmfb", CMFB_AT[0], CMFB_AT[1], mirror=True)
    hold = Block(layout, top, "vg_hold", *HOLD_AT)
    network = Block(layout, top, "gain_network", *GAIN_AT)
    bias = Block(layout, top, "bias", *BIAS_AT)
    decode = Block(layout, top, "gain_decode", *DECODE_AT, mirror=True)
    columns = {"outp": [], "outn": [], "vocm": []}
    route_bottom(top, ota, cmfb, columns)
    ends = route_channel_a(top, ota, hold)
    lengths = route_summing_nodes(top, ota, network)
    route_gap(top, bias, decode, network, ends)
    route_outputs(top, network, ends, columns)
    draw_tracks(top, ends)
    draw_columns(top, columns)
    route_supplies(top, ota, hold, bias, network, decode)
    route_ports(top, bias, decode, network)
    report = ["summing-node risers {:.1f} and {:.1f} um".format(lengths["vgp"], lengths["vgn"])]

    # put the macro's lower left corner at the origin, as its abstract has it
    frame = top.bbox()
    top.transform(pya.Trans(-frame.left, -frame.bottom))
    return layout, top, report


def write_lef(top, path):
    """An abstract of the macro: its size, each port on its own metal, the rest obstructed."""
    layout = top.layout()
    unit = layout.dbu
    frame = top.bbox()
    pins = {}
    for name in LEF_LAYERS:
        number, _ = kit.LAYERS[name]
        pin_index = layout.find_layer(number, kit.PIN_DATATYPE)
        label_index = layout.find_layer(number, kit.LABEL_DATATYPE)
        if pin_index is None or label_index is None:
            continue
        labels = [shape.text for shape in top.shapes(label_index).each() if shape.is_text()]
        for shape in top.shapes(pin_index).each():
            box = shape.bbox()
            nets = [text.string for text in labels if box.contains(text.trans.disp)]
            if len(nets) != 1:
                raise kit.BuildError(f"pin shape {box.to_dtype(unit)} on {name} has labels {nets}")
            pins.setdefault(nets[0], []).append((name, box))
    missing = sorted(set(DIRECTIONS) - set(pins))
    if missing:
        raise kit.BuildError(f"ports without a pin shape: {missing}")

    lines = ["# Hayslew channel macro abstract", "# Written by layout/hayslew.py from the drawn layout; do not edit by hand.", "",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {top.name} 0 0 ;",
             f"  SIZE {frame.width() * unit:.3f} BY {frame.height() * unit:.3f} ;", "  SYMMETRY X Y ;"]
    for net in subckt_ports(TOP_NETLIST, top.name):
        direction, use = DIRECTIONS[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, box in pins[net]:
            lines += [f"      LAYER {LEF_LAYERS[name]} ;", "        RECT " + rect(box, frame, unit) + " ;"]
        lines += ["    END", f"  END {net}"]

    # obstruct each metal that the macro uses, keeping clear of its pins
    lines.append("  OBS")
    for name, lef_name in LEF_LAYERS.items():
        used = pya.Region(top.begin_shapes_rec(kit.layer(top, name))).merged()
        if used.is_empty():
            continue
        blocked = pya.Region(frame)
        for pin_layer, pin_box in (item for items in pins.values() for item in items):
            if pin_layer == name:
                blocked -= pya.Region(pin_box).sized(kit.dbu(0.5))
        lines.append(f"    LAYER {lef_name} ;")
        for polygon in blocked.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
            if not polygon.is_box():
                raise kit.BuildError(f"obstruction on {name} is not a rectangle")
            lines.append("      RECT " + rect(polygon.bbox(), frame, unit) + " ;")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def rect(box, frame, unit):
    return " ".join(f"{value * unit:.3f}" for value in
                    (box.left - frame.left, box.bottom - frame.bottom, box.right - frame.left, box.top - frame.bottom))


def main():
    parser = argparse.ArgumentParser(description="Assemble the channel macro from the drawn blocks")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--lef", default=DEFAULT_LEF)
    parser.add_argument("--png", help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    try:
        layout, top, report = build()
        written = kit.write(layout, top, arguments.gds)
        lef = write_lef(top, arguments.lef)
    except kit.BuildError as error:
        print(f"hayslew.py: failed: {error}")
        return 1
    for line in report:
        print(f"hayslew.py: {line}")
    box = top.dbbox()
    print(f"hayslew.py: wrote {written} and {lef}, {box.width():.1f} by {box.height():.1f} um")
    if arguments.png:
        print(f"hayslew.py: wrote {kit.picture(written, arguments.png, 600, 1000)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
