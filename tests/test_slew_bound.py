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
#   Imin = min(400 - 200, 200) = 200 uA, SR1 = 2 x 200u / 11.28p = 35.461 V/us.
# Node 2 (x2p): Cs = 50 (xmn3) + 50 + 10 (xmp3l) + 450 (xmp5 gate) = 560 fF,
#   Cf2 = 10 fF, Cf3 = 10 fF + Cm2 = 2.010 pF, so Ceq2 = 2.580 pF.
#   Imin = min(120, 2 x 120 - 120) = 120 uA, SR2 = 240u / 2.58p = 93.023 V/us.
# Node 3 (outn): Cs = 50 (xmp5) + 50 + 10 (xmn5) + 2 pF = 2.110 pF,
#   Cf3 = 2.010 pF, nested Cm1 = 11 pF, so Ceq3 = 15.120 pF.
#   Network: 50 uA DC (390 - 340), swing 0.8 / 4 x 2 / 4 kohm = 100 uA.
#   Rising 2 x 390 - 340 - 50 - 100 = 290 uA, falling 340 + 50 - 100 = 290 uA,
#   SR3 = 580u / 15.12p = 38.360 V/us.
# Bound 35.461 V/us at node 1.
# For 50 V/us: node 1 needs 50e6 x 11.28p / 2 = 282 uA, tail 400 x 282/200
#   = 564 uA; node 2 needs 64.5 uA; node 3 needs 378 uA + 100 uA swing = 478 uA.
def test_known_answer():
    result, figures = run("slew_known.op")
    assert result.returncode == 0, result.stderr
    assert figures["sr_node1_vus"] == pytest.approx(35.461, rel=1e-4)
    assert figures["sr_node2_vus"] == pytest.approx(93.023, rel=1e-4)
    assert figures["sr_node3_vus"] == pytest.approx(38.360, rel=1e-4)
    assert figures["sr_bound_vus"] == pytest.approx(35.461, rel=1e-4)
    assert figures["slowest_node"] == 1


def test_known_answer_target():
    result, figures = run("slew_known.op", "--target", "50e6")
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua"] == pytest.approx(564.0, rel=1e-4)
    assert figures["stage2_ua"] == pytest.approx(64.5, rel=1e-4)
    assert figures["stage3_ua"] == pytest.approx(478.0, rel=1e-4)


# For 30 V/us on slew_node2.op: node 1 needs 30e6 x 12.28p / 2 = 184.2 uA,
#   tail 400 x 184.2/200 = 368.4 uA; node 2 needs 30e6 x 3.08p / 2 = 46.2 uA
#   a side; node 3 needs 271.8 uA + 100 uA swing = 371.8 uA.
def test_unequal_halves_target():
    result, figures = run("slew_node2.op", "--target", "30e6")
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua"] == pytest.approx(368.4, rel=1e-4)
    assert figures["stage2_ua"] == pytest.approx(46.2, rel=1e-4)
    assert figures["stage3_ua"] == pytest.approx(371.8, rel=1e-4)


def test_reports_progress():
    result, _ = run("slew_known.op")
    assert "slew_bound: reading" in result.stdout
    assert "slew_bound: done" in result.stdout


# Each case changes slew_known.op as its title line says.
# ascending: tail 300 uA, stage 3 at 890/840 uA, so SR1 = 300u / 11.28p,
#   SR3 = 2 x (840 + 50 - 100)u / 15.12p.
# descending: tail 1 mA, stage 2 at 80 uA, outp's stage 3 at 290/240 uA
#   (190 uA each edge), outn's as known.
# node2: x2n's stage 2 at 40 uA, Cm2 on x2p 2.5 pF, Cm1 on x1n and outn
#   12 pF, 0.2 pF more on x2n and 1.5 pF more on each output.
#   Ceq1 = 11.28 (x1p), 12.28 pF (x1n), SR1 = 400u / 12.28p = 32.573 V/us.
#   Ceq2 = 0.56 + 0.01 + 2.51 = 3.08 (x2p), 0.76 + 0.01 + 2.01 = 2.78 pF
#   (x2n), so the least current and the largest capacitance come from
#   different halves, SR2 = 80u / 3.08p = 25.974 V/us.
#   Ceq3 = 3.61 + 2.51 + 12 = 18.12 (outn), 3.61 + 2.01 + 11 = 16.62 pF (outp),
#   SR3 = 580u / 18.12p = 32.009 V/us.
@pytest.mark.parametrize("case, rates, slowest", [
    ("slew_ascending.op", (26.596, 93.023, 104.497), 1),
    ("slew_descending.op", (88.652, 62.016, 25.132), 3),
    ("slew_node2.op", (32.573, 25.974, 32.009), 2),
])
def test_slowest_node(case, rates, slowest):
    result, figures = run(case)
    assert result.returncode == 0, result.stderr
    for index, rate in enumerate(rates, start=1):
        assert figures[f"sr_node{index}_vus"] == pytest.approx(rate, rel=1e-4)
    assert figures["sr_bound_vus"] == pytest.approx(min(rates), rel=1e-4)
    assert figures["slowest_node"] == slowest


def test_node_table():
    result, _ = run("slew_node2.op")
    assert result.returncode == 0, result.stderr
    table = {match[1]: (float(match[2]), float(match[3])) for match in
             re.finditer(r"^slew_bound: +\d +(\w+) +(\S+) .* (\S+)$", result.stdout, flags=re.MULTILINE)}
    assert table == {"x1p": (200.0, 11.28), "x1n": (200.0, 12.28), "x2p": (120.0, 3.08),
                     "x2n": (40.0, 2.78), "outn": (290.0, 18.12), "outp": (290.0, 16.62)}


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


# slew_probe.spice holds the named devices, one more sink on o3n, a wire
# load on x1p and the CMFB's capacitor on outp.
def test_probes(tmp_path):
    probes = tmp_path / "probes.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "slew_bound.op", "--write-probes", str(probes),
                             "--netlist", str(CASES / "slew_probe.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = probes.read_text().splitlines()
    assert 'echo "xmp1.cgd = $&@n.xdut.xota.xmp1.nsg13_lv_pmos[cgd]" >> slew_bound.op' in lines
    assert 'echo "xcm2p.c = $&@c.xdut.xota.xcm2p.c1[capacitance]" >> slew_bound.op' in lines
    assert 'echo "outn.c.xdut.xota.xmn7.d.cdd = $&@n.xdut.xota.xmn7.nsg13_lv_nmos[cdd]" >> slew_bound.op' in lines
    assert 'echo "outp.c.xdut.xcmfb.xcxp = $&@c.xdut.xcmfb.xcxp.c1[capacitance]" >> slew_bound.op' in lines
    assert 'echo "x1p.c.xdut.xota.xw1p = $&@c.xdut.xota.xw1p.c1[capacitance]" >> slew_bound.op' in lines
    assert not any("xr1p" in line or "xrp1" in line for line in lines)
    assert lines[-2:] == ['echo "end" >> slew_bound.op', ".endc"]


@pytest.mark.parametrize("wrong, message", [
    ("XMP5 o3p x2p", "xmp5 must have its drain on o3n and its gate on x2p"),
    ("XCM1P outp x1n", "xcm1p must be a cap_cmim between outp and x1p"),
    ("XOTA vgp vgn outp outn outn outp", "does not tie the stage-3 drains"),
])
def test_probes_miswired(tmp_path, wrong, message):
    right = wrong.replace("o3p x2p", "o3n x2p").replace("outp x1n", "outp x1p").replace("outn outp", "outp outn")
    netlist = tmp_path / "slew_miswired.spice"
    netlist.write_text((CASES / "slew_probe.spice").read_text().replace(right, wrong))
    result = subprocess.run([sys.executable, str(SCRIPT), "slew_bound.op", "--write-probes",
                             str(tmp_path / "probes.sp"), "--netlist", str(netlist)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr
