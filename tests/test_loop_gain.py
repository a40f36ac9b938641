"""Loop-gain arithmetic of the stability testbench"""

import re
from pathlib import Path

import pytest

import typical_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "stability.sp"
CASES = ROOT / "tests" / "cases"


def run(folder, blocks, name):
    """Run the bench's own lines on ideal blocks in place of the circuit files."""
    print(f"running the stability bench on {name}")
    lines = BENCH.read_text().split("\n")[1:]
    body = [line for line in lines if not line.startswith(".include ../circuit/")]
    done = typical_deck.run(folder, f"stability bench on {name}", [".options method=gear reltol=1e-4", blocks, *body], 120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    errors = re.findall(r"(?mi)^\s*error\b.*$", done.stdout + done.stderr)
    return figures, errors


def case(folder, name):
    return run(folder, f".include {CASES / name}", name)


def test_known_answer(tmp_path):
    # hand results are in the case's first lines
    found, errors = case(tmp_path, "loop_known.spice")
    assert not errors
    assert found["pm_main_deg"] == pytest.approx(61.75, abs=0.3)
    assert found["fc_main_mhz"] == pytest.approx(16.84, rel=0.01)
    assert found["dc_main_db"] == pytest.approx(54.19, abs=0.05)
    assert found["pm_cm_out_deg"] == pytest.approx(70.59, abs=0.3)
    assert found["pm_cm_cmc_deg"] == pytest.approx(70.59, abs=0.3)
    assert found["pm_cmfb_deg"] == pytest.approx(70.59, abs=0.3)
    assert found["fc_cm_out_mhz"] == pytest.approx(28.29, rel=0.01)
    assert found["dc_cm_db"] == pytest.approx(59.99, abs=0.05)
    assert found["cin_ota_pf"] == pytest.approx(2.0, rel=0.01)
    assert found["cm_miller_net"] == pytest.approx(0, abs=0.01)
    assert found["kick_decay"] < 0.05


def test_worse_probe_at_cmfb_output(tmp_path):
    found, errors = case(tmp_path, "loop_miller.spice")
    assert not errors
    assert found["pm_cm_out_deg"] == pytest.approx(67.00, abs=0.3)
    assert found["pm_cm_cmc_deg"] == pytest.approx(62.74, abs=0.3)
    assert found["pm_cmfb_deg"] == found["pm_cm_cmc_deg"]
    assert found["fc_cm_cmc_mhz"] == pytest.approx(29.16, rel=0.01)
    assert found["cm_miller_net"] == pytest.approx(0.400, abs=0.005)


def test_worse_probe_at_outputs(tmp_path):
    found, errors = case(tmp_path, "loop_damped.spice")
    assert not errors
    assert found["pm_cm_out_deg"] == pytest.approx(73.31, abs=0.3)
    assert found["pm_cm_cmc_deg"] == pytest.approx(78.60, abs=0.3)
    assert found["pm_cmfb_deg"] == found["pm_cm_out_deg"]
    assert found["cm_miller_net"] < 0.005


def test_growing_kick_gives_no_margin(tmp_path):
    found, errors = case(tmp_path, "loop_unstable.spice")
    assert not errors
    assert found["pm_cm_out_deg"] == pytest.approx(-10.83, abs=0.3)
    assert found["fc_cm_out_mhz"] == pytest.approx(12.14, rel=0.01)
    assert found["kick_decay"] > 1
    assert found["cm_growth"] == 1
    assert found["pm_cmfb_deg"] == 0


def test_open_loop_gives_no_margin(tmp_path):
    found, errors = case(tmp_path, "loop_open.spice")
    assert not errors
    assert found["pm_main_deg"] == 0
    assert found["dc_main_db"] < 0


def test_missing_block_fails(tmp_path):
    text = (CASES / "loop_known.spice").read_text()
    without = re.sub(r"(?ms)^\.subckt ota .*?^\.ends ota\n", "", text)
    assert without != text
    found, errors = run(tmp_path, without, "loop_known.spice without its ota")
    assert errors
    assert "pm_main_deg" not in found
