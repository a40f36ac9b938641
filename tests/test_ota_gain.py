"""The OTA gain testbench on an ideal stand-in with a known gain"""

import math
import re
from pathlib import Path

import pytest

import typical_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "ota_gain.sp"
STANDIN = ROOT / "tests" / "cases" / "ota_standin.spice"

DEFAULTS = {"gain": 1000, "pole": 1e4, "sign": 1, "stuck": 0}


def run(folder, **values):
    """Run the testbench's own lines on the stand-in and return its figures."""
    print(f"running bench/ota_gain.sp on the stand-in with {values}")
    lines = DECK.read_text().split("\n")[1:]
    body = "\n".join(f".include {STANDIN}" if line.startswith(".include") else line for line in lines)
    params = DEFAULTS | values
    deck = [*(f".param {name}={value}" for name, value in params.items()), body]
    done = typical_deck.run(folder, "ota_gain on the stand-in", deck, 120)
    errors = re.findall(r"(?mi)^\s*(?:error\b.*|.*failed!.*)$", done.stdout + done.stderr)
    assert not errors, errors
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


@pytest.mark.parametrize("gain", [1000, 3000])
def test_gain_of_a_known_amplifier(tmp_path, gain):
    found = run(tmp_path, gain=gain)
    assert found["ota_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert found["ota_ugf_mhz"] == pytest.approx(gain * 1e4 / 1e6, rel=0.02)
    assert found["ota_cmc_v"] == pytest.approx(0.48, abs=1e-3)


def test_inverted_output_fails(tmp_path):
    found = run(tmp_path, sign=-1)
    assert found["ota_gain_db"] == -100


def test_dead_outputs_fail(tmp_path):
    found = run(tmp_path, stuck=1)
    assert found["ota_gain_db"] == -100
    assert "ota_ugf_mhz" not in found
