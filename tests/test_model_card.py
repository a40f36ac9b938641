# Hayslew model card tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "design" / "model_card.py"
SLEW_BOUND = ROOT / "design" / "slew_bound.py"
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "model_card_known.op"


def run(case, tmp_path):
    card = tmp_path / "card.sp"
    print(f"writing the card from {Path(case).name}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(case), "--card", str(card)],
                            capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(r"^card_(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE)}
    return result, figures, card


def card_values(card):
    return {name: float(value) for name, value in re.findall(r"^\+ (\w+)=(\S+)$", card.read_text(), flags=re.MULTILINE)}


# Hand working for model_card_known.op, slew_known.op with a 400 uA tail.
# Network: 4000 / 30 = 133.333 ohm a unit, switch 1 / 0.04 S = 25 ohm, shunts
#   6220 and 14020 ohm plus the shunt switch's 1 / 0.0125 S = 80 ohm.
#   Taps 15 + 205 = 220 fF.
# Gates: cin = 30 + 270 on vgp = 300 fF, cgd1 = 2 + 8 = 10 fF, and the gate
#   to its tail cgs1 = cgg 100 - cgd 2 + cgsol 50 = 148 fF.
# Stage 1: gm 3 mS, iq1 = 400 / 2 = 200 uA, gds 40 and 50 uS, load gm
#   1.5 mS, 10 kohm midpoints, load gates 2 x (100 - 2 + 50) = 296 fF,
#   Cs1 = 50 + 50 + 10 + 150 = 260 fF, Cf12 = 10 fF, Cm1 = 11 pF, gates at
#   0.35 V, tail at 0.84 V with 400 + 100 = 500 fF, vdsat (0.15 + 0.17) / 2.
# Stage 2: gm 2.4 mS, 120 uA a side, gds 90 and 15 uS, load gm 1 mS,
#   20 kohm midpoints, 296 fF, Cs2 = 50 + 50 + 10 + 450 = 560 fF, Cf23 =
#   10 fF, Cm2 = 2 pF, tail at 0.25 V with 60 fF, vdsat 0.12 V.
# Stage 3: gm 3.5 mS, least driver 390 uA (xmp6 has 400), least peak 750 uA
#   (xmp6 has 800), gds 40 + 60 + 57 = 157 uS, Cs3 = 50 + 50 + 10 + 2 pF
#   + 1.5 pF of CMFB, less the 2 pF load and the 1.5 pF to cmc = 110 fF.
# CMFB: 100 uS, 2 uS, sinks 1.7 mS, 1.5 pF, 2 x 160 = 320 fF.
# Noise: 80 + 20 = 100e-24 A^2/Hz white, 20 + 10 = 30e-18 at 1 Hz.
KNOWN_CARD = {
    "runit": 133.333, "ron": 25, "rshunt0": 6300, "rshunt6": 14100, "ctap": 220e-15,
    "cin": 300e-15, "cgd1": 10e-15,
    "gm1": 3e-3, "iq1": 200e-6, "gpair1": 40e-6, "gload1": 50e-6, "gmload1": 1.5e-3, "rmid1": 10000,
    "cload1": 296e-15, "v1q": 0.53, "cs1": 260e-15, "cf12": 10e-15, "cm1": 11e-12,
    "vgq": 0.35, "vtail1q": 0.84, "ctail1": 500e-15, "cgs1": 148e-15, "vdsat1": 0.16,
    "gm2": 2.4e-3, "iq2": 120e-6, "gpair2": 90e-6, "gload2": 15e-6, "gmload2": 1e-3, "rmid2": 20000,
    "cload2": 296e-15, "v2q": 0.6, "cs2": 560e-15, "cf23": 10e-15, "cm2": 2e-12,
    "vtail2q": 0.25, "ctail2": 60e-15, "vdsat2": 0.12,
    "gm3": 3.5e-3, "i3q": 390e-6, "i3peak": 750e-6, "g3": 157e-6, "cs3": 110e-15,
    "gdda": 100e-6, "gcmc": 2e-6, "gmcm": 1.7e-3, "ccx": 1.5e-12, "ccmc": 320e-15,
    "in1white": 100e-24, "in1flicker": 30e-18,
}


def test_known_card(tmp_path):
    result, figures, card = run(KNOWN, tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == set(KNOWN_CARD)
    for name, value in KNOWN_CARD.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=0), name
    assert card_values(card) == pytest.approx(figures, rel=1e-5, abs=0)
    assert card.read_text().splitlines()[1] == ".model hayslew_card hayslew_model"
    assert "model_card: card written to" in result.stdout


# the least driver and the least peak, taken from either half
def test_worst_half_either_way(tmp_path):
    text = KNOWN.read_text()
    swapped = (text.replace("xmp5.ids = 390e-6", "xmp5.ids = SWAP").replace("xmp6.ids = 400e-6", "xmp6.ids = 390e-6")
               .replace("xmp5.ids = SWAP", "xmp5.ids = 400e-6")
               .replace("peak.xmp5.ids = 750e-6", "peak.xmp5.ids = SWAP")
               .replace("peak.xmp6.ids = 800e-6", "peak.xmp6.ids = 750e-6")
               .replace("peak.xmp5.ids = SWAP", "peak.xmp5.ids = 800e-6"))
    assert swapped != text
    path = tmp_path / "swapped.op"
    path.write_text(swapped)
    result, figures, _ = run(path, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["i3q"] == pytest.approx(390e-6, rel=1e-6, abs=0)
    assert figures["i3peak"] == pytest.approx(750e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("line, message", [
    ("network.switch.gds = 0.04", "missing quantity network.switch.gds"),
    ("xmp1.cgd = 2e-15", "missing quantity xmp1.cgd"),
    ("cmfb.gdda = 100e-6", "missing quantity cmfb.gdda"),
    ("tail.v = 0.84", "missing quantity tail.v"),
    ("xmn4.vdsat = 0.12", "missing quantity xmn4.vdsat"),
    ("x1p.r.xdut.xota.xr1p = 10000", "no resistor on x1p"),
])
def test_missing_quantity(tmp_path, line, message):
    lines = KNOWN.read_text().splitlines()
    lines.remove(line)
    path = tmp_path / "missing.op"
    path.write_text("\n".join(lines) + "\n")
    result, figures, card = run(path, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures
    assert not card.exists()


@pytest.mark.parametrize("old, new, message", [
    ("cmfb.gcmc = 2e-6", "cmfb.gcmc = 2e-6cmfb.ccx", "not a 'name = number' line"),
    ("network.switch.gds = 0.04", "network.switch.gds = -0.04", "network.switch.gds is -0.04"),
    ("network.shuntswitch.gds = 0.0125", "network.shuntswitch.gds = 0", "network.shuntswitch.gds is 0"),
])
def test_garbled_quantity(tmp_path, old, new, message):
    text = KNOWN.read_text()
    assert old in text
    path = tmp_path / "garbled.op"
    path.write_text(text.replace(old, new))
    result, figures, card = run(path, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not card.exists()


def test_truncated_file(tmp_path):
    lines = KNOWN.read_text().splitlines()
    path = tmp_path / "truncated.op"
    path.write_text("\n".join(lines[:-1]) + "\n")
    result, _, card = run(path, tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert not card.exists()


def probes(tmp_path, script, *netlists):
    path = tmp_path / "probes.sp"
    command = [sys.executable, str(script), "model.op", "--write-probes", str(path)]
    for netlist in netlists:
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return result, path


def echoes_of(path):
    text = path.read_text()
    lets = dict(re.findall(r"^let (model_q\d+) = (.+)$", text, flags=re.MULTILINE))
    return {name: lets[vector] for name, vector in
            re.findall(r'^echo "(\S+) = \$&(model_q\d+)" >> model.op$', text, flags=re.MULTILINE)}


def terms(vector, kind):
    """Devices of the network that a sum of rsil resistances or NMOS conductances names."""
    pattern = r"\.nr1\[r_dc\]" if kind == "rsil" else r"\.nsg13_lv_nmos\[gds\]"
    found = re.findall(r"@n\.xdut\.xnetwork\.([\w.]+?)" + pattern, vector)
    assert len(found) == len(set(found))
    return set(found)


def network_parts(echoes, label):
    return {name.split(".")[4] for name in echoes if name.startswith(f"{label}.c.xdut.xnetwork.")}


# the circuit's own netlist, schematic blocks named as drawn
def test_probes(tmp_path):
    result, path = probes(tmp_path, SCRIPT, ROOT / "circuit" / "hayslew.spice")
    assert result.returncode == 0, result.stderr
    echoes = echoes_of(path)
    assert echoes["x1p.r.xdut.xota.xr1p"] == "@n.xdut.xota.xr1p.nr1[r_dc]"
    assert not any(name.startswith("effective.") for name in echoes)
    assert echoes["tail.v"] == "v(xdut.xota.tail)"
    assert echoes["tail.c.xdut.xota.xmpt.d.junction"] == (
        "(v(xdut.xota.tail) le v(vdd))*@n.xdut.xota.xmpt.nsg13_lv_pmos[cjd]"
        "+(1-(v(xdut.xota.tail) le v(vdd)))*@n.xdut.xota.xmpt.nsg13_lv_pmos[cjs]")
    assert not any(name.startswith("tail.c.xdut.xota.xmp1") for name in echoes)
    assert echoes["xmn3.vdsat"] == "(abs(@n.xdut.xota.xmn3.nsg13_lv_nmos[vdss]))/1"
    assert echoes["vgn.v"] == "v(xdut.vgn)"

    # strings and shunts by connection, units in chain order
    assert echoes["network.stringp.r"] == " + ".join(
        f"@n.xdut.xnetwork.xsp.xr{unit}.nr1[r_dc]" for unit in range(1, 31))
    assert terms(echoes["network.stringn.r"], "rsil") == {f"xsn.xr{unit}" for unit in range(1, 31)}
    assert terms(echoes["network.shunt0.r"], "rsil") == {f"xsh0p.xr{unit}" for unit in range(1, 11)}
    assert terms(echoes["network.shunt6.r"], "rsil") == {f"xsh6p.xr{unit}" for unit in range(1, 11)}
    assert echoes["network.switch.gds"] == "@n.xdut.xnetwork.xms0p.nsg13_lv_nmos[gds]"
    assert echoes["network.shuntswitch.gds"] == "@n.xdut.xnetwork.xmsh0p.nsg13_lv_nmos[gds]"

    # the three tap switches on vgp, the 0 dB one alone on its tap
    assert network_parts(echoes, "vgp") == {"xms0p", "xms6p", "xms12p"}
    assert network_parts(echoes, "tap") == {"xms0p"}
    assert echoes["tap.c.xdut.xnetwork.xms0p.d.junction"] == (
        "(v(xdut.xnetwork.tp15) ge v(xdut.vgp))*@n.xdut.xnetwork.xms0p.nsg13_lv_nmos[cjd]"
        "+(1-(v(xdut.xnetwork.tp15) ge v(xdut.vgp)))*@n.xdut.xnetwork.xms0p.nsg13_lv_nmos[cjs]")
    assert "vgp.c.xdut.xnetwork.xms0p.s.overlap" in echoes
    assert echoes["cmfb.ccx"] == "@c.xdut.xcmfb.xcxp.c1[capacitance]"
    assert path.read_text().splitlines()[-1] == ".endc"
    assert "sel0 joins xdut.xnetwork.tp15 to vgp through 1 fingers" in result.stdout


# a flat network in the extracted style takes the schematic's place
EXTRACTED = CASES / "gain_network_extracted.spice"


def test_probes_extracted(tmp_path):
    result, path = probes(tmp_path, SCRIPT, EXTRACTED, ROOT / "circuit" / "hayslew.spice")
    assert result.returncode == 0, result.stderr
    echoes = echoes_of(path)

    # p units are even, n units odd, shunts from x61 in blocks of ten
    assert terms(echoes["network.stringp.r"], "rsil") == {f"x{2 * unit}" for unit in range(1, 31)}
    assert terms(echoes["network.stringn.r"], "rsil") == {f"x{2 * unit - 1}" for unit in range(1, 31)}
    assert terms(echoes["network.shunt0.r"], "rsil") == {f"x{unit}" for unit in range(61, 71)}
    assert terms(echoes["network.shunt6.r"], "rsil") == {f"x{unit}" for unit in range(81, 91)}

    # every finger summed, whichever end is written first
    assert terms(echoes["network.switch.gds"], "nmos") == {"x101", "x102", "x103", "x104"}
    assert terms(echoes["network.shuntswitch.gds"], "nmos") == {"x117", "x118"}

    # coupling capacitors count on the node they touch
    assert network_parts(echoes, "vgp") == {"cw0", "cw1", "cw5", "x101", "x102", "x103", "x104",
                                            "x109", "x110", "x113", "x114"}
    assert network_parts(echoes, "tap") == {"cw1", "cw2", "x101", "x102", "x103", "x104"}
    assert echoes["vgp.c.xdut.xnetwork.cw5"] == "@c.xdut.xnetwork.cw5[capacitance]"
    assert "tap.c.xdut.xnetwork.x101.d.junction" in echoes
    assert "tap.c.xdut.xnetwork.x102.s.junction" in echoes
    assert "vgp.c.xdut.xnetwork.x102.d.junction" in echoes
    assert "sel0 joins xdut.xnetwork.tp15 to vgp through 4 fingers" in result.stdout
    assert "sel6 joins xdut.xnetwork.tp10 to vgp through 2 fingers" in result.stdout


@pytest.mark.parametrize("changes, message", [
    ([("X30 tp15 net_n18_140 ", "X30 tp15 net_n18_150 ")], "no chain of rsil units from inp to outn"),
    ([("X30 tp15 net_n18_140 vss rsil l=37.2u w=2u", "X30 tp15 net_n18_140 vss rsil l=37.2u w=2u\n"
       "X126 net_n18_140 net_n18_160 vss rsil l=37.2u w=2u")], "the string from inp to outn has 29 rsil units, not 30"),
    ([("X103 tp15 sel0 vgp ", "X103 tp10 sel0 vgp ")], "switches gated by sel0 join vgp to 2 nodes of the inp string"),
    ([("X117 sh0p sel0 vss ", "X117 sh0p sel6 vss "), ("X118 vss sel0 sh0p ", "X118 vss sel6 sh0p ")],
     "no chain of rsil units from xdut.xnetwork.tp15 to an NMOS gated by sel0 to vss"),
])
def test_probes_miswired(tmp_path, changes, message):
    text = EXTRACTED.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    case = tmp_path / "miswired.spice"
    case.write_text(text)
    result, path = probes(tmp_path, SCRIPT, case, ROOT / "circuit" / "hayslew.spice")
    print(f"miswired {changes[0][1].split()[0]}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not path.exists()


def test_probes_small_signal(tmp_path):
    result, path = probes(tmp_path, SLEW_BOUND, ROOT / "circuit" / "hayslew.spice")
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    for name in ("xmp1.gm", "xmn3.gds", "xmn1l.sid", "xmp2.sfl", "xmn7.gm", "xmn8.cgg", "x2n.v"):
        assert f'echo "{name} = ' in text, name
    assert "abs(@n.xdut.xota.xmp1.nsg13_lv_pmos[gm])" in text
    assert 'echo "x1p.v = $&v(xdut.xota.x1p)" >> model.op' in text


# slew_probe.spice has an OTA and a CMFB but no gain network
def test_probes_without_network(tmp_path):
    result, path = probes(tmp_path, SCRIPT, CASES / "slew_probe.spice")
    assert result.returncode != 0
    assert "exactly one gain_network" in result.stderr
    assert not path.exists()
