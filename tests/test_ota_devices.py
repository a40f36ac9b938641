# Hayslew OTA device finder tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

import typical_deck

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "design" / "ota_devices.py"
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "ota_extracted.spice"


def write_margins(tmp_path, netlist):
    lines = tmp_path / "margins.sp"
    print(f"writing margins for {netlist.name}")
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--margins", str(lines)],
                            capture_output=True, text=True, timeout=60)
    return result, lines


def fingers(text, figure):
    """Devices whose margins set a figure."""
    source = re.search(rf"^let {figure} = (\S+)$", text, flags=re.MULTILINE)[1]
    return re.findall(rf"^let {source}(?:_f)? = \(abs\(@n\.(\S+?)\.n", text, flags=re.MULTILINE)


def test_margins_take_every_finger(tmp_path):
    result, lines = write_margins(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    text = lines.read_text()
    assert fingers(text, "tail_margin_mv") == ["xdut.xota.x0", "xdut.xota.x1"]
    assert fingers(text, "pair_margin_mv") == [f"xdut.xota.x{n}" for n in (2, 3, 4, 5)]
    assert fingers(text, "tail2_margin_mv") == ["xdut.xota.x10"]
    assert fingers(text, "pair2_margin_mv") == [f"xdut.xota.x{n}" for n in (11, 12, 13, 14)]


@pytest.mark.parametrize("wrong, message", [
    (("X4 x1n vgn tail tail", "X4 x1n vgn vdd tail"), "xdut.xota.x4 (pmos, drain x1n, gate vgn, source vdd)"),
    (("X0 tail vbp vdd vdd", "X0 tail vbp vss vdd"), "xdut.xota.x0 (pmos, drain tail, gate vbp, source vss)"),
    (("X37 x2p pdb vdd vdd", "X37 x2p pd vdd vdd"), "xdut.xota.x37 (pmos, drain x2p, gate pd, source vdd)"),
    (("vbp vbn pd pdb vdd vss ota\n.ends hayslew", "vbp vbn pd pdb vdd vss amp\n.ends hayslew"), "hayslew must hold exactly one ota"),
])
def test_margins_miswired(tmp_path, wrong, message):
    text = EXTRACTED.read_text()
    assert wrong[0] in text
    netlist = tmp_path / "miswired.spice"
    netlist.write_text(text.replace(wrong[0], wrong[1]))
    result, lines = write_margins(tmp_path, netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert not lines.exists()


# The pair's gates are set apart, so that one side has the smaller margin,
# each way round; the figure must be the least of the four fingers.
@pytest.mark.parametrize("vgp, vgn", [(0.30, 0.45), (0.45, 0.30)])
def test_margins_least_finger(tmp_path, vgp, vgn):
    result, lines = write_margins(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    pair = fingers(lines.read_text(), "pair_margin_mv")
    models = typical_deck.NGSPICE / "models"
    deck = [f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
            f".include {EXTRACTED}",
            "XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew", "VPD pd 0 0", "VPDB xdut.pdb 0 1.2",
            "VSUPPLY vdd 0 1.2", f"VGP xdut.vgp 0 {vgp}", f"VGN xdut.vgn 0 {vgn}",
            "VBP xdut.vbp 0 0.6", "VBN xdut.vbn 0 0.5", "VCMC xdut.cmc 0 0.5",
            "VOUTP outp 0 0.5", "VOUTN outn 0 0.5",
            ".control", "op", lines.read_text(), "print pair_margin_mv",
            *(f"print abs(@n.{path}.nsg13_lv_pmos[vds])-abs(@n.{path}.nsg13_lv_pmos[vdss])" for path in pair),
            ".endc", ".end"]
    done = typical_deck.run(tmp_path, "margins of the extracted stand-in", deck, 120)
    assert done.returncode == 0, done.stderr
    printed = [float(value) for value in re.findall(r"^\S+ = (\S+)$", done.stdout, flags=re.MULTILINE)]
    assert len(printed) == 5, done.stdout
    figure, each = printed[0], [value * 1e3 for value in printed[1:]]
    assert max(each) - min(each) > 10
    assert figure == pytest.approx(min(each), abs=1e-3)
    # the side whose gate is lower takes more of the tail and sits nearer it
    worse = each.index(min(each))
    assert (worse >= 2) == (vgp > vgn)


# PSP names a finger's sides after its conducting direction, so X3, drawn
# source first, must read the same drain-side capacitances as X2 beside it,
# and X24, an NMOS sink drawn source first, the same as X23 on the other output.
def test_source_first_fingers_read_drain_side(tmp_path):
    sys.path.insert(0, str(ROOT / "design"))
    import ota_devices

    roles = ota_devices.ota_fingers(ota_devices.read_subcircuits([EXTRACTED]), "xdut.xota")
    lines = ota_devices.Lines()
    pair = {quantity: lines.total(roles["xmp1"], quantity) for quantity in ("cgd", "cgdol", "cjd")}
    sinks = {}
    for path, node in (("xdut.xota.x23", "outn"), ("xdut.xota.x24", "outp")):
        nets = {"xdut.xota.x23": ["outn", "cmc", "vss"], "xdut.xota.x24": ["vss", "cmc", "outp"]}[path]
        terminal = nets.index(node)
        junction = dict(ota_devices.channel_side(path, "sg13_lv_nmos", nets, terminal))["junction"]
        lines.lines.append(f"let sink_{path[-3:]} = {junction}")
        sinks[path] = f"sink_{path[-3:]}"
    device = "@n.xdut.xota.x2.nsg13_lv_pmos"
    models = typical_deck.NGSPICE / "models"
    deck = [f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
            f".include {EXTRACTED}",
            "XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew", "VPD pd 0 0", "VPDB xdut.pdb 0 1.2",
            "VSUPPLY vdd 0 1.2", "VGP xdut.vgp 0 0.375", "VGN xdut.vgn 0 0.375",
            "VBP xdut.vbp 0 0.6", "VBN xdut.vbn 0 0.5", "VCMC xdut.cmc 0 0.5",
            "VOUTP outp 0 0.5", "VOUTN outn 0 0.5",
            ".control", "op", *lines.lines,
            *(f"print {name}" for name in pair.values()),
            *(f"print {device}[{quantity}]" for quantity in ("cgd", "cgs", "cgdol", "cgsol", "cjd")),
            *(f"print {name}" for name in sinks.values()),
            "print @n.xdut.xota.x23.nsg13_lv_nmos[cjd]", "print @n.xdut.xota.x23.nsg13_lv_nmos[cjs]",
            ".endc", ".end"]
    done = typical_deck.run(tmp_path, "drain sides of fingers drawn source first", deck, 120)
    assert done.returncode == 0, done.stderr
    printed = [float(value) for value in re.findall(r"^\S+ = (\S+)$", done.stdout, flags=re.MULTILINE)]
    assert len(printed) == 12, done.stdout
    cgd, cgdol, cjd, x2_cgd, x2_cgs, x2_cgdol, x2_cgsol, x2_cjd, sink_n, sink_p, x23_cjd, x23_cjs = printed
    assert x2_cgs > 10 * x2_cgd
    assert cgd == pytest.approx(2 * x2_cgd, rel=1e-3, abs=0)
    assert cgdol == pytest.approx(2 * x2_cgdol, rel=1e-3, abs=0)
    assert cjd == pytest.approx(2 * x2_cjd, rel=1e-3, abs=0)
    assert x23_cjs > 1.1 * x23_cjd
    assert sink_n == pytest.approx(x23_cjd, rel=1e-6, abs=0)
    assert sink_p == pytest.approx(x23_cjd, rel=1e-3, abs=0)
