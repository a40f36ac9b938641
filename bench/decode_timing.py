#!/usr/bin/env python3
"""Hayslew gain decoder timed with the channel's load on its outputs"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402

OUTPUTS = ("sel0", "sel6", "sel12", "pdo", "pdb")
FREQUENCY = 1e6
VOCM_WINDOW = 0.02

# decoder outputs and the pd pin in each state, high as 1
STATES = {
    "00": {"sel0": 1, "sel6": 0, "sel12": 0, "pdo": 0, "pdb": 1, "pd": 0},
    "01": {"sel0": 0, "sel6": 1, "sel12": 0, "pdo": 0, "pdb": 1, "pd": 0},
    "10": {"sel0": 0, "sel6": 0, "sel12": 1, "pdo": 0, "pdb": 1, "pd": 0},
    "pd": {"sel0": 0, "sel6": 0, "sel12": 1, "pdo": 1, "pdb": 0, "pd": 1},
}
RESULTS = "build/orfs/results/ihp-sg13g2/gain_decode/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def say(message):
    print(f"decode_timing: {message}", file=sys.stderr, flush=True)


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {what} {path} ({error.strerror})") from None


def subckt_ports(text, name, where):
    """Ports of a subcircuit, continuation lines joined."""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{where} has no subcircuit {name}")


def loads_top(top_text, decoder_ports):
    """The top level's own lines without the decoder, its outputs brought out as ports.

    Returns the subcircuit hayslew_loads, its ports, and the top-level net of each
    decoder output.
    """
    lines = re.sub(r"\n\+", " ", top_text).splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "hayslew"]]
    if len(starts) != 1:
        raise BenchError(f"the top level has {len(starts)} subcircuits hayslew, expected one")
    start = starts[0]
    ends = [n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends")]
    if not ends:
        raise BenchError("the top level's subcircuit hayslew has no .ends")
    body = [line for line in lines[start + 1:ends[0]] if line.strip() and not line.lstrip().startswith("*")]
    ports = lines[start].split()[2:]

    # find the one decoder instance and the nets on its outputs
    decoders = [n for n, line in enumerate(body) if line.split()[-1] == "gain_decode"]
    if len(decoders) != 1:
        raise BenchError(f"the top level has {len(decoders)} gain decoders, expected one")
    nets = body.pop(decoders[0]).split()[1:-1]
    if len(nets) != len(decoder_ports):
        raise BenchError(f"the decoder instance has {len(nets)} nets for {len(decoder_ports)} ports")
    connection = dict(zip(decoder_ports, nets))
    missing = [output for output in OUTPUTS if output not in connection]
    if missing:
        raise BenchError(f"the decoder has no port {', '.join(missing)}")
    outputs = {output: connection[output] for output in OUTPUTS}

    # each output must reach another block, or the source would drive nothing
    for output, net in outputs.items():
        if not any(net in line.split()[1:-1] for line in body):
            raise BenchError(f"the decoder's {output} (net {net}) reaches no other block")

    new_ports = ports + [net for net in outputs.values() if net not in ports]
    text = "\n".join([f".subckt hayslew_loads {' '.join(new_ports)}",
                      *body, ".ends hayslew_loads", ""])
    return text, new_ports, outputs


def write_deck(path, header, netlist, cells_line, top_path, ports, outputs, vdd, corner, vcm_in, vocm):
    """An AC deck that drives each decoder output alone in each state and prints its capacitance."""
    pins = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vocm": "vocm", "iref": "iref",
            "gain1": "0", "gain0": "0", "pd": "pd", "vdd": "vdd", "vss": "0"}
    pins.update({net: net for net in outputs.values()})
    unknown = [port for port in ports if port not in pins]
    if unknown:
        raise BenchError(f"the top level has ports the testbench does not drive: {', '.join(unknown)}")
    lines = [
        f"* Hayslew load on the gain decoder's outputs at {corner}",
        f".include {header}",
        f".include {netlist}",
        *([cells_line] if cells_line else []),
        f".include {top_path}",
        "",
        "* channel without its decoder, at the mixer and ADC conditions",
        f"XLOADS {' '.join(pins[port] for port in ports)} hayslew_loads",
        f"VSUPPLY vdd 0 {vdd}",
        "VPD pd_drive 0 0",
        "RPD pd_drive pd 1k",
        f"VINP srcp 0 {vcm_in}",
        f"VINN srcn 0 {vcm_in}",
        "RSP srcp inp 100",
        "RSN srcn inn 100",
        "CLP outp 0 2p",
        "CLN outn 0 2p",
        f"VOCM vocm_ref 0 {vocm}",
        "RVOCM vocm_ref vocm 2k",
        "IREF 0 iref 20u",
        f".nodeset v(outp)={vocm} v(outn)={vocm}",
        "",
        "* each decoder output held by a source",
        *(f"VOUT_{output} {net} 0 dc 0 ac 0" for output, net in outputs.items()),
        "",
        ".control",
    ]
    for state, levels in STATES.items():
        lines.append(f"* state {state}")
        for output in OUTPUTS:
            lines.append(f"alter vout_{output} dc = {levels[output] * vdd}")
        lines.append(f"alter vpd dc = {levels['pd'] * vdd}")
        lines.append("op")
        lines.append("let common = (v(outp) + v(outn)) / 2")
        lines.append(f'echo "common_{state} = $&common"')
        lines.append("destroy all")
        previous = None
        for output in OUTPUTS:
            if previous:
                lines.append(f"alter @vout_{previous}[acmag] = 0")
            lines.append(f"alter @vout_{output}[acmag] = 1")
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            lines.append(f"let load = -imag(i(vout_{output})) / (2 * pi * {FREQUENCY:g})")
            lines.append(f'echo "load_{output}_{state} = $&load"')
            lines.append("destroy all")
            previous = output
        lines.append(f"alter @vout_{previous}[acmag] = 0")
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def log_value(text, name, where):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one line '{name} = ...', found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise BenchError(f"{where}: {name} is not a number ({found[0]!r})")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{where}: {name} is not finite")
    return value


def read_loads(text, where, vocm):
    """Capacitance on each output in each state, farads, from the deck's log."""
    loads = {}
    for state, levels in STATES.items():
        for output in OUTPUTS:
            load = log_value(text, f"load_{output}_{state}", where)
            if load <= 0:
                raise BenchError(f"{where}: {output} in state {state} reads {load} F, not a capacitance")
            loads[output, state] = load

        # a working state's outputs must sit at vocm, or the point is a wrong one
        common = log_value(text, f"common_{state}", where)
        if not levels["pd"] and abs(common - vocm) > VOCM_WINDOW:
            raise BenchError(f"{where}: the outputs' common mode is {common:.4f} V in state {state}, "
                             f"not within {VOCM_WINDOW * 1e3:g} mV of {vocm} V (a wrong operating point)")
    return loads


def worst_loads(loads):
    """Largest capacitance of each output over the states, with the state."""
    worst = {}
    for output in OUTPUTS:
        state = max(STATES, key=lambda name: loads[output, name])
        worst[output] = (loads[output, state], state)
    return worst


def write_load_constraints(path, worst):
    lines = ["# Hayslew channel's load on each decoder output, pF"]
    lines += [f"set_load -pin_load {load * 1e12:.4f} [get_ports {{{output}}}]"
              for output, (load, _) in worst.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_violations(text, where):
    counts = {}
    for kind in ("capacitance", "slew"):
        found = re.findall(rf"^max {kind} violations (\d+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{where}: expected one count of max {kind} violations, found {len(found)}")
        counts[kind] = int(found[0])
    return counts


def run(command, log, what, environment=None):
    say(f"running {what}")
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    text = read(log, "the log of")
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode} (see {log})")
    return text


def ngspice_errors(text):
    return re.findall(r"(?mi)^\s*(?:error\b.*|.*error:.*|.*failed!.*|.*timestep too small.*|.*no such vector.*)$",
                      text)


def measure_loads(work, header, netlist, top, vdd, corner, vcm_in=0.3, vocm=0.5):
    """Capacitance on each decoder output in each state, from an AC run of the channel without it."""
    decoder_ports = subckt_ports(read(netlist, "the netlist"), "gain_decode", netlist)
    top_text, ports, outputs = loads_top(read(top, "the top level"), decoder_ports)
    top_path = work / "decode_loads_top.spice"
    top_path.write_text(top_text)

    cells_line = ""
    if "sg13g2_stdcell" not in read(header, "the header"):
        cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        cells_line = f".include {cells}"
    deck = work / "decode_loads.sp"
    write_deck(deck, header, netlist, cells_line, top_path, ports, outputs, vdd, corner, vcm_in, vocm)
    log = run(["ngspice", "-b", str(deck)], work / "decode_loads.log", "ngspice on the channel's load")
    errors = ngspice_errors(log)
    if errors:
        raise BenchError(f"ngspice in decode_loads.log: {' '.join(errors[:3])}")
    return read_loads(log, "decode_loads.log", vocm)


def time_decoder(work, results, worst):
    """Worst slacks and drive violations of the routed decoder with the given output loads."""
    results = Path(results)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"no {name} in {results}: run make flow first")
    constraints = work / "decode_loads.tcl"
    write_load_constraints(constraints, worst)
    environment = dict(os.environ, DECODE_RESULTS=str(results), DECODE_LOADS=str(constraints))
    log = work / "decode_timing.log"
    text = run(["openroad", "-no_init", "-exit", str(ROOT / "bench" / "decode_timing.tcl")],
               log, "OpenROAD's timing of the routed decoder", environment)
    if re.search(r"(?m)^\[ERROR|^Error", text):
        raise BenchError(f"OpenROAD reported an error (see {log})")
    return report.corner_slacks(text, log), read_violations(text, log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default=str(ROOT / "circuit" / "hayslew.spice"), help="the top level")
    parser.add_argument("--results", default=str(ROOT / RESULTS), help="the flow's results folder")
    arguments = parser.parse_args(argv)

    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        say(f"failed: {error.args[0]} is not set")
        return 1
    except ValueError:
        say(f"failed: SIGNOFF_VDD is not a number ({os.environ['SIGNOFF_VDD']!r})")
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    try:
        # capacitance on each output of the channel without its decoder
        say(f"corner {corner}, working in {work}")
        loads = measure_loads(work, header, netlist, arguments.top, vdd, corner)
        worst = worst_loads(loads)
        for (output, state), load in loads.items():
            print(f"load_{output}_pf_{state} = {load * 1e12:.4g}")
        for output, (load, state) in worst.items():
            print(f"load_{output}_pf = {load * 1e12:.4g}")
            say(f"{output}: {load * 1e12:.4g} pF, the most in state {state}")
        print(f"load_pf = {max(load for load, _ in worst.values()) * 1e12:.4g}")

        # the routed decoder timed under that load
        slacks, violations = time_decoder(work, arguments.results, worst)
    except (BenchError, report.ReportError) as error:
        say(f"failed: {error}")
        return 1

    for check in report.CHECKS:
        for name in report.CORNERS:
            print(f"{check}_slack_ns_{name} = {slacks[name, check]:.4f}")
        print(f"{check}_slack_ns = {min(slacks[name, check] for name in report.CORNERS):.4f}")
    print(f"max_capacitance_violations = {violations['capacitance']}")
    print(f"max_slew_violations = {violations['slew']}")
    print(f"drive_violations = {violations['capacitance'] + violations['slew']}")
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
