"""Transistor view of the gain decoder from the flow's netlist"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "netlist.py"
CASES = ROOT / "tests" / "cases"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
MASTERS = CELLS / "cdl" / "sg13g2_stdcell.cdl"
SPICE = CELLS / "spice" / "sg13g2_stdcell.spice"


def run(tmp_path, cdl=CASES / "flow_gain_decode.cdl", spef=CASES / "flow_nets.spef"):
    out = tmp_path / "gain_decode.spice"
    command = [sys.executable, str(SCRIPT), "--cdl", str(cdl), "--masters", str(MASTERS),
               "--cells", str(SPICE), "--spef", str(spef), "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    return done, out


def loads(text):
    return [line for line in text.splitlines() if "cparasitic" in line]


def wiring(stdout):
    match = re.search(r"the extraction holds (\S+) fF on (\d+) signal nets", stdout)
    assert match, stdout
    return float(match.group(1)), int(match.group(2))


def test_known_netlist(tmp_path):
    done, out = run(tmp_path)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0] == "* Hayslew gain decoder"
    assert "flow/netlist.py" in lines[1]
    assert ".subckt gain_decode gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd vss" in lines
    # the routed netlist's thirteen cells, supplies in lower case
    assert "Xoutput8 sel6 net7 vdd vss sg13g2_buf_1" in lines
    assert "X_2_ net6 net3 net2 vdd vss sg13g2_or2_2" in lines
    assert "Xoutput5 pdo net3 vdd vss sg13g2_buf_1" in lines
    assert sum(line.startswith("X") and "sg13g2_" in line for line in lines) == 13
    # Yosys's _0_ renamed, so the extraction cannot turn it into ground
    assert "X_4_ n0 net1 vdd vss sg13g2_inv_1" in lines
    assert "X_5_ net7 n0 net6 vdd vss sg13g2_nor2_2" in lines
    assert "_0_ " not in text
    # no wire loads, the layout's extraction gives them; the SPEF's total in pF is reported
    assert loads(text) == []
    total, nets = wiring(done.stdout)
    assert total == pytest.approx(54.2, abs=1e-3)
    assert nets == 16


def test_spef_in_femtofarads(tmp_path):
    text = (CASES / "flow_nets.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1000 FF")
    spef = tmp_path / "ff.spef"
    spef.write_text(text)
    done, out = run(tmp_path, spef=spef)
    assert done.returncode == 0, done.stderr
    assert wiring(done.stdout)[0] == pytest.approx(54.2, abs=1e-3)
    assert loads(out.read_text()) == []


def test_renamed_net_clash_fails(tmp_path):
    text = (CASES / "flow_gain_decode.cdl").read_text().replace(
        "Xinput1 net1 gain0", "Xinput1 n0 gain0").replace("X_4_ _0_ net1", "X_4_ _0_ n0").replace(
        "X_3_ net5 net1 net6", "X_3_ net5 n0 net6")
    cdl = tmp_path / "clash.cdl"
    cdl.write_text(text)
    spef = tmp_path / "clash.spef"
    spef.write_text((CASES / "flow_nets.spef").read_text().replace("*2 net1", "*2 n0"))
    done, out = run(tmp_path, cdl=cdl, spef=spef)
    assert done.returncode != 0
    assert "would join nets" in done.stderr
    assert not out.exists()


def test_fill_cells_are_left_out(tmp_path):
    text = (CASES / "flow_gain_decode.cdl").read_text().replace(
        ".ENDS", "XFILLER_0_0 VDD VSS sg13g2_fill_2\nXDECAP_0_0 VDD VSS sg13g2_decap_4\n.ENDS")
    cdl = tmp_path / "fill.cdl"
    cdl.write_text(text)
    done, out = run(tmp_path, cdl=cdl)
    assert done.returncode == 0, done.stderr
    assert "2 fill or decap cells left out" in done.stdout
    assert "fill" not in out.read_text() and "decap" not in out.read_text()


def test_net_without_capacitance_fails(tmp_path):
    text = (CASES / "flow_nets.spef").read_text().replace("*D_NET *5 ", "*D_NET *99 ")
    spef = tmp_path / "short.spef"
    spef.write_text(text)
    done, out = run(tmp_path, spef=spef)
    assert done.returncode != 0
    assert "no capacitance for net4" in done.stderr
    assert not out.exists()


def test_wrong_pin_count_fails(tmp_path):
    text = (CASES / "flow_gain_decode.cdl").read_text().replace(
        "Xoutput8 sel6 net7 VDD VSS", "Xoutput8 sel6 VDD VSS")
    cdl = tmp_path / "pins.cdl"
    cdl.write_text(text)
    done, _ = run(tmp_path, cdl=cdl)
    assert done.returncode != 0
    assert "Xoutput8" in done.stderr


def test_garbled_cdl_fails(tmp_path):
    text = (CASES / "flow_gain_decode.cdl").read_text().replace("Xinput1", "Q#input1")
    cdl = tmp_path / "garbled.cdl"
    cdl.write_text(text)
    done, _ = run(tmp_path, cdl=cdl)
    assert done.returncode != 0
    assert "unparsed" in done.stderr


def test_missing_port_fails(tmp_path):
    text = (CASES / "flow_gain_decode.cdl").read_text().replace("gain1 pd pdb", "gain1 pdb", 1)
    cdl = tmp_path / "ports.cdl"
    cdl.write_text(text)
    done, _ = run(tmp_path, cdl=cdl)
    assert done.returncode != 0
    assert "ports" in done.stderr
