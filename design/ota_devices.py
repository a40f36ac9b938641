#!/usr/bin/env python3
# Hayslew OTA devices by connection

import argparse
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
CAPACITORS = ("cap_cmim", "cparasitic")
SUPPLIES = ("vdd", "vss")

# each role as (type, gate or None for any, the two channel nets, the drain among them), OTA nets
ROLES = {
    "xmpt": ("p", "vbp", ("tail", "vdd"), "tail"),
    "xmp1": ("p", "vgp", ("x1p", "tail"), "x1p"),
    "xmp2": ("p", "vgn", ("x1n", "tail"), "x1n"),
    "xmn1l": ("n", "m1", ("x1p", "vss"), "x1p"),
    "xmn2l": ("n", "m1", ("x1n", "vss"), "x1n"),
    "xmnt2": ("n", "vbn", ("tail2", "vss"), "tail2"),
    "xmn3": ("n", "x1p", ("x2p", "tail2"), "x2p"),
    "xmn4": ("n", "x1n", ("x2n", "tail2"), "x2n"),
    "xmp3l": ("p", "m2", ("x2p", "vdd"), "x2p"),
    "xmp4l": ("p", "m2", ("x2n", "vdd"), "x2n"),
    "xmp5": ("p", "x2p", ("o3n", "vdd"), "o3n"),
    "xmp6": ("p", "x2n", ("o3p", "vdd"), "o3p"),
    "xmn5": ("n", "vbn", ("o3n", "vss"), "o3n"),
    "xmn6": ("n", "vbn", ("o3p", "vss"), "o3p"),
    "xmn7": ("n", "cmc", ("o3n", "vss"), "o3n"),
    "xmn8": ("n", "cmc", ("o3p", "vss"), "o3p"),
    "xmx1p": ("n", "pd", ("x1p", "vss"), "x1p"),
    "xmx1n": ("n", "pd", ("x1n", "vss"), "x1n"),
    "xmx2p": ("p", "pdb", ("x2p", "vdd"), "x2p"),
    "xmx2n": ("p", "pdb", ("x2n", "vdd"), "x2n"),
}
MILLER = {"xcm1p": ("outp", "x1p"), "xcm1n": ("outn", "x1n"),
          "xcm2p": ("outn", "x2p"), "xcm2n": ("outp", "x2n")}

# PSP capacitances of each side of the channel, named after the effective drain
DRAIN_SIDE = ("cdd", "cjd", "cgdol")
SOURCE_SIDE = ("css", "cjs", "cgsol")


class NetlistError(Exception):
    pass


def report(message):
    print(f"ota_devices: {message}", flush=True)


def spice_lines(path, seen):
    """Logical lines of a SPICE file and the files it includes."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})")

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
            if not included.exists():
                raise NetlistError(f"{path}: the included file {included} does not exist")
            yield from spice_lines(included, seen)
            continue
        yield line


def element(words):
    """(name, nets, model) of an instance, MOS, capacitor or resistor line in lower case, or None."""
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    if name[0] == "x" and len(positional) >= 2:
        return name, positional[:-1], positional[-1]
    if name[0] == "m" and len(positional) >= 5:
        return name, positional[:4], positional[4]
    if name[0] in "cr" and len(positional) >= 2:
        return name, positional[:2], name[0]
    return None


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
            elif current and (found := element(words)):
                subcircuits[current][1].append(found)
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


def base(net):
    """A net's own name, without the piece that a resistance extraction adds (x1p__n3)."""
    return net.split("__")[0]


class Finger:
    def __init__(self, path, model, nets):
        self.path = path
        self.model = model
        self.nets = nets

    def vector(self, quantity):
        """ngspice vector of a MOS quantity on the role's drain side, or of a capacitor's value."""
        # PSP names its drain and source after the conducting direction, not
        # after the terminal order, so a finger drawn source first reports the
        # role's drain side as cdd, cjd and cgdol and needs no exchange.
        if self.model in MOS_MODELS:
            return f"@n.{self.path}.n{self.model}[{quantity}]"
        if self.model in CAPACITORS:
            return f"@c.{self.path}.c1[capacitance]"
        return f"@{self.model}.{self.path}[capacitance]"


def voltage(net):
    """ngspice expression of a flattened net's voltage, the top level's vss taken as ground as every deck ties it."""
    return "0" if net in ("0", "gnd", "vss") else f"v({net})"


def channel_side(path, model, nets, terminal):
    """[(name, expression)] of a MOS's capacitances on the side of channel terminal 0 or 2.

    PSP's drain is the channel end at the higher voltage for an NMOS and at
    the lower for a PMOS, so the side is chosen from the terminal voltages at
    the operating point."""
    node, other = voltage(nets[terminal]), voltage(nets[2 - terminal])
    test = f"({node} ge {other})" if MOS_MODELS[model] == "n" else f"({node} le {other})"
    vector = f"@n.{path}.n{model}"
    return [(name, f"{test}*{vector}[{drain}]+(1-{test})*{vector}[{source}]")
            for name, drain, source in zip(("diffusion", "junction", "overlap"), DRAIN_SIDE, SOURCE_SIDE)]


def ota_fingers(subcircuits, path, ota="ota"):
    """{role: [Finger]} of an OTA placed at path, every MOS checked against the roles."""
    if ota not in subcircuits:
        raise NetlistError(f"no subcircuit {ota} in the netlists")
    ports = subcircuits[ota][0]
    leaves = list(flatten(subcircuits, ota, "", ports))
    roles = {name: [] for name in (*ROLES, *MILLER)}
    strays = []
    dummies = 0
    for local, model, nets in leaves:
        own = [base(net.lstrip(".")) for net in nets]
        device = f"{path}{local}"
        if model in MOS_MODELS:
            kind = MOS_MODELS[model]
            drain, gate, source = own[:3]
            fits = [name for name, (want, wanted_gate, channel, _) in ROLES.items()
                    if want == kind and (wanted_gate is None or wanted_gate == gate)
                    and sorted((drain, source)) == sorted(channel)]
            if len(fits) > 1:
                raise NetlistError(f"device {device} fits the roles {', '.join(fits)}")
            if fits:
                role = fits[0]
                roles[role].append(Finger(device, model, nets))
            elif drain == source or gate == ("vss" if kind == "n" else "vdd") and {drain, source} <= set(SUPPLIES):
                dummies += 1
            else:
                strays.append(f"{device} ({'nmos' if kind == 'n' else 'pmos'}, drain {drain}, gate {gate}, source {source})")
        elif model == "cap_cmim":
            fits = [name for name, ends in MILLER.items() if sorted(own[:2]) == sorted(ends)]
            if not fits:
                strays.append(f"{device} (cap_cmim between {own[0]} and {own[1]})")
            else:
                roles[fits[0]].append(Finger(device, model, nets))
    if strays:
        raise NetlistError(f"{len(strays)} devices of {ota} fit no role, such as {strays[0]}")
    missing = [name for name, found in roles.items() if not found]
    if missing:
        wanted = []
        for name in missing:
            if name in ROLES:
                kind, gate, channel, _ = ROLES[name]
                wanted.append(f"{name} ({'nmos' if kind == 'n' else 'pmos'} between {' and '.join(channel)}"
                              + (f", gate on {gate})" if gate else ")"))
            else:
                wanted.append(f"{name} (cap_cmim between {' and '.join(MILLER[name])})")
        raise NetlistError(f"{ota} has no device for {'; '.join(wanted)}")
    report(f"{path}: {sum(map(len, roles.values()))} devices in {len(roles)} roles, {dummies} dummies")
    return roles


def top_ota(subcircuits, top, instance):
    """Path of the OTA under the top subcircuit's instance, and its nets as the flattened circuit names them."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the netlists")
    ports = subcircuits[top][0]
    placed = [(name, nets) for name, nets, model in subcircuits[top][1] if model == "ota"]
    if len(placed) != 1:
        raise NetlistError(f"{top} must hold exactly one ota")
    name, nets = placed[0]
    nets = [net if net in ports or net in ("0", "gnd") else f"{instance}.{net}" for net in nets]
    return f"{instance}.{name}", dict(zip(subcircuits["ota"][0], nets))


class Lines:
    """ngspice .control lines that sum or take the least of a quantity over fingers."""

    def __init__(self):
        self.lines = []
        self.count = 0

    def fresh(self):
        self.count += 1
        return f"ota_q{self.count}"

    def total(self, fingers, quantity, magnitude=False):
        name = self.fresh()
        self.lines.append(f"let {name} = 0")
        for finger in fingers:
            vector = finger.vector(quantity)
            self.lines.append(f"let {name} = {name} + {'abs(' + vector + ')' if quantity == 'ids' or magnitude else vector}")
        return name

    def least_margin(self, fingers):
        """Least |vds| - |vdss| over the fingers, in mV."""
        name = self.fresh()
        for index, finger in enumerate(fingers):
            margin = f"(abs({finger.vector('vds')})-abs({finger.vector('vdss')}))*1e3"
            if index == 0:
                self.lines.append(f"let {name} = {margin}")
            else:
                self.lines.append(f"let {name}_f = {margin}")
                self.lines.append(f"let {name} = {name}+({name}_f-{name})*({name}_f lt {name})")
        return name


# stage margins, each the least over its roles
MARGINS = {"tail_margin_mv": ("xmpt",), "pair_margin_mv": ("xmp1", "xmp2"),
           "tail2_margin_mv": ("xmnt2",), "pair2_margin_mv": ("xmn3", "xmn4")}


def write_margins(netlists, out, top, instance):
    subcircuits = read_subcircuits(netlists)
    ota_path, _ = top_ota(subcircuits, top, instance)
    roles = ota_fingers(subcircuits, ota_path)
    lines = Lines()
    for figure, names in MARGINS.items():
        least = lines.least_margin([finger for name in names for finger in roles[name]])
        lines.lines.append(f"let {figure} = {least}")
    with open(out, "w", encoding="utf-8") as handle:
        handle.write("* OTA headroom margins, written by design/ota_devices.py\n")
        handle.write("\n".join(lines.lines) + "\n")
    report(f"margins of {', '.join(MARGINS)} written to {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the Hayslew OTA's devices by their connections.")
    parser.add_argument("--netlist", action="append", required=True, help="netlist, repeatable; the first definition wins")
    parser.add_argument("--margins", metavar="LINES", required=True,
                        help="write ngspice lines that set the stage margins (VSD - VDsat, mV)")
    parser.add_argument("--top", default="hayslew", help="top subcircuit (hayslew)")
    parser.add_argument("--instance", default="xdut", help="its instance in the deck (xdut)")
    args = parser.parse_args(argv)
    try:
        report(f"reading {', '.join(args.netlist)}")
        write_margins(args.netlist, args.margins, args.top.lower(), args.instance.lower())
    except NetlistError as error:
        print(f"ota_devices: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
