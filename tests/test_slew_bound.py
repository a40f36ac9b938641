# Hayslew slew-rate bound tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "design" / "slew_bound.py"
CASES = ROOT / "tests" / "cases"


def run(case, *options):
    path = case if isinstance(case, Path) else CASES / case
    print(f"running slew_bound on {path.name} {' '.join(options)}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE)}
    return result, figures


# Hand working for slew_known.op, every device alike except as noted.
# Per device: drain shunt cdd + cjd = 20 + 30 = 50 fF, gate-drain cgd + cgdol
# = 2 + 8 = 10 fF, gate shunt cgg + cgsol = 100 + 50 = 150 fF (450 fF for the
# stage-3 PMOS, cgg 400 fF). Cm1 = 11 pF, Cm2 = 2 pF, load 2 pF a side.
#
# Node 1 (x1p): Cs = 50 (xmp1) + 50 + 10 (xmn1l, gate at the midpoint)
#   + 150 (xmn3 gate) = 260 fF, Cf1 = 10 fF (xmp1), Cf2 = 10 fF (xmn3),
#   nested Cm1 = 11 pF, so Ceq1 = 11.280 pF.
#   The pair splits 360 to 40 uA at mid-edge, the load holds 200 uA, so
#   Imin = min(360 - 200, 200 - 40) = 160 uA, SR1 = 320u / 11.28p = 28.369 V/us.
# Node 2 (x2p): Cs = 50 (xmn3) + 50 + 10 (xmp3l) + 450 (xmp5 gate) = 560 fF,
#   Cf2 = 10 fF, Cf3 = 10 fF + Cm2 = 2.010 pF, so Ceq2 = 2.580 pF.
#   Imin = min(120, 240 tail - 120) = 120 uA, SR2 = 240u / 2.58p = 93.023 V/us.
# Node 3 (outn): Cs = 50 (xmp5) + 50 + 10 (xmn5) + 2 pF = 2.110 pF,
#   Cf3 = 2.010 pF, nested Cm1 = 11 pF, so Ceq3 = 15.120 pF.
#   Network at mid-edge: 0.8 / 4 = 0.2 V over 4 kohm = 50 uA.
#   Rising 750 peak - 390 - 50 = 310 uA, falling 390 - 50 = 340 uA,
#   SR3 = 620u / 15.12p = 41.005 V/us.
# Bound 28.369 V/us at node 1. Node 2 has the least current and the least
# capacitance, and is the fastest.
# For 50 V/us: node 1 needs 50e6 x 11.28p / 2 = 282 uA, tail 400 x 282/160
#   = 705 uA; node 2 needs 64.5 uA; node 3 needs 378 uA + 50 uA network
#   over a peak of 750/390 less one, (428 uA) x 390/360 = 463.667 uA.
def test_known_answer():
    result, figures = run("slew_known.op")
    assert result.returncode == 0, result.stderr
    assert figures["sr_node1_vus"] == pytest.approx(28.369, rel=1e-4)
    assert figures["sr_node2_vus"] == pytest.approx(93.023, rel=1e-4)
    assert figures["sr_node3_vus"] == pytest.approx(41.005, rel=1e-4)
    assert figures["sr_bound_vus"] == pytest.approx(28.369, rel=1e-4)
    assert figures["slowest_node"] == 1


def test_known_answer_target():
    result, figures = run("slew_known.op", "--target", "50e6")
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua"] == pytest.approx(705.0, rel=1e-4)
    assert figures["stage2_ua"] == pytest.approx(64.5, rel=1e-4)
    assert figures["stage3_ua"] == pytest.approx(463.667, rel=1e-4)


# For 30 V/us on slew_node2.op: node 1 needs 30e6 x 12.28p / 2 = 184.2 uA,
#   tail 400 x 184.2/160 = 460.5 uA; node 2 needs 30e6 x 3.08p / 2 = 46.2 uA
#   a side; node 3 needs 271.8 uA + 50 uA network, x 390/360 = 348.617 uA.
def test_unequal_halves_target():
    result, figures = run("slew_node2.op", "--target", "30e6")
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua"] == pytest.approx(460.5, rel=1e-4)
    assert figures["stage2_ua"] == pytest.approx(46.2, rel=1e-4)
    assert figures["stage3_ua"] == pytest.approx(348.617, rel=1e-4)


def test_reports_progress():
    result, _ = run("slew_known.op")
    assert "slew_bound: reading" in result.stdout
    assert "slew_bound: done" in result.stdout


# Each case changes slew_known.op as its title line says.
# ascending: tail 300 uA, loads 150, split 270/30, so SR1 = 240u / 11.28p;
#   stage 3 at 890/840 uA with a 2 mA peak, so SR3 = 2 x (890 - 50)u / 15.12p.
# descending: tail 1 mA, split 900/100, so SR1 = 800u / 11.28p; stage 2 at
#   80 uA on a 160 uA tail, SR2 = 160u / 2.58p; outp's stage 3 at 290 uA with
#   a 600 uA peak, rising 260 and falling 240 uA, SR3 = 480u / 15.12p.
# node2: x2n's stage 2 at 40 uA, Cm2 on x2p 2.5 pF, Cm1 on x1n and outn
#   12 pF, 0.2 pF more on x2n and 1.5 pF more on each output.
#   Ceq1 = 11.28 (x1p), 12.28 pF (x1n), SR1 = 320u / 12.28p = 26.059 V/us.
#   Ceq2 = 0.56 + 0.01 + 2.51 = 3.08 (x2p), 0.76 + 0.01 + 2.01 = 2.78 pF
#   (x2n), so the least current and the largest capacitance come from
#   different halves, SR2 = 80u / 3.08p = 25.974 V/us.
#   Ceq3 = 3.61 + 2.51 + 12 = 18.12 (outn), 3.61 + 2.01 + 11 = 16.62 pF (outp),
#   SR3 = 620u / 18.12p = 34.216 V/us.
# node3: stage 2 at 210 uA on a 420 uA tail, stage 3 at 250/200 uA with a
#   1 mA peak. Node 1 keeps the least current (160 uA, 28.369 V/us), and
#   node 3 runs out first: falling 250 - 50 = 200 uA, SR3 = 400u / 15.12p.
# small_cm1: Cm1 of 1 pF gives node 1 the least capacitance, Ceq1 = 1.28 pF
#   and SR1 = 320u / 1.28p = 250 V/us, Ceq3 = 5.12 pF and SR3 = 620u / 5.12p,
#   and leaves node 2 slowest.
@pytest.mark.parametrize("case, rates, slowest", [
    ("slew_ascending.op", (21.277, 93.023, 111.111), 1),
    ("slew_descending.op", (70.922, 62.016, 31.746), 3),
    ("slew_node2.op", (26.059, 25.974, 34.216), 2),
    ("slew_node3.op", (28.369, 162.791, 26.455), 3),
    ("slew_small_cm1.op", (250.0, 93.023, 121.094), 2),
])
def test_slowest_node(case, rates, slowest):
    result, figures = run(case)
    assert result.returncode == 0, result.stderr
    for index, rate in enumerate(rates, start=1):
        assert figures[f"sr_node{index}_vus"] == pytest.approx(rate, rel=1e-4)
    assert figures["sr_bound_vus"] == pytest.approx(min(rates), rel=1e-4)
    assert figures["slowest_node"] == slowest


def node_table(result):
    return {match[1]: (float(match[2]), float(match[3])) for match in
            re.finditer(r"^slew_bound: +\d +(\w+) +(\S+) .* (\S+)$", result.stdout, flags=re.MULTILINE)}


# The node that runs out of current is neither the one with the least
# current nor the one with the least capacitance, each way round.
@pytest.mark.parametrize("case, least_current, least_capacitance, slowest", [
    ("slew_known.op", 2, 2, 1),
    ("slew_node3.op", 1, 2, 3),
    ("slew_small_cm1.op", 2, 1, 2),
])
def test_slowest_is_not_the_least(case, least_current, least_capacitance, slowest):
    result, figures = run(case)
    assert result.returncode == 0, result.stderr
    table = node_table(result)
    nodes = [("x1p", "x1n"), ("x2p", "x2n"), ("outn", "outp")]
    currents = [min(table[name][0] for name in pair) for pair in nodes]
    capacitances = [max(table[name][1] for name in pair) for pair in nodes]
    assert currents.index(min(currents)) + 1 == least_current
    assert capacitances.index(min(capacitances)) + 1 == least_capacitance
    assert figures["slowest_node"] == slowest


def test_node_table():
    result, _ = run("slew_node2.op")
    assert result.returncode == 0, result.stderr
    assert node_table(result) == {"x1p": (160.0, 11.28), "x1n": (160.0, 12.28), "x2p": (120.0, 3.08),
                                  "x2n": (40.0, 2.78), "outn": (310.0, 18.12), "outp": (310.0, 16.62)}


def test_garbled_line():
    result, figures = run("slew_garbled.op")
    assert result.returncode != 0
    assert "line 51 'xmn4.cgdol = 8e-15xmn4.cgsol = 50e-15'" in result.stderr
    assert "slowest_node" not in figures


def test_truncated_file():
    result, figures = run("slew_truncated.op")
    assert result.returncode != 0
    assert "line 75 'xmp6.cgdol = 8e-1'" in result.stderr
    assert "truncated" in result.stderr
    assert "slowest_node" not in figures


def test_missing_quantity(tmp_path):
    lines = (CASES / "slew_known.op").read_text().splitlines()
    lines.remove("xcm2n.c = 2e-12")
    path = tmp_path / "slew_missing.op"
    path.write_text("\n".join(lines) + "\n")

    result, figures = run(path)
    assert result.returncode != 0
    assert "missing quantity xcm2n.c" in result.stderr
    assert "slowest_node" not in figures


def test_repeated_quantity(tmp_path):
    lines = (CASES / "slew_known.op").read_text().splitlines()
    lines.insert(lines.index("end"), "xmpt.ids = 1e-3")
    path = tmp_path / "slew_repeated.op"
    path.write_text("\n".join(lines) + "\n")

    result, _ = run(path)
    assert result.returncode != 0
    assert f"line {len(lines) - 1} 'xmpt.ids = 1e-3'" in result.stderr


def probe_sums(path):
    """{quantity: [vectors]} of a probe file, each role's sum taken apart."""
    text = path.read_text()
    terms = {}
    for name, vector in re.findall(r"^let (ota_q\d+) = \1 \+ (.+)$", text, flags=re.MULTILINE):
        terms.setdefault(name, []).append(vector)
    for name, expression in re.findall(r"^let (ota_q\d+) = (.*\bv\(.+)$", text, flags=re.MULTILINE):
        terms[name] = [expression]
    return {name: terms.get(value, [value]) for name, value in
            re.findall(r'^echo "(\S+) = \$&(\S+)" >> slew_bound.op$', text, flags=re.MULTILINE)}


def write_probes(tmp_path, netlist):
    probes = tmp_path / "probes.sp"
    print(f"writing probes for {netlist.name}")
    result = subprocess.run([sys.executable, str(SCRIPT), "slew_bound.op", "--write-probes", str(probes),
                             "--netlist", str(netlist)], capture_output=True, text=True, timeout=60)
    return result, probes


# slew_probe.spice holds the schematic's devices, one more sink on each
# output, a wire load on x1p and the CMFB's capacitor on outp.
def test_probes(tmp_path):
    result, probes = write_probes(tmp_path, CASES / "slew_probe.spice")
    assert result.returncode == 0, result.stderr
    sums = probe_sums(probes)
    assert sums["xmp1.cgd"] == ["@n.xdut.xota.xmp1.nsg13_lv_pmos[cgd]"]
    assert sums["xmpt.ids"] == ["abs(@n.xdut.xota.xmpt.nsg13_lv_pmos[ids])"]
    assert sums["xcm2p.c"] == ["@c.xdut.xota.xcm2p.c1[capacitance]"]
    assert sums["split.xmp1.ids"] == ["abs(@n.xsplit.xmp1.nsg13_lv_pmos[ids])"]
    assert sums["peak.xmp6.ids"] == ["abs(@n.xpeakn.xmp6.nsg13_lv_pmos[ids])"]
    assert sums["outn.c.xdut.xota.xmn7.d.diffusion"] == [
        "(v(outn) ge 0)*@n.xdut.xota.xmn7.nsg13_lv_nmos[cdd]+(1-(v(outn) ge 0))*@n.xdut.xota.xmn7.nsg13_lv_nmos[css]"]
    assert sums["outp.c.xdut.xcmfb.xcxp"] == ["@c.xdut.xcmfb.xcxp.c1[capacitance]"]
    assert sums["x1p.c.xdut.xota.xw1p"] == ["@c.xdut.xota.xw1p.c1[capacitance]"]
    lines = probes.read_text().splitlines()
    assert not any("xr1p" in line or "xrp1" in line for line in lines)
    assert lines[-2:] == ['echo "end" >> slew_bound.op', ".endc"]


# ota_extracted.spice is flat and renumbered, with a device a finger, some
# fingers drawn source first, dummies, split Miller capacitors and coupling
# capacitors between nets. PSP names the sides of a finger drawn source first
# after its conducting direction, so its role's drain side is still read as
# cgd, cjd and cgdol, and a part off the roles takes the side that its
# terminal voltages give.
def test_probes_extracted(tmp_path):
    result, probes = write_probes(tmp_path, CASES / "ota_extracted.spice")
    assert result.returncode == 0, result.stderr
    assert "33 devices in 24 roles, 2 dummies" in result.stdout
    sums = probe_sums(probes)
    ota = "@n.xdut.xota"
    assert sums["xmpt.ids"] == [f"abs({ota}.x0.nsg13_lv_pmos[ids])", f"abs({ota}.x1.nsg13_lv_pmos[ids])"]
    assert sums["xmp1.cgd"] == [f"{ota}.x2.nsg13_lv_pmos[cgd]", f"{ota}.x3.nsg13_lv_pmos[cgd]"]
    assert sums["xmp1.cjd"] == [f"{ota}.x2.nsg13_lv_pmos[cjd]", f"{ota}.x3.nsg13_lv_pmos[cjd]"]
    assert sums["xmp1.cgsol"] == [f"{ota}.x2.nsg13_lv_pmos[cgsol]", f"{ota}.x3.nsg13_lv_pmos[cgsol]"]
    assert sums["xmn3.cdd"] == [f"{ota}.x11.nsg13_lv_nmos[cdd]", f"{ota}.x12.nsg13_lv_nmos[cdd]"]
    assert sums["xmp5.cgg"] == [f"{ota}.x17.nsg13_lv_pmos[cgg]", f"{ota}.x18.nsg13_lv_pmos[cgg]"]
    assert sums["xmp6.ids"] == [f"abs({ota}.x19.nsg13_lv_pmos[ids])", f"abs({ota}.x20.nsg13_lv_pmos[ids])"]
    assert sums["xcm1p.c"] == ["@c.xdut.xota.x25.c1[capacitance]", "@c.xdut.xota.x26.c1[capacitance]"]
    assert sums["split.xmp2.ids"] == ["abs(@n.xsplit.x4.nsg13_lv_pmos[ids])", "abs(@n.xsplit.x5.nsg13_lv_pmos[ids])"]
    assert sums["x1p.c.xdut.xota.cw0"] == ["@c.xdut.xota.cw0[capacitance]"]
    assert sums["outp.c.xdut.xota.cw0"] == ["@c.xdut.xota.cw0[capacitance]"]
    assert sums["outn.c.xdut.xota.cw2"] == ["@c.xdut.xota.cw2[capacitance]"]
    assert sums["outp.c.xdut.xota.x24.s.junction"] == [
        f"(v(outp) ge 0)*{ota}.x24.nsg13_lv_nmos[cjd]+(1-(v(outp) ge 0))*{ota}.x24.nsg13_lv_nmos[cjs]"]
    assert "x1p.c.xdut.xota.x35.d.junction" in sums and "x2n.c.xdut.xota.x38.s.junction" in sums
    assert not any(".x6." in vector or ".x9." in vector for found in sums.values() for vector in found)
    assert not any("cw3" in name or "cw4" in name for name in sums)


@pytest.mark.parametrize("case, wrong, message", [
    ("slew_probe.spice", ("XMP5 o3n x2p", "XMP5 o3p x2p"), "xdut.xota.xmp5 (pmos, drain o3p, gate x2p, source vdd)"),
    ("slew_probe.spice", ("XCM1P outp x1p", "XCM1P outp x1n"), "xdut.xota.xcm1p (cap_cmim between outp and x1n)"),
    ("slew_probe.spice", ("XOTA vgp vgn outp outn outp outn", "XOTA vgp vgn outp outn outn outp"),
     "does not tie the stage-3 drains"),
    ("ota_extracted.spice", ("X18 vdd x2p o3n vdd", "X18 vdd x2p o3p vdd"), "xdut.xota.x18 (pmos, drain vdd, gate x2p, source o3p)"),
    ("ota_extracted.spice", ("X3 tail vgp x1p", "X3 tail vgn x1p"), "xdut.xota.x3 (pmos, drain tail, gate vgn, source x1p)"),
    ("ota_extracted.spice", ("X26 x1p outp", "X26 x1p outn"), "xdut.xota.x26 (cap_cmim between x1p and outn)"),
    ("ota_extracted.spice", ("X10 tail2 vbn vss vss", "X10 tail2 vbn tail2 vss"), "no device for xmnt2"),
])
def test_probes_miswired(tmp_path, case, wrong, message):
    text = (CASES / case).read_text()
    assert wrong[0] in text
    netlist = tmp_path / case
    netlist.write_text(text.replace(wrong[0], wrong[1]))
    result, probes = write_probes(tmp_path, netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert not probes.exists()


def test_probes_miswired_file(tmp_path):
    result, probes = write_probes(tmp_path, CASES / "ota_extracted_miswired.spice")
    assert result.returncode != 0
    assert "xdut.xota.x20 (pmos, drain o3n, gate x2n, source vdd)" in result.stderr
    assert not probes.exists()


def test_probes_missing_netlist(tmp_path):
    result, probes = write_probes(tmp_path, tmp_path / "none.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not probes.exists()
