#!/usr/bin/env python3
# Hayslew model card

import argparse
import math
import re
import sys

from ota_devices import (CAPACITORS, MOS_MODELS, Finger, NetlistError, base, channel_side, flatten, ota_fingers,
                         read_subcircuits, top_ota)
from slew_bound import HALVES, OperatingPointError, Quantities, bound, gate_drain, read_operating_point

FORMAT = """\
Card format

The card is an ngspice ".model NAME hayslew_model" line followed by one
continuation line a parameter, "+ name=value" in SI units, with a comment
line above each group. Every parameter of model/hayslew.va that depends on
the corner is given, so an instance of the card alone sets the model.

Operating point

The operating point is design/slew_bound.py's format (its --help gives
it), with these further lines:

  NODE.r.PART      resistance of each resistor on x1p x1n x2p x2n
  network.stringp.r network.stringn.r
                   whole string of each side, 30 units
  network.shunt0.r network.shunt6.r
                   shunt string at code 00 and at code 01, one side
  network.switch.gds
                   tap switch of code 00, the one that is on
  network.shuntswitch.gds
                   shunt switch of code 00
  cmfb.ccx         capacitance from outp to cmc
  tail.v tail2.v   voltage of the stage-1 and stage-2 tail nets
  tail.c.PART tail2.c.PART
                   capacitance on each tail net of every part but the
                   pair devices themselves (tail devices, wiring)
  vgp.v vgn.v      voltage of the summing nodes, the pair's gates
  DEV.vdsat        saturation voltage, the mean over the fingers, for xmp1
                   xmp2 xmn3 xmn4
  vgp.c.PART tap.c.PART
                   further capacitance on the summing node vgp and on the
                   0 dB tap of the inp string (switches, wiring)
  cmfb.gdda        current into cmc for each volt of output common mode
  cmfb.gcmc        conductance of cmc, cmc held

--write-probes writes the ngspice lines for the NODE.r, network, tail,
summing-node, DEV.vdsat and cmfb.ccx lines. The deck itself writes
cmfb.gdda and cmfb.gcmc from spare CMFBs.
"""

TAPS = 30


def report(message):
    print(f"model_card: {message}", flush=True)


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def resistor_vector(path):
    return f"@n.{path}.nr1[r_dc]"


def mos_vector(path, model, quantity):
    return f"@n.{path}.n{model}[{quantity}]"


def write_probes(netlists, probes, op_path, top, instance):
    subcircuits = read_subcircuits(netlists)
    ota_path, ota_nets = top_ota(subcircuits, top, instance)
    leaves = list(flatten(subcircuits, top, instance, subcircuits[top][0]))
    echoes = []

    # resistors on the stage nodes, the load midpoints
    nodes = {ota_nets.get(name, f"{ota_path}.{name}"): name for name in ("x1p", "x1n", "x2p", "x2n")}
    for path, model, nets in leaves:
        if model in ("rhigh", "rsil", "rppd"):
            for net in nets[:2]:
                if base(net) in nodes:
                    echoes.append((f"{nodes[base(net)]}.r.{path}", resistor_vector(path)))
    if not any(".r." in name for name, _ in echoes):
        raise OperatingPointError(f"no resistor found on the stage-1 or stage-2 nodes of {ota_path}")

    # Take every part on the two tail nets but the pair devices themselves,
    # whose gate capacitance the card places between gate and tail, and the
    # tail voltages.
    roles = ota_fingers(subcircuits, ota_path)
    for tail, pair in (("tail", ("xmp1", "xmp2")), ("tail2", ("xmn3", "xmn4"))):
        net = f"{ota_path}.{tail}"
        echoes.append((f"{tail}.v", f"v({net})"))
        own = {finger.path for role in pair for finger in roles[role]}
        for path, model, nets in leaves:
            if path in own:
                continue
            if model in MOS_MODELS:
                for terminal in (0, 2):
                    if base(nets[terminal]) == net and base(nets[2 - terminal]) != net:
                        echoes += [(f"{tail}.c.{path}.{'ds'[terminal // 2]}.{name}", expression)
                                   for name, expression in channel_side(path, model, nets, terminal)]
            elif model in CAPACITORS + ("c",) and net in map(base, nets[:2]) and base(nets[0]) != base(nets[1]):
                echoes.append((f"{tail}.c.{path}", Finger(path, model, nets).vector("c")))

    # saturation voltage of each pair device, the mean over its fingers
    for role in ("xmp1", "xmp2", "xmn3", "xmn4"):
        fingers = roles[role]
        echoes.append((f"{role}.vdsat", "(" + " + ".join(
            f"abs({mos_vector(finger.path, finger.model, 'vdss')})" for finger in fingers) + f")/{len(fingers)}"))

    # find the gain network's strings, shunts and switches by connection
    placed = [(name, nets) for name, nets, model in subcircuits[top][1] if model == "gain_network"]
    if len(placed) != 1 or "gain_network" not in subcircuits:
        raise OperatingPointError(f"{top} must hold exactly one gain_network")
    network_path = f"{instance}.{placed[0][0]}"
    ports, parts = subcircuits["gain_network"]
    strings = [(name, nets) for name, nets, model in parts if model == "gain_string"]
    if len(strings) != 2:
        raise OperatingPointError("gain_network must hold two gain_string instances")
    tap0 = {nets[3]: side for side, (_, nets) in zip("pn", strings)}
    tap6 = {nets[2]: side for side, (_, nets) in zip("pn", strings)}
    for side, (name, nets) in zip("pn", strings):
        units = [leaf for leaf in flatten(subcircuits, "gain_string", f"{network_path}.{name}",
                                          subcircuits["gain_string"][0]) if leaf[1] == "rsil"]
        if len(units) != TAPS:
            raise OperatingPointError(f"string {name} has {len(units)} rsil units, not {TAPS}")
        echoes.append((f"network.string{side}.r", " + ".join(resistor_vector(path) for path, _, _ in units)))

    shunt_nets = {}
    for name, nets, model in parts:
        if model == "shunt_string" and nets[0] in tap0 and tap0[nets[0]] == "p":
            code = "0"
        elif model == "shunt_string" and nets[0] in tap6 and tap6[nets[0]] == "p":
            code = "6"
        else:
            continue
        units = [path for path, kind, _ in flatten(subcircuits, "shunt_string", f"{network_path}.{name}",
                                                   subcircuits["shunt_string"][0]) if kind == "rsil"]
        echoes.append((f"network.shunt{code}.r", " + ".join(resistor_vector(path) for path in units)))
        shunt_nets[nets[1]] = code
    if sorted(shunt_nets.values()) != ["0", "6"]:
        raise OperatingPointError("gain_network has no shunt string on the 0 dB or the 6 dB tap of the inp string")

    # take every part on the summing node vgp and on the 0 dB tap of the inp string
    local = dict(zip(ports, placed[0][1]))
    def top_net(name):
        return local[name] if local[name] in subcircuits[top][0] else f"{instance}.{local[name]}"

    summing = top_net("vgp")
    echoes += [(f"{name}.v", f"v({top_net(name)})") for name in ("vgp", "vgn")]
    tap = f"{network_path}.{next(net for net in tap0 if tap0[net] == 'p')}"
    for path, model, nets in leaves:
        for node, label in ((summing, "vgp"), (tap, "tap")):
            if model in MOS_MODELS:
                for terminal in (0, 2):
                    if base(nets[terminal]) == node and base(nets[2 - terminal]) != node:
                        echoes += [(f"{label}.c.{path}.{'ds'[terminal // 2]}.{name}", expression)
                                   for name, expression in channel_side(path, model, nets, terminal)]
            elif model in CAPACITORS and node in map(base, nets[:2]) and base(nets[0]) != base(nets[1]):
                echoes.append((f"{label}.c.{path}", f"@c.{path}.c1[capacitance]"))

    select0 = ports[6]
    for name, nets, model in parts:
        if not model.startswith("sg13_lv_nmos") or nets[1] != select0:
            continue
        channel = {nets[0], nets[2]}
        if channel == {next(net for net in tap0 if tap0[net] == "p"), ports[4]}:
            echoes.append(("network.switch.gds", mos_vector(f"{network_path}.{name}", model, "gds")))
        elif channel & set(shunt_nets) and shunt_nets[(channel & set(shunt_nets)).pop()] == "0":
            echoes.append(("network.shuntswitch.gds", mos_vector(f"{network_path}.{name}", model, "gds")))
    for wanted in ("network.switch.gds", "network.shuntswitch.gds"):
        if wanted not in dict(echoes):
            raise OperatingPointError(f"gain_network has no device for {wanted}")

    # compensation capacitors of the CMFB, outp to cmc
    outp, cmc = ota_nets["outp"], ota_nets["cmc"]
    ccx = [path for path, model, nets in leaves
           if model in ("cap_cmim", "c") and sorted(map(base, nets[:2])) == sorted((outp, cmc))]
    if not ccx:
        raise OperatingPointError(f"no capacitor between {outp} and {cmc}")
    echoes.append(("cmfb.ccx", " + ".join(
        f"@c.{path}.c1[capacitance]" if model == "cap_cmim" else f"@c.{path}[capacitance]"
        for path, model, nets in leaves if path in ccx)))

    with open(probes, "w", encoding="utf-8") as handle:
        handle.write("* model card probes, written by design/model_card.py\n.control\n")
        for number, (name, vector) in enumerate(echoes):
            handle.write(f"let model_q{number} = {vector}\n")
            handle.write(f'echo "{name} = $&model_q{number}" >> {op_path}\n')
        handle.write(".endc\n")
    report(f"{len(echoes)} quantities for the card written to {probes}")


def node_conductance(op, node):
    """Sum of 1/R over the resistors on a node."""
    names = [name for name in op.values if name.startswith(f"{node}.r.")]
    if not names:
        raise OperatingPointError(f"{op.path}: no resistor on {node} (NODE.r.PART lines)")
    total = 0.0
    for name in names:
        resistance = op.get(name, f"the resistors on {node}")
        if resistance <= 0:
            raise OperatingPointError(f"{op.path}: {name} is not a positive resistance")
        total += 1 / resistance
    return total


def inverse(value, name):
    if not (value > 0 and math.isfinite(value)):
        raise OperatingPointError(f"{name} is {value:g}, not a positive conductance or resistance")
    return 1 / value


def positive(value, name):
    if not (value > 0 and math.isfinite(value)):
        raise OperatingPointError(f"the card's {name} comes out as {value:g}, not a positive number")
    return value


def card(op, step=0.8, gain_db=0.0):
    """[(group, [(name, value)])] of the card, from the operating point."""
    _, nodes = bound(op, step, gain_db)

    def both(role_p, role_n, quantity, purpose):
        return mean(op.get(f"{role}.{quantity}", purpose) for role in (role_p, role_n))

    string = mean(op.get(f"network.string{side}.r", "the gain network") for side in "pn")
    shunt_switch = inverse(op.get("network.shuntswitch.gds", "the shunt switches"), "network.shuntswitch.gds")
    network = [("runit", string / TAPS),
               ("ron", inverse(op.get("network.switch.gds", "the tap switches"), "network.switch.gds")),
               ("rshunt0", op.get("network.shunt0.r", "the 0 dB shunt") + shunt_switch),
               ("rshunt6", op.get("network.shunt6.r", "the 6 dB shunt") + shunt_switch),
               ("ctap", op.further("tap"))]

    pair = "the input pair"
    gate = [("cin", op.further("vgp")),
            ("cgd1", nodes[0]["feedback_in"])]

    def gate_shunt_both(role_p, role_n, purpose):
        return sum(op.get(f"{role}.cgg", purpose) - op.get(f"{role}.cgd", purpose) + op.get(f"{role}.cgsol", purpose)
                   for role in (role_p, role_n))

    stage1 = "stage 1"
    node1 = [("gm1", both("xmp1", "xmp2", "gm", stage1)),
             ("iq1", op.current("xmpt", stage1) / 2),
             ("gpair1", both("xmp1", "xmp2", "gds", stage1)),
             ("gload1", both("xmn1l", "xmn2l", "gds", stage1)),
             ("gmload1", both("xmn1l", "xmn2l", "gm", stage1)),
             ("rmid1", inverse(mean(node_conductance(op, node) for node in ("x1p", "x1n")), "x1 resistors")),
             ("cload1", gate_shunt_both("xmn1l", "xmn2l", stage1)),
             ("v1q", both("x1p", "x1n", "v", stage1)),
             ("cs1", nodes[0]["shunt"]),
             ("cf12", nodes[0]["feedback_out"]),
             ("cm1", nodes[0]["nested"]),
             ("vgq", both("vgp", "vgn", "v", pair)),
             ("vtail1q", op.get("tail.v", stage1)),
             ("ctail1", op.further("tail")),
             ("cgs1", gate_shunt_both("xmp1", "xmp2", pair) / 2),
             ("vdsat1", both("xmp1", "xmp2", "vdsat", stage1))]

    stage2 = "stage 2"
    node2 = [("gm2", both("xmn3", "xmn4", "gm", stage2)),
             ("iq2", mean(op.current(role, stage2) for role in ("xmn3", "xmn4"))),
             ("gpair2", both("xmn3", "xmn4", "gds", stage2)),
             ("gload2", both("xmp3l", "xmp4l", "gds", stage2)),
             ("gmload2", both("xmp3l", "xmp4l", "gm", stage2)),
             ("rmid2", inverse(mean(node_conductance(op, node) for node in ("x2p", "x2n")), "x2 resistors")),
             ("cload2", gate_shunt_both("xmp3l", "xmp4l", stage2)),
             ("v2q", both("x2p", "x2n", "v", stage2)),
             ("cs2", nodes[1]["shunt"]),
             ("cf23", mean(gate_drain(op.mos(half["drive3"], stage2)) for half in HALVES)),
             ("cm2", both("xcm2p", "xcm2n", "c", stage2)),
             ("vtail2q", op.get("tail2.v", stage2)),
             ("ctail2", op.further("tail2")),
             ("vdsat2", both("xmn3", "xmn4", "vdsat", stage2))]

    # The bench's load and the CMFB's capacitor to cmc are placed apart in
    # the model, so both leave the output's shunt.
    stage3 = "stage 3"
    ccx = op.get("cmfb.ccx", "the CMFB")
    drive = [op.current(half["drive3"], stage3) for half in HALVES]
    peak = [op.current(f"peak.{half['drive3']}", stage3) for half in HALVES]
    load = max(op.get(f"{half['out']}.c", stage3) for half in HALVES)
    node3 = [("gm3", both("xmp5", "xmp6", "gm", stage3)),
             ("i3q", min(drive)),
             ("i3peak", min(peak)),
             ("g3", both("xmp5", "xmp6", "gds", stage3) + both("xmn5", "xmn6", "gds", stage3)
              + both("xmn7", "xmn8", "gds", stage3)),
             ("cs3", nodes[2]["shunt"] - load - ccx)]

    cmfb = "the CMFB"
    common = [("gdda", op.get("cmfb.gdda", cmfb)),
              ("gcmc", op.get("cmfb.gcmc", cmfb)),
              ("gmcm", both("xmn7", "xmn8", "gm", cmfb)),
              ("ccx", ccx),
              ("ccmc", op.get("xmn7.cgg", cmfb) + op.get("xmn8.cgg", cmfb))]

    noise = [("in1white", both("xmp1", "xmp2", "sid", "noise") + both("xmn1l", "xmn2l", "sid", "noise")),
             ("in1flicker", both("xmp1", "xmp2", "sfl", "noise") + both("xmn1l", "xmn2l", "sfl", "noise"))]

    groups = [("gain network, rsil units and switches at the operating point", network),
              ("summing nodes, the input pair's gates", gate),
              ("stage 1, node x1, node capacitances from design/slew_bound.py", node1),
              ("stage 2, node x2", node2),
              ("stage 3, the outputs, the bench's load left out", node3),
              ("common-mode feedback", common),
              ("stage-1 drain noise, each side", noise)]
    for _, parameters in groups:
        for name, value in parameters:
            if name in ("v1q", "v2q", "vgq", "vtail1q", "vtail2q", "in1flicker", "cf12", "cf23", "ccmc", "ctap", "cin",
                        "ctail1", "ctail2", "gpair1", "gload1", "gpair2", "gload2", "g3", "cload1", "cload2", "cs3"):
                if not (value >= 0 and math.isfinite(value)):
                    raise OperatingPointError(f"the card's {name} comes out as {value:g}")
            else:
                positive(value, name)
    return groups


def write_card(groups, path, name, source):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"* Hayslew model card, written by design/model_card.py from {source}\n")
        handle.write(f".model {name} hayslew_model\n")
        for group, parameters in groups:
            handle.write(f"* {group}\n")
            for parameter, value in parameters:
                handle.write(f"+ {parameter}={value:.6g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the Verilog-A model's card (model/hayslew.va) from an ngspice operating point.",
        epilog=FORMAT, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("op", help="operating point, design/slew_bound.py's format with the lines below")
    parser.add_argument("--card", metavar="CARD", help="write the card here")
    parser.add_argument("--name", default="hayslew_card", help="model name on the card (hayslew_card)")
    parser.add_argument("--write-probes", metavar="PROBES", help="write the ngspice probes of the card's further lines and stop")
    parser.add_argument("--netlist", action="append", default=[], help="netlist for --write-probes, repeatable")
    parser.add_argument("--top", default="hayslew", help="top subcircuit for --write-probes (hayslew)")
    parser.add_argument("--instance", default="xdut", help="its instance in the deck (xdut)")
    args = parser.parse_args(argv)

    if args.write_probes:
        try:
            report(f"reading {', '.join(args.netlist)}")
            write_probes(args.netlist, args.write_probes, args.op, args.top.lower(), args.instance.lower())
        except NetlistError as error:
            print(f"model_card: error: {error}", file=sys.stderr)
            return 2
        return 0

    if not args.card:
        parser.error("give --card or --write-probes")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", args.name):
        parser.error(f"{args.name} is not a model name")
    try:
        report(f"reading {args.op}")
        op = Quantities(read_operating_point(args.op), args.op)
        groups = card(op)
    except OperatingPointError as error:
        print(f"model_card: error: {error}", file=sys.stderr)
        return 2
    write_card(groups, args.card, args.name, args.op)
    for _, parameters in groups:
        for parameter, value in parameters:
            print(f"card_{parameter} = {value:.6g}")
    report(f"card written to {args.card}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
