"""xschem symbol of the channel against its subcircuit"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOLS = ROOT / "xschem"
SCRIPT = SYMBOLS / "netlist.sh"
EXAMPLE = "hayslew_example.sch"
TOP = ROOT / "circuit" / "hayslew.spice"


def subcircuit_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {name}")


def instance_pins(netlist, name):
    found = [line.split() for line in netlist.read_text().splitlines()
             if line.split() and line.split()[0][0] in "xX" and line.split()[-1] == name]
    assert len(found) == 1, f"{netlist} holds {len(found)} instances of {name}"
    return found[0][1:-1]


def compare(pins, ports):
    """Differences between an instance's nets, labelled as the ports, and the subcircuit's ports."""
    if len(pins) != len(ports):
        return [f"{len(pins)} pins against {len(ports)} ports"]
    return [f"pin {index + 1} is on {pin}, port {port}"
            for index, (pin, port) in enumerate(zip(pins, ports)) if pin != port]


def netlist(folder, schematic, out):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the PATH")
    print(f"netlisting {schematic}")
    done = subprocess.run(["bash", str(SCRIPT), str(schematic), str(out), str(folder / "xschemrc")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / (Path(schematic).stem + ".spice")


def test_committed_symbol(tmp_path):
    spice = netlist(SYMBOLS, SYMBOLS / EXAMPLE, tmp_path)
    pins = instance_pins(spice, "hayslew")
    ports = subcircuit_ports(TOP, "hayslew")
    print(f"pins {' '.join(pins)}")
    assert compare(pins, ports) == []
    # the symbol's own include reaches the committed top level
    assert f".include {TOP}" in spice.read_text().splitlines()


def test_swapped_pins_are_reported(tmp_path):
    # copy the symbol with inp and inn exchanged, beside the project's circuit folder
    folder = tmp_path / "xschem"
    folder.mkdir()
    (tmp_path / "circuit").symlink_to(ROOT / "circuit")
    text = (SYMBOLS / "hayslew.sym").read_text()
    swapped = re.sub(r"\{name=(inp|inn) ", lambda match: "{name=" + {"inp": "inn", "inn": "inp"}[match[1]] + " ", text)
    assert swapped != text and swapped.count("{name=inp ") == 1
    (folder / "hayslew.sym").write_text(swapped)
    shutil.copy(SYMBOLS / EXAMPLE, folder / EXAMPLE)
    shutil.copy(SYMBOLS / "xschemrc", folder / "xschemrc")

    spice = netlist(folder, folder / EXAMPLE, tmp_path / "out")
    differences = compare(instance_pins(spice, "hayslew"), subcircuit_ports(TOP, "hayslew"))
    print("\n".join(differences))
    assert differences == ["pin 1 is on inn, port inp", "pin 2 is on inp, port inn"]
