#!/usr/bin/env python3
# Hayslew slew-rate bound

import argparse
import math
import re
import sys
from pathlib import Path

FORMAT = """\
Operating point format

One quantity a line, as "name = number" in SI units (A, F, ohm). Blank
lines and lines that begin with * or # are skipped. The last line must be
"end", so that a file cut short is caught. Names are in lower case, and
quantities not listed here are ignored.

  Currents, sign ignored, of the tail, the loads and the drivers (the
  OTA's own device names):
    xmpt.ids xmn1l.ids xmn2l.ids xmp3l.ids xmp4l.ids
    xmn3.ids xmn4.ids xmp5.ids xmp6.ids
  MOS capacitances, for each of xmp1 xmp2 xmn1l xmn2l xmn3 xmn4 xmp3l
  xmp4l xmp5 xmp6 xmn5 xmn6:
    DEV.cgg    intrinsic gate capacitance
    DEV.cgd    intrinsic gate-drain capacitance
    DEV.cdd    intrinsic drain capacitance
    DEV.cgdol  gate-drain overlap and fringe capacitance
    DEV.cgsol  gate-source overlap and fringe capacitance
    DEV.cjd    drain junction capacitance
  Miller capacitors:
    xcm1p.c xcm1n.c xcm2p.c xcm2n.c
  Outputs, for outp and outn:
    OUT.c      the load
    OUT.rnet   resistance from the output to its input source through
               the gain network
  Any of x1p x1n x2p x2n outp outn, as often as needed:
    NODE.c.PART  further capacitance to ground at the node (other devices,
               wiring), summed

The rates are differential, d(outp - outn)/dt, as in the transient figure.
Each node's rate is 2 Imin / Ceq, with the least current of both halves and
both edges and the larger capacitance of the two halves. A class-A driver is
taken to reach --drive times its quiescent current while it slews, and the
stage-3 current that the network takes is found from the driver, so the
sinks' currents are not needed. Resistors on the nodes (the load midpoints,
the network) add no capacitance here.

With --write-probes, the script reads the netlists instead, checks the
named devices' connections, and writes an ngspice .control block that
appends this format to OP after an operating point. Every other device or
capacitor on the six nodes becomes a NODE.c.PART line. The bench's own
lines (OUT.c, OUT.rnet) must already be in OP.
"""

MOS_QUANTITIES = ("ids", "cgg", "cgd", "cdd", "cgdol", "cgsol", "cjd")

# each half of the OTA, named after its stage-1 node
HALVES = (
    {"x1": "x1p", "x2": "x2p", "out": "outn", "pair": "xmp1", "load1": "xmn1l",
     "drive2": "xmn3", "load2": "xmp3l", "drive3": "xmp5", "sink3": "xmn5",
     "cm1_x1": "xcm1p", "cm2": "xcm2p", "cm1_out": "xcm1n"},
    {"x1": "x1n", "x2": "x2n", "out": "outp", "pair": "xmp2", "load1": "xmn2l",
     "drive2": "xmn4", "load2": "xmp4l", "drive3": "xmp6", "sink3": "xmn6",
     "cm1_x1": "xcm1n", "cm2": "xcm2n", "cm1_out": "xcm1p"},
)

# the OTA's named devices as (drain, gate) or capacitor terminals, OTA nets
DEVICES = {
    "xmpt": ("tail", None), "xmp1": ("x1p", "vgp"), "xmp2": ("x1n", "vgn"),
    "xmn1l": ("x1p", None), "xmn2l": ("x1n", None),
    "xmn3": ("x2p", "x1p"), "xmn4": ("x2n", "x1n"),
    "xmp3l": ("x2p", None), "xmp4l": ("x2n", None),
    "xmp5": ("o3n", "x2p"), "xmp6": ("o3p", "x2n"),
    "xmn5": ("o3n", None), "xmn6": ("o3p", None),
}
MILLER = {"xcm1p": {"outp", "x1p"}, "xcm1n": {"outn", "x1n"},
          "xcm2p": {"outn", "x2p"}, "xcm2n": {"outp", "x2n"}}
NODES = ("x1p", "x1n", "x2p", "x2n", "outp", "outn")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITORS = ("cap_cmim", "cparasitic")

LINE = re.compile(r"^([a-z][a-z0-9_]*(?:\.[a-z0-9_]+)*)\s*=\s*(\S+)$")


class OperatingPointError(Exception):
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


def half_nodes(op, half, drive, swing_gain):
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

    # stage 1: the whole tail into one side, the load holding its current
    tail = op.current("xmpt", purpose1)
    i_load1 = op.current(h["load1"], purpose1)
    node1["edges"] = (tail - i_load1, i_load1)

    # stage 2: the load alone up, the driver at its peak less the load down
    i_drive2 = op.current(h["drive2"], purpose2)
    i_load2 = op.current(h["load2"], purpose2)
    node2["edges"] = (i_load2, drive * i_drive2 - i_load2)

    # Stage 3 takes its current from the driver alone. The sinks and the
    # network carry exactly the driver's quiescent current, and the network's
    # share swings against the output by the end of each edge.
    i_drive3 = op.current(h["drive3"], purpose3)
    i_swing = swing_gain / op.get(f"{h['out']}.rnet", purpose3)
    node3["edges"] = ((drive - 1) * i_drive3 - i_swing, i_drive3 - i_swing)
    node3["swing"] = i_swing

    nodes = [node1, node2, node3]
    for node in nodes:
        node["ceq"] = node["shunt"] + node["feedback_in"] + node["feedback_out"] + node["nested"]
        node["imin"] = min(node["edges"])
    return nodes


def bound(op, drive, step, gain_db):
    # each output ends a quarter of the step from its common mode, and the
    # input a quarter of the step over the gain the other way
    swing_gain = step / 4 * (1 + 10 ** (-gain_db / 20))

    halves = [half_nodes(op, half, drive, swing_gain) for half in HALVES]
    nodes = []
    for index in range(3):
        pair = [halves[0][index], halves[1][index]]
        widest = max(pair, key=lambda node: node["ceq"])
        imin = min(node["imin"] for node in pair)
        rate = 2 * imin / widest["ceq"] if imin > 0 else 0.0
        nodes.append({**widest, "imin": imin, "rate": rate, "halves": pair})
    return halves, nodes


def stage_currents(op, halves, nodes, target, drive):
    """Stage currents that give each node the target rate, capacitances held."""
    need = [target * node["ceq"] / 2 for node in nodes]

    tail = op.current("xmpt", "stage 1")
    tail_need = tail * need[0] / nodes[0]["imin"] if nodes[0]["imin"] > 0 else math.inf

    # stage 2 runs its driver and load at one current
    stage2 = min(op.current(half["load2"], "stage 2") for half in HALVES)
    stage2_need = need[1] / min(1.0, drive - 1) if drive > 1 else math.inf

    # stage 3 grows with its sinks, the network's current staying the same
    stage3 = max(op.current(half["drive3"], "stage 3") for half in HALVES)
    stage3_need = 0.0
    for own in halves:
        swing = own[2]["swing"]
        rising = (need[2] + swing) / (drive - 1) if drive > 1 else math.inf
        stage3_need = max(stage3_need, need[2] + swing, rising)
    return [("tail_ua", "stage 1 tail", tail, tail_need),
            ("stage2_ua", "stage 2, each side", stage2, stage2_need),
            ("stage3_ua", "stage 3, each side", stage3, stage3_need)]


def spice_lines(path, seen):
    """Logical lines of a SPICE file and the files it includes."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise OperatingPointError(f"{path}: cannot read ({error.strerror})")

    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            included = Path(words[1].strip("\"'"))
            if not included.is_absolute():
                included = path.parent / included
            if included.exists():
                yield from spice_lines(included, seen)
            continue
        yield line


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, model)])}, the first definition of each kept."""
    subcircuits = {}
    current = None
    seen = set()
    for path in paths:
        for line in spice_lines(path, seen):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = None if words[1] in subcircuits else words[1]
                if current:
                    subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                subcircuits[current][1].append((words[0], positional[:-1], positional[-1]))
    return subcircuits


def flatten(subcircuits, name, path, nets):
    """Leaf devices under a subcircuit instance as (path, model, nets)."""
    ports, instances = subcircuits[name]
    local = dict(zip(ports, nets))
    for instance, terminals, model in instances:
        joined = [local.get(net, net if net in ("0", "gnd") else f"{path}.{net}") for net in terminals]
        if model in subcircuits:
            yield from flatten(subcircuits, model, f"{path}.{instance}", joined)
        else:
            yield f"{path}.{instance}", model, joined


def write_probes(netlists, probes, op_path, top, instance):
    subcircuits = read_subcircuits(netlists)
    if top not in subcircuits:
        raise OperatingPointError(f"no subcircuit {top} in {', '.join(map(str, netlists))}")
    ports = subcircuits[top][0]
    leaves = list(flatten(subcircuits, top, instance, ports))
    report(f"{len(leaves)} devices under {top}")

    # OTA nets as the flattened netlist names them
    placed = [(f"{instance}.{name}", nets) for name, nets, model in subcircuits[top][1] if model == "ota"]
    if len(placed) != 1 or "ota" not in subcircuits:
        raise OperatingPointError(f"{top} must hold exactly one ota")
    ota_path, ota_nets = placed[0]
    ota_nets = [net if net in ports or net in ("0", "gnd") else f"{instance}.{net}" for net in ota_nets]
    ota_ports = dict(zip(subcircuits["ota"][0], ota_nets))

    def net(name):
        return ota_ports.get(name, f"{ota_path}.{name}")

    node_of = {net(name): name for name in NODES}
    if net("o3p") != net("outp") or net("o3n") != net("outn"):
        raise OperatingPointError(f"{top} does not tie the stage-3 drains o3p and o3n to outp and outn")

    # check the named devices and find every other part on the six nodes
    devices = {path: (model, nets) for path, model, nets in leaves}
    lines = []
    for name, (drain, gate) in DEVICES.items():
        model, nets = devices.get(f"{ota_path}.{name}", (None, None))
        if model not in MOS_MODELS:
            raise OperatingPointError(f"the ota has no MOS {name}")
        if nets[0] != net(drain) or (gate and nets[1] != net(gate)):
            raise OperatingPointError(f"ota device {name} must have its drain on {drain}"
                                      + (f" and its gate on {gate}" if gate else ""))
        quantities = MOS_QUANTITIES[:1] if name == "xmpt" else MOS_QUANTITIES
        lines += [(f"{name}.{quantity}", f"@n.{ota_path}.{name}.n{model}[{quantity}]") for quantity in quantities]
    for name, ends in MILLER.items():
        model, nets = devices.get(f"{ota_path}.{name}", (None, None))
        if model != "cap_cmim" or {*nets} != {net(end) for end in ends}:
            raise OperatingPointError(f"ota capacitor {name} must be a cap_cmim between {' and '.join(sorted(ends))}")
        lines.append((f"{name}.c", f"@c.{ota_path}.{name}.c1[capacitance]"))

    named = {f"{ota_path}.{name}" for name in (*DEVICES, *MILLER)}
    skipped = 0
    for path, model, nets in leaves:
        touched = [(terminal, node_of[net]) for terminal, net in enumerate(nets) if net in node_of]
        if path in named or not touched:
            continue
        if not re.fullmatch(r"[a-z0-9_.]+", path):
            raise OperatingPointError(f"device {path} has a name that ngspice vectors cannot carry")
        if model in MOS_MODELS:
            terminal_quantities = {0: ("d", ("cdd", "cjd", "cgdol")), 1: ("g", ("cgg", "cgdol", "cgsol")),
                                   2: ("s", ("css", "cjs", "cgsol"))}
            for terminal, node in touched:
                if terminal in terminal_quantities:
                    label, quantities = terminal_quantities[terminal]
                    lines += [(f"{node}.c.{path}.{label}.{quantity}", f"@n.{path}.n{model}[{quantity}]")
                              for quantity in quantities]
        elif model in CAPACITORS:
            for terminal, node in touched:
                if nets[1 - terminal] != nets[terminal]:
                    lines.append((f"{node}.c.{path}", f"@c.{path}.c1[capacitance]"))
        else:
            skipped += 1
    report(f"{len(lines)} quantities to write, {skipped} resistors or other parts on the nodes left out")

    with open(probes, "w", encoding="utf-8") as handle:
        handle.write("* slew_bound probes, written by design/slew_bound.py\n.control\n")
        handle.write(f'echo "* devices of {ota_path}" >> {op_path}\n')
        for name, vector in lines:
            handle.write(f'echo "{name} = $&{vector}" >> {op_path}\n')
        handle.write(f'echo "end" >> {op_path}\n.endc\n')
    report(f"probes written to {probes}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Lower-bound slew rate of the Hayslew OTA from an ngspice operating point "
                    "(Design for Slew-Rate in Multi-Stage CMOS OTAs, Sections II and III).",
        epilog=FORMAT, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("op", help="operating point written by the deck")
    parser.add_argument("--target", type=float, help="target differential slew rate in V/s, such as 25e6")
    parser.add_argument("--step", type=float, default=0.8, help="differential output step in V (0.8)")
    parser.add_argument("--gain-db", type=float, default=0.0, help="closed-loop gain of the step in dB (0)")
    parser.add_argument("--drive", type=float, default=2.0,
                        help="peak over quiescent current of a class-A driver in slewing (2)")
    parser.add_argument("--write-probes", metavar="PROBES", help="write the ngspice probes for OP and stop")
    parser.add_argument("--netlist", action="append", default=[], help="netlist for --write-probes, repeatable")
    parser.add_argument("--top", default="hayslew", help="top subcircuit for --write-probes (hayslew)")
    parser.add_argument("--instance", default="xdut", help="its instance in the deck (xdut)")
    args = parser.parse_args(argv)

    if args.write_probes:
        try:
            report(f"reading {', '.join(args.netlist)}")
            write_probes(args.netlist, args.write_probes, args.op, args.top.lower(), args.instance.lower())
        except OperatingPointError as error:
            print(f"slew_bound: error: {error}", file=sys.stderr)
            return 2
        return 0

    try:
        report(f"reading {args.op}")
        values = read_operating_point(args.op)
        report(f"{len(values)} quantities read")
        op = Quantities(values, args.op)

        report(f"finding node currents and capacitances, {args.step:g} V step at {args.gain_db:g} dB")
        halves, nodes = bound(op, args.drive, args.step, args.gain_db)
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
        for key, label, now, need in stage_currents(op, halves, nodes, args.target, args.drive):
            report(f"{label}: {now * 1e6:.1f} uA now, {need * 1e6:.1f} uA needed")
            print(f"{key} = {need * 1e6:.6g}")
    report("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
