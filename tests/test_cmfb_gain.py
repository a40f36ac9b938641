"""Measurements of the CMFB gain testbench, on a stand-in with known answers"""

import math
import re
from pathlib import Path

import pytest

import typical_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "cmfb_gain.sp"
STANDIN = ROOT / "tests" / "cases" / "cmfb_standin.spice"

# The stand-in's 250 kohm to vdd lifts vocm above 0.5 V across the 2 kohm feed.
VDD = 1.2
I_VOCM = (VDD - 0.5) / 252e3
VOCM = 0.5 + 2e3 * I_VOCM


def run(folder, gain, offset=0.0):
    """Run the testbench's own lines on the stand-in and return its figures and log."""
    print(f"running bench/cmfb_gain.sp on the stand-in with gain {gain} and offset {offset}")
    lines = DECK.read_text().split("\n")[1:]
    body = "\n".join(f".include {STANDIN}" if line.strip() == ".include ../circuit/cmfb.spice" else line for line in lines)
    assert f".include {STANDIN}" in body
    done = typical_deck.run(folder, "cmfb_gain on the stand-in", [f".param cmfb_gain={gain} cmfb_offset={offset}", body], 120)
    errors = re.findall(r"(?mi)^\s*(?:error\b.*|.*failed!.*)$", done.stdout + done.stderr)
    assert not errors, errors
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)
             if re.fullmatch(r"[-+0-9.eE]+", value)}
    return found, done.stdout


def test_known_gain(tmp_path):
    found, _ = run(tmp_path, 100)
    assert found["cmfb_gain_db"] == pytest.approx(40.0, abs=0.1)
    assert found["cmfb_offset_mv"] == pytest.approx(1000 * (VOCM - 0.5), abs=0.3)
    assert found["cmc_swing_mv"] == pytest.approx(1000, abs=20)
    assert found["cmfb_vocm_ua"] == pytest.approx(I_VOCM * 1e6, rel=0.01)
    assert found["cmfb_idd_ua"] == pytest.approx((VDD / 12e3 + I_VOCM) * 1e6, rel=0.01)


def test_half_the_gain(tmp_path):
    found, _ = run(tmp_path, 50)
    assert found["cmfb_gain_db"] == pytest.approx(20 * math.log10(50), abs=0.1)


def test_wrong_sign_has_no_gain(tmp_path):
    found, log = run(tmp_path, -100)
    assert found["cmfb_gain_db"] == -100
    assert "does not rise" in log


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_offset_both_ways(tmp_path, offset):
    found, _ = run(tmp_path, 100, offset)
    assert found["cmfb_offset_mv"] == pytest.approx(1000 * (VOCM - 0.5 + offset), abs=0.3)
    assert found["cmfb_gain_db"] == pytest.approx(40.0, abs=0.1)


def test_steepest_point_outside_the_sweep(tmp_path):
    _, log = run(tmp_path, 100, 0.1)
    assert "at the end of the sweep" in log
