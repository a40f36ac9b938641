"""Noise contributions of the noise testbench"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "noise_split.py"
CASES = ROOT / "tests" / "cases"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_known_answer():
    # total 7 nV = sqrt(6^2 + 3^2 + 2^2) at the output, 2.5 nV at the input, so the gain is 2.8
    done = run(CASES / "noise_terms_known.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["noise_gain"] == pytest.approx(2.8, rel=1e-4)
    assert found["vn_network_nv"] == pytest.approx(6 / 2.8, rel=1e-4)
    assert found["vn_switch_nv"] == pytest.approx(3 / 2.8, rel=1e-4)
    assert found["vn_ota_nv"] == pytest.approx(2 / 2.8, rel=1e-4)
    assert found["vn_hold_nv"] == pytest.approx(0, abs=1e-9)
    assert found["vn_other_nv"] == pytest.approx(0, abs=1e-9)


def test_extracted_network_split_by_kind():
    # the drawn network's devices are renumbered: two rsil units of 4 nV make the
    # network's 5.66 nV, the switch finger 3 nV, the OTA 2.83 nV, 7 nV in all
    done = run(CASES / "noise_terms_extracted.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["vn_network_nv"] == pytest.approx(32 ** 0.5 / 2.8, rel=1e-4)
    assert found["vn_switch_nv"] == pytest.approx(3 / 2.8, rel=1e-4)
    assert found["vn_ota_nv"] == pytest.approx(8 ** 0.5 / 2.8, rel=1e-4)
    assert found["vn_other_nv"] == pytest.approx(0, abs=1e-9)


def test_summing_node_hold_has_its_own_share():
    # total 10 nV = sqrt(6^2 + 8^2) at the output, 2.5 nV at the input, so the gain is 4
    done = run(CASES / "noise_terms_hold.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["noise_gain"] == pytest.approx(4, rel=1e-4)
    assert found["vn_network_nv"] == pytest.approx(6 / 4, rel=1e-4)
    assert found["vn_hold_nv"] == pytest.approx(8 / 4, rel=1e-4)
    assert found["vn_other_nv"] == pytest.approx(0, abs=1e-9)


def test_garbled_line_fails_with_its_number():
    done = run(CASES / "noise_terms_garbled.txt")
    assert done.returncode != 0
    assert ":3:" in done.stderr and "6.0000#0e-09" in done.stderr


def test_missing_device_fails():
    # the device terms add up to 6.3 nV against a total of 7 nV
    done = run(CASES / "noise_terms_short.txt")
    assert done.returncode != 0
    assert "add up" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "none.txt")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
