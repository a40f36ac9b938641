#!/usr/bin/env python3
# Hayslew model card

import argparse
import math
import re
import sys
from collections import deque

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
                   tap switch of code 00, the one that is on, every
                   finger summed
  network.shuntswitch.gds
                   shunt switch of code 00, every finger summed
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
cmfb.gdda and cmfb.gcmc from spare CMFBs. The gain network's strings,
taps, shunts and switches are found by their connections, so a network
extracted from its layout (flat, fingers split, devices renumbered) serves
as well as the schematic.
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


def unit_edges(leaves):
    """{net: [(net at the other end, unit path)]} of the rsil units, units shorted on themselves left out."""
    edges = {}
    for path, model, nets in leaves:
        ends = base(nets[0]), base(nets[1])
        if model == "rsil" and ends[0] != ends[1]:
            edges.setdefault(ends[0], []).append((ends[1], path))
            edges.setdefault(ends[1], []).append((ends[0], path))
    return edges


def shortest_chain(edges, start, ends, barred=(), stops=()):
    """(nets, units) of the shortest rsil chain from start to a net of ends, or None.

    The chain takes no unit in barred and passes through no net of stops."""
    previous = {start: None}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        if net in ends:
            nets, units = [net], []
            while previous[net]:
                net, unit = previous[net]
                nets.append(net)
                units.append(unit)
            return nets[::-1], units[::-1]
        if net in stops and net != start:
            continue
        for other, unit in edges.get(net, ()):
            if other not in previous and unit not in barred:
                previous[other] = (net, unit)
                queue.append(other)
    return None


def nmos_by_channel(leaves, gate, end):
    """{net: [Finger]} of the NMOS fingers gated by gate whose channel joins end to net."""
    found = {}
    for path, model, nets in leaves:
        if MOS_MODELS.get(model) != "n" or base(nets[1]) != gate:
            continue
        channel = {base(nets[0]), base(nets[2])}
        if end in channel and len(channel) == 2:
            found.setdefault((channel - {end}).pop(), []).append(Finger(path, model, nets))
    return found


def find_network(leaves, ports, path):
    """Units of the strings and shunts, the 0 dB tap and the fingers of its switches, found by connection.

    leaves are the network's own, ports maps each port of gain_network to its flattened net."""
    edges = unit_edges(leaves)
    stops = set(ports.values())
    found = {}

    # take each string as the shortest rsil chain from its input to the opposite output
    strings = {}
    for side, start, end in (("p", "inp", "outn"), ("n", "inn", "outp")):
        chain = shortest_chain(edges, ports[start], {ports[end]}, stops=stops)
        if not chain:
            raise OperatingPointError(f"{path}: no chain of rsil units from {start} to {end}")
        if len(chain[1]) != TAPS:
            raise OperatingPointError(f"{path}: the string from {start} to {end} has {len(chain[1])} rsil units, "
                                      f"not {TAPS}")
        strings[side] = chain
        found[f"string{side}"] = chain[1]
    string_units = set(strings["p"][1] + strings["n"][1])

    # Find the taps of codes 00 and 01 by their switches to vgp. The shunt on
    # each tap ends at the drain of an NMOS to vss on the same select, and its
    # chain may not run through string units, or it would find the string.
    for code, select in (("0", "sel0"), ("6", "sel6")):
        taps = {net: fingers for net, fingers in nmos_by_channel(leaves, ports[select], ports["vgp"]).items()
                if net in strings["p"][0][1:-1]}
        if len(taps) != 1:
            raise OperatingPointError(f"{path}: switches gated by {select} join vgp to {len(taps)} nodes of the inp "
                                      "string, not one")
        tap, fingers = taps.popitem()
        switches = nmos_by_channel(leaves, ports[select], ports["vss"])
        chain = shortest_chain(edges, tap, set(switches), barred=string_units, stops=stops)
        if not chain:
            raise OperatingPointError(f"{path}: no chain of rsil units from {tap} to an NMOS gated by {select} to vss")
        found[f"shunt{code}"] = chain[1]
        if code == "0":
            found.update(tap=tap, switch=fingers, shuntswitch=switches[chain[0][-1]])
        report(f"{path}: {select} joins {tap} to vgp through {len(fingers)} fingers, and its shunt is "
               f"{len(chain[1])} units to {chain[0][-1]} and {len(switches[chain[0][-1]])} fingers to vss")
    report(f"{path}: strings of {TAPS} units from inp to outn and from inn to outp")
    return found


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
    local = dict(zip(subcircuits["gain_network"][0], placed[0][1]))

    def top_net(name):
        net = local[name]
        return net if net in subcircuits[top][0] or net in ("0", "gnd") else f"{instance}.{net}"

    network = {name: top_net(name) for name in local}
    found = find_network([leaf for leaf in leaves if leaf[0].startswith(f"{network_path}.")], network, network_path)
    for side in "pn":
        echoes.append((f"network.string{side}.r", " + ".join(map(resistor_vector, found[f"string{side}"]))))
    for code in "06":
        echoes.append((f"network.shunt{code}.r", " + ".join(map(resistor_vector, found[f"shunt{code}"]))))
    for name in ("switch", "shuntswitch"):
        echoes.append((f"network.{name}.gds", " + ".join(finger.vector("gds") for finger in found[name])))

    # take every part on the summing node vgp and on the 0 dB tap of the inp string
    echoes += [(f"{name}.v", f"v({network[name]})") for name in ("vgp", "vgn")]
    for path, model, nets in leaves:
        for node, label in ((network["vgp"], "vgp"), (found["tap"], "tap")):
            if model in MOS_MODELS:
                for terminal in (0, 2):
                    if base(nets[terminal]) == node and base(nets[2 - terminal]) != node:
                        echoes += [(f"{label}.c.{path}.{'ds'[terminal // 2]}.{name}", expression)
                                   for name, expression in channel_side(path, model, nets, terminal)]
            elif model in CAPACITORS + ("c",) and node in map(base, nets[:2]) and base(nets[0]) != base(nets[1]):
                echoes.append((f"{label}.c.{path}", Finger(path, model, nets).vector("c")))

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
