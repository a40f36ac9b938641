"""Wiring capacitance of the channel's main nets"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "wiring.py"
CASES = ROOT / "tests" / "cases"


def run(*netlists):
    environment = {"PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, netlists)],
                          capture_output=True, text=True, env=environment)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_blocks_add_up_through_their_ports():
    # vgp: 10 + 2 + 5 in the amplifier, 1.5 in the network, 3 at the top level
    done = run(CASES / "wiring_blocks.spice")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["c_vgp_ff"] == pytest.approx(21.5)
    assert found["c_vgn_ff"] == pytest.approx(3.0)
    assert found["c_outp_ff"] == pytest.approx(34.0)
    assert found["c_outn_ff"] == pytest.approx(35.0)
    assert found["c_summing_difference_ff"] == pytest.approx(18.5)
    assert found["c_output_difference_ff"] == pytest.approx(1.0)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nC0 a b 1f\n.ends other\n")
    done = run(netlist)
    assert done.returncode != 0
    assert "no subcircuit hayslew" in done.stderr


def test_missing_net_fails(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt hayslew outp outn\nC0 outp 0 1f\nC1 outn 0 1f\n.ends hayslew\n")
    done = run(netlist)
    assert done.returncode != 0
    assert "no capacitance on vgp, vgn" in done.stderr


def test_garbled_value_fails_with_its_line(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt hayslew vgp vgn outp outn\nC0 vgp 0 1x5f\n.ends hayslew\n")
    done = run(netlist)
    assert done.returncode != 0
    assert ":2:" in done.stderr and "1x5f" in done.stderr


def test_no_netlist_fails():
    done = run()
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in done.stderr
