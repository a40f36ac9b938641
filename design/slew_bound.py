#!/usr/bin/env python3
# Hayslew slew-rate bound

import argparse
import math
import re
import sys

from ota_devices import (CAPACITORS, MILLER, MOS_MODELS, Finger, Lines, NetlistError, base, channel_side, flatten,
                         ota_fingers, read_subcircuits, top_ota)

FORMAT = """\
Operating point format

One quantity a line, as "name = number" in SI units (A, F, ohm). Blank
lines and lines that begin with * or # are skipped. The last line must be
"end", so that a file cut short is caught. Names are in lower case, and
quantities not listed here are ignored. Each device quantity is that of a
role, named after the OTA's schematic device and summed over every device
that has the role's connections.

  Currents, sign ignored, of the tails, the loads and the drivers:
    xmpt.ids xmnt2.ids xmn1l.ids xmn2l.ids xmp3l.ids xmp4l.ids
    xmn3.ids xmn4.ids xmp5.ids xmp6.ids
  Currents of spare OTAs:
    split.xmp1.ids split.xmp2.ids  the input pair, with the gate voltages
               of a spare gain network whose input has taken the step and
               whose outputs are held at mid-edge, the stage-1 outputs
               held at their quiescent common mode
    peak.xmp5.ids peak.xmp6.ids    each stage-3 driver with stage 2 fully
               steered to turn it on, its drain at mid-edge
  MOS capacitances, for each of xmp1 xmp2 xmn1l xmn2l xmn3 xmn4 xmp3l
  xmp4l xmp5 xmp6 xmn5 xmn6, on the side of the drain net:
    DEV.cgg    intrinsic gate capacitance
    DEV.cgd    intrinsic gate-drain capacitance
    DEV.cdd    intrinsic drain capacitance
    DEV.cgdol  gate-drain overlap and fringe capacitance
    DEV.cgsol  gate-source overlap and fringe capacitance
    DEV.cjd    drain junction capacitance
  Miller capacitors:
    xcm1p.c xcm1n.c xcm2p.c xcm2n.c
  Small-signal quantities and noise, for the Verilog-A model's card
  (design/model_card.py), for each of the devices above and xmn7 xmn8:
    DEV.gm DEV.gds  transconductance and output conductance
    DEV.sid        white drain noise current, A^2/Hz
    DEV.sfl        flicker drain noise current at 1 Hz, A^2/Hz
    xmn7.cgg xmn8.cgg  gate capacitance of the controlled sinks
  Node voltages at the operating point:
    x1p.v x1n.v x2p.v x2n.v
  Outputs, for outp and outn:
    OUT.c      the load
    OUT.rnet   resistance from the output to its input source through
               the gain network
  Any of x1p x1n x2p x2n outp outn, as often as needed:
    NODE.c.PART  further capacitance to ground at the node (other devices,
               wiring), summed

The rates are differential, d(outp - outn)/dt, as in the transient figure.
Each node's rate is 2 Imin / Ceq, with the least current of both halves and
both edges and the larger capacitance of the two halves. Node 1 has the
pair's split at mid-edge less the load, node 2 its tail less the load, and
node 3 the driver's peak less its quiescent current, or the quiescent
current when the driver is off. The network takes the change of its
current at mid-edge from node 3, where the output is at its common mode
and the input has taken the whole step. Resistors on the nodes (the load
midpoints, the network) add no capacitance here.

With --write-probes, the script reads the netlists instead, finds each
role by its connections, and writes an ngspice .control block that
appends this format to OP after an operating point. Every other device or
capacitor on the six nodes becomes a NODE.c.PART line. The bench's own
lines (OUT.c, OUT.rnet) must already be in OP.
"""

MOS_QUANTITIES = ("ids", "cgg", "cgd", "cdd", "cgdol", "cgsol", "cjd")
SMALL_SIGNAL = ("gm", "gds", "sid", "sfl")

# each half of the OTA, named after its stage-1 node
HALVES = (
    {"x1": "x1p", "x2": "x2p", "out": "outn", "pair": "xmp1", "load1": "xmn1l",
     "drive2": "xmn3", "load2": "xmp3l", "drive3": "xmp5", "sink3": "xmn5",
     "cm1_x1": "xcm1p", "cm2": "xcm2p", "cm1_out": "xcm1n"},
    {"x1": "x1n", "x2": "x2n", "out": "outp", "pair": "xmp2", "load1": "xmn2l",
     "drive2": "xmn4", "load2": "xmp4l", "drive3": "xmp6", "sink3": "xmn6",
     "cm1_x1": "xcm1n", "cm2": "xcm2n", "cm1_out": "xcm1p"},
)

# roles read from the circuit, and the spare OTAs of the operating-point deck
DEVICES = ("xmpt", "xmnt2", "xmp1", "xmp2", "xmn1l", "xmn2l", "xmn3", "xmn4",
           "xmp3l", "xmp4l", "xmp5", "xmp6", "xmn5", "xmn6")
SPARES = (("split.xmp1.ids", "xsplit", "xmp1"), ("split.xmp2.ids", "xsplit", "xmp2"),
          ("peak.xmp5.ids", "xpeakp", "xmp5"), ("peak.xmp6.ids", "xpeakn", "xmp6"))
NODES = ("x1p", "x1n", "x2p", "x2n", "outp", "outn")

LINE = re.compile(r"^([a-z][a-z0-9_]*(?:\.[a-z0-9_]+)*)\s*=\s*(\S+)$")


class OperatingPointError(NetlistError):
    pass


def report(message):
    print(f"slew_bound: {message}", flush=True)


def read_operating_point(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OperatingPointError(f"{path}: cannot read ({error.strerror})")

    values = {}
    origin = {}
    last = None
    ended = False
    for number, raw in enumerate(lines, start=1):
        text = raw.strip()
        if not text or text[0] in "*#":
            continue
        if ended:
            raise OperatingPointError(f"{path} line {number} '{text}': text after the end line")
        if text.lower() == "end":
            ended = True
            continue

        last = (number, text)
        match = LINE.match(text.lower())
        value = None
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise OperatingPointError(f"{path} line {number} '{text}': not a 'name = number' line")
        name = match.group(1)
        if name in values:
            raise OperatingPointError(
                f"{path} line {number} '{text}': {name} is given again (first on line {origin[name]})")
        values[name] = value
        origin[name] = number

    if not ended:
        if last is None:
            raise OperatingPointError(f"{path}: no quantities and no end line")
        number, text = last
        raise OperatingPointError(
            f"{path} line {number} '{text}': the file stops here without its end line (truncated)")
    return values


class Quantities:
    def __init__(self, values, path):
        self.values = values
        self.path = path
        self.used = set()

    def get(self, name, purpose):
        if name not in self.values:
            raise OperatingPointError(f"{self.path}: missing quantity {name} (needed for {purpose})")
        self.used.add(name)
        return self.values[name]

    def current(self, device, purpose):
        return abs(self.get(f"{device}.ids", purpose))

    def mos(self, device, purpose):
        return {quantity: self.get(f"{device}.{quantity}", purpose) for quantity in MOS_QUANTITIES[1:]}

    def further(self, node):
        names = [name for name in self.values if name.startswith(f"{node}.c.")]
        self.used.update(names)
        return sum(self.values[name] for name in names)


def drain_shunt(device):
    return device["cdd"] + device["cjd"]


def gate_shunt(device):
    return device["cgg"] + device["cgsol"]


def gate_drain(device):
    return device["cgd"] + device["cgdol"]


def half_nodes(op, half, swing_gain):
    """Currents and capacitances of nodes 1 to 3 along one half."""
    h = half
    purpose1 = f"node 1 ({h['x1']})"
    purpose2 = f"node 2 ({h['x2']})"
    purpose3 = f"node 3 ({h['out']})"

    pair = op.mos(h["pair"], purpose1)
    load1 = op.mos(h["load1"], purpose1)
    drive2 = op.mos(h["drive2"], purpose1)
    load2 = op.mos(h["load2"], purpose2)
    drive3 = op.mos(h["drive3"], purpose2)
    sink3 = op.mos(h["sink3"], purpose3)
    cm1_x1 = op.get(f"{h['cm1_x1']}.c", purpose1)
    cm2 = op.get(f"{h['cm2']}.c", purpose2)
    cm1_out = op.get(f"{h['cm1_out']}.c", purpose3)

    # node 1: pair and load drains, stage-2 gate, Cm1 nested forward
    node1 = {
        "shunt": drain_shunt(pair) + drain_shunt(load1) + gate_drain(load1) + gate_shunt(drive2)
        + op.further(h["x1"]),
        "feedback_in": gate_drain(pair),
        "feedback_out": gate_drain(drive2),
        "nested": cm1_x1,
    }

    # node 2: stage-2 drains, stage-3 gate, Cm2 as stage 3's feedback
    node2 = {
        "shunt": drain_shunt(drive2) + drain_shunt(load2) + gate_drain(load2) + gate_shunt(drive3)
        + op.further(h["x2"]),
        "feedback_in": gate_drain(drive2),
        "feedback_out": gate_drain(drive3) + cm2,
        "nested": 0.0,
    }

    # node 3: stage-3 drains, load, Cm2, Cm1 nested backward
    node3 = {
        "shunt": drain_shunt(drive3) + drain_shunt(sink3) + gate_drain(sink3)
        + op.get(f"{h['out']}.c", purpose3) + op.further(h["out"]),
        "feedback_in": gate_drain(drive3) + cm2,
        "feedback_out": 0.0,
        "nested": cm1_out,
    }

    # Stage 1 slews with the pair's split at mid-edge, where the pair still
    # conducts on its off side, so the whole tail is never available.
    split = [op.current(f"split.{device}", purpose1) for device in ("xmp1", "xmp2")]
    i_load1 = op.current(h["load1"], purpose1)
    node1["edges"] = (max(split) - i_load1, i_load1 - min(split))

    # stage 2: the load alone up, the tail less the load down
    i_tail2 = op.current("xmnt2", purpose2)
    i_load2 = op.current(h["load2"], purpose2)
    node2["edges"] = (i_load2, i_tail2 - i_load2)

    # Stage 3 takes its current from the driver alone, up to its peak. The
    # sinks and the network hold the quiescent current, and the network's
    # share changes against the output by mid-edge.
    i_drive3 = op.current(h["drive3"], purpose3)
    i_peak3 = op.current(f"peak.{h['drive3']}", purpose3)
    i_swing = swing_gain / op.get(f"{h['out']}.rnet", purpose3)
    node3["edges"] = (i_peak3 - i_drive3 - i_swing, i_drive3 - i_swing)
    node3["swing"] = i_swing
    node3["peak_ratio"] = i_peak3 / i_drive3 if i_drive3 > 0 else 0.0

    nodes = [node1, node2, node3]
    for node in nodes:
        node["ceq"] = node["shunt"] + node["feedback_in"] + node["feedback_out"] + node["nested"]
        node["imin"] = min(node["edges"])
    return nodes


def bound(op, step, gain_db):
    # at mid-edge each output is at its common mode and the input a quarter
    # of the step over the gain from it
    swing_gain = step / 4 * 10 ** (-gain_db / 20)

    halves = [half_nodes(op, half, swing_gain) for half in HALVES]
    nodes = []
    for index in range(3):
        pair = [halves[0][index], halves[1][index]]
        widest = max(pair, key=lambda node: node["ceq"])
        imin = min(node["imin"] for node in pair)
        rate = 2 * imin / widest["ceq"] if imin > 0 else 0.0
        nodes.append({**widest, "imin": imin, "rate": rate, "halves": pair})
    return halves, nodes


def stage_currents(op, halves, nodes, target):
    """Stage currents that give each node the target rate, capacitances held."""
    need = [target * node["ceq"] / 2 for node in nodes]

    tail = op.current("xmpt", "stage 1")
    tail_need = tail * need[0] / nodes[0]["imin"] if nodes[0]["imin"] > 0 else math.inf

    # stage 2 runs its load at half its tail
    stage2 = min(op.current(half["load2"], "stage 2") for half in HALVES)
    stage2_need = need[1]

    # stage 3 grows with its sinks, its peak ratio and the network's current held
    stage3 = max(op.current(half["drive3"], "stage 3") for half in HALVES)
    stage3_need = 0.0
    for own in halves:
        swing = own[2]["swing"]
        headroom = min(1.0, own[2]["peak_ratio"] - 1)
        stage3_need = max(stage3_need, (need[2] + swing) / headroom if headroom > 0 else math.inf)
    return [("tail_ua", "stage 1 tail", tail, tail_need),
            ("stage2_ua", "stage 2, each side", stage2, stage2_need),
            ("stage3_ua", "stage 3, each side", stage3, stage3_need)]


def write_probes(netlists, probes, op_path, top, instance):
    subcircuits = read_subcircuits(netlists)
    ota_path, ota_nets = top_ota(subcircuits, top, instance)
    if ota_nets["o3p"] != ota_nets["outp"] or ota_nets["o3n"] != ota_nets["outn"]:
        raise OperatingPointError(f"{top} does not tie the stage-3 drains o3p and o3n to outp and outn")
    leaves = list(flatten(subcircuits, top, instance, subcircuits[top][0]))
    report(f"{len(leaves)} devices under {top}")

    # sum each role over its fingers
    lines = Lines()
    echoes = []
    roles = ota_fingers(subcircuits, ota_path)
    for name in DEVICES:
        quantities = MOS_QUANTITIES[:1] if name in ("xmpt", "xmnt2") else MOS_QUANTITIES
        for quantity in quantities:
            echoes.append((f"{name}.{quantity}", lines.total(roles[name], quantity)))
    for name in MILLER:
        echoes.append((f"{name}.c", lines.total(roles[name], "c")))

    # add the small-signal quantities and node voltages that the model's card takes
    for name in (*DEVICES, "xmn7", "xmn8"):
        for quantity in SMALL_SIGNAL:
            echoes.append((f"{name}.{quantity}", lines.total(roles[name], quantity, magnitude=True)))
    for name in ("xmn7", "xmn8"):
        echoes.append((f"{name}.cgg", lines.total(roles[name], "cgg")))
    for name in ("x1p", "x1n", "x2p", "x2n"):
        echoes.append((f"{name}.v", f"v({ota_nets.get(name, f'{ota_path}.{name}')})"))

    # take the spare OTAs' currents
    spares = {spare: ota_fingers(subcircuits, spare) for spare in dict.fromkeys(spare for _, spare, _ in SPARES)}
    for key, spare, role in SPARES:
        echoes.append((key, lines.total(spares[spare][role], "ids")))

    # find every other part on the six nodes
    def net(name):
        return ota_nets.get(name, f"{ota_path}.{name}")

    node_of = {net(name): name for name in NODES}
    named = {finger.path for name in (*DEVICES, *MILLER) for finger in roles[name]}
    skipped = 0
    for path, model, nets in leaves:
        touched = [(terminal, node_of[base(net)]) for terminal, net in enumerate(nets) if base(net) in node_of]
        if path in named or not touched:
            continue
        if not re.fullmatch(r"[a-z0-9_.]+", path):
            raise OperatingPointError(f"device {path} has a name that ngspice vectors cannot carry")
        if model in MOS_MODELS:
            for terminal, node in touched:
                if terminal == 1:
                    echoes += [(f"{node}.c.{path}.g.{quantity}", f"@n.{path}.n{model}[{quantity}]")
                               for quantity in ("cgg", "cgdol", "cgsol")]
                elif terminal in (0, 2):
                    for name, expression in channel_side(path, model, nets, terminal):
                        side = lines.fresh()
                        lines.lines.append(f"let {side} = {expression}")
                        echoes.append((f"{node}.c.{path}.{'ds'[terminal // 2]}.{name}", side))
        elif model in CAPACITORS or model == "c":
            finger = Finger(path, model, nets)
            for terminal, node in touched:
                if base(nets[1 - terminal]) != base(nets[terminal]):
                    echoes.append((f"{node}.c.{path}", finger.vector("c")))
        else:
            skipped += 1
    report(f"{len(echoes)} quantities to write, {skipped} resistors or other parts on the nodes left out")

    with open(probes, "w", encoding="utf-8") as handle:
        handle.write("* slew_bound probes, written by design/slew_bound.py\n.control\n")
        handle.write("\n".join(lines.lines) + "\n")
        handle.write(f'echo "* devices of {ota_path}" >> {op_path}\n')
        for name, vector in echoes:
            handle.write(f'echo "{name} = $&{vector}" >> {op_path}\n')
        handle.write(f'echo "end" >> {op_path}\n.endc\n')
    report(f"probes written to {probes}")


# role currents that the transient reads, as vectors i_ROLE
TRANSIENT = ("xmp1", "xmp2", "xmn3", "xmn4", "xmnt2", "xmp5", "xmp6")


def write_currents(netlists, path, top, instance):
    subcircuits = read_subcircuits(netlists)
    ota_path, _ = top_ota(subcircuits, top, instance)
    roles = ota_fingers(subcircuits, ota_path)
    fingers = [finger for name in TRANSIENT for finger in roles[name]]
    lines = Lines()
    for name in TRANSIENT:
        lines.lines.append(f"let i_{name} = {lines.total(roles[name], 'ids')}")
    with open(f"{path}.save", "w", encoding="utf-8") as handle:
        handle.write("".join(f"save {finger.vector('ids')}\n" for finger in fingers))
    with open(f"{path}.let", "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines.lines) + "\n")
    report(f"currents of {len(fingers)} devices in {len(TRANSIENT)} roles written to {path}.save and {path}.let")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Lower-bound slew rate of the Hayslew OTA from an ngspice operating point "
                    "(Design for Slew-Rate in Multi-Stage CMOS OTAs, Sections II and III).",
        epilog=FORMAT, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("op", help="operating point written by the deck")
    parser.add_argument("--target", type=float, help="target differential slew rate in V/s, such as 25e6")
    parser.add_argument("--step", type=float, default=0.8, help="differential output step in V (0.8)")
    parser.add_argument("--gain-db", type=float, default=0.0, help="closed-loop gain of the step in dB (0)")
    parser.add_argument("--write-probes", metavar="PROBES", help="write the ngspice probes for OP and stop")
    parser.add_argument("--write-currents", metavar="STEM",
                        help="write STEM.save and STEM.let, which give a transient the role currents i_ROLE, and stop")
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist for --write-probes or --write-currents, repeatable")
    parser.add_argument("--top", default="hayslew", help="top subcircuit for --write-probes (hayslew)")
    parser.add_argument("--instance", default="xdut", help="its instance in the deck (xdut)")
    args = parser.parse_args(argv)

    if args.write_probes or args.write_currents:
        try:
            report(f"reading {', '.join(args.netlist)}")
            if args.write_probes:
                write_probes(args.netlist, args.write_probes, args.op, args.top.lower(), args.instance.lower())
            else:
                write_currents(args.netlist, args.write_currents, args.top.lower(), args.instance.lower())
        except NetlistError as error:
            print(f"slew_bound: error: {error}", file=sys.stderr)
            return 2
        return 0

    try:
        report(f"reading {args.op}")
        values = read_operating_point(args.op)
        report(f"{len(values)} quantities read")
        op = Quantities(values, args.op)

        report(f"finding node currents and capacitances, {args.step:g} V step at {args.gain_db:g} dB")
        halves, nodes = bound(op, args.step, args.gain_db)
        unused = len(values) - len(op.used)
        if unused:
            report(f"{unused} quantities not used")
    except OperatingPointError as error:
        print(f"slew_bound: error: {error}", file=sys.stderr)
        return 2

    # print each node for both halves
    report("node  half  Imin uA   Cs pF   Cf,i pF  Cf,i+1 pF  nested pF  Ceq pF")
    for index, node in enumerate(nodes, start=1):
        for half, own in zip(HALVES, node["halves"]):
            name = half[("x1", "x2", "out")[index - 1]]
            report(f"{index:>4}  {name:<4}  {own['imin'] * 1e6:7.2f}  {own['shunt'] * 1e12:6.3f}"
                   f"  {own['feedback_in'] * 1e12:7.3f}  {own['feedback_out'] * 1e12:9.3f}"
                   f"  {own['nested'] * 1e12:9.3f}  {own['ceq'] * 1e12:6.3f}")
        if node["imin"] <= 0:
            report(f"node {index} has no current to slew with")

    # print what limits nodes 1 and 3
    split = sorted(op.current(f"split.{device}", "node 1") for device in ("xmp1", "xmp2"))
    report(f"node 1: the pair splits {split[1] * 1e6:.1f} to {split[0] * 1e6:.1f} uA at mid-edge")
    for half, own in zip(HALVES, halves):
        report(f"node 3 ({half['out']}): driver {op.current(half['drive3'], 'node 3') * 1e6:.1f} uA,"
               f" peak {own[2]['peak_ratio']:.2f} times, network {own[2]['swing'] * 1e6:.1f} uA at mid-edge")

    # print the rates and the bound
    slowest = min(range(3), key=lambda index: nodes[index]["rate"])
    for index, node in enumerate(nodes, start=1):
        print(f"sr_node{index}_vus = {node['rate'] / 1e6:.6g}")
    print(f"sr_bound_vus = {nodes[slowest]['rate'] / 1e6:.6g}")
    print(f"slowest_node = {slowest + 1}", flush=True)

    if args.target is not None:
        if args.target <= 0:
            print("slew_bound: error: the target must be a positive rate in V/s", file=sys.stderr)
            return 2
        report(f"stage currents for {args.target / 1e6:g} V/us, Miller capacitors held")
        for key, label, now, need in stage_currents(op, halves, nodes, args.target):
            report(f"{label}: {now * 1e6:.1f} uA now, {need * 1e6:.1f} uA needed")
            print(f"{key} = {need * 1e6:.6g}")
    report("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
