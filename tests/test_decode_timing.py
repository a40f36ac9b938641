"""Load on the gain decoder's outputs, on a stand-in with known capacitors"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import decode_timing  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "decode_load_standin.spice"
KNOWN = {"sel0": (1.8e-12, "pd"), "sel6": (1.5e-12, "01"), "sel12": (0.2e-12, "00"),
         "pdo": (0.3e-12, "00"), "pdb": (0.35e-12, "00")}


def measure(folder, top=STANDIN):
    header = folder / "header.spice"
    header.write_text("* stand-in header\n")
    print(f"measuring the stand-in's loads in {folder}")
    return decode_timing.measure_loads(folder, header, STANDIN, top, 1.2, "stand-in")


def test_known_loads_and_their_states(tmp_path):
    # the largest of sel0 comes last, of sel6 second and of pdb first
    loads = measure(tmp_path)
    worst = decode_timing.worst_loads(loads)
    for output, (load, state) in KNOWN.items():
        assert worst[output][0] * 1e12 == pytest.approx(load * 1e12, rel=0.01), output
        if output not in ("sel12", "pdo"):
            assert worst[output][1] == state, output
    assert loads["sel0", "00"] * 1e12 == pytest.approx(1.5, rel=0.01)
    assert loads["sel6", "pd"] * 1e12 == pytest.approx(0.4, rel=0.01)


def test_load_constraints(tmp_path):
    path = tmp_path / "loads.tcl"
    decode_timing.write_load_constraints(path, {"sel0": (1.594e-12, "00"), "pdb": (0.25e-12, "pd")})
    lines = path.read_text().splitlines()
    assert "set_load -pin_load 1.5940 [get_ports {sel0}]" in lines
    assert "set_load -pin_load 0.2500 [get_ports {pdb}]" in lines


def log_text(skip=None, value="1e-12", common="0.5"):
    lines = []
    for state in decode_timing.STATES:
        lines.append(f"common_{state} = {common}")
        for output in decode_timing.OUTPUTS:
            name = f"load_{output}_{state}"
            if name != skip:
                lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def test_log_is_read():
    loads = decode_timing.read_loads(log_text(), "known", 0.5)
    assert len(loads) == len(decode_timing.STATES) * len(decode_timing.OUTPUTS)
    assert loads["pdb", "pd"] == 1e-12


@pytest.mark.parametrize("text", [log_text(skip="load_sel6_10"), log_text(value="nan"), log_text(value="-1e-12"),
                                  log_text(value="1e-12x"), log_text(common="0.2"), ""])
def test_garbled_log_fails(text):
    with pytest.raises(decode_timing.BenchError):
        decode_timing.read_loads(text, "garbled", 0.5)


def test_top_without_decoder_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(STANDIN.read_text().replace("XDECODE", "* XDECODE"))
    with pytest.raises(decode_timing.BenchError, match="0 gain decoders"):
        measure(tmp_path, top)


def test_unloaded_output_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(STANDIN.read_text().replace("XLOAD sel0 sel6", "XLOAD sel0x sel6"))
    with pytest.raises(decode_timing.BenchError, match="sel0 .* reaches no other block"):
        measure(tmp_path, top)


@pytest.mark.parametrize("text", ["max capacitance violations 0\n", "max capacitance violations x\nmax slew violations 0\n"])
def test_garbled_violations_fail(text):
    with pytest.raises(decode_timing.BenchError):
        decode_timing.read_violations(text, "garbled")


def test_missing_flow_results_fail(tmp_path):
    with pytest.raises(decode_timing.BenchError, match="run make flow first"):
        decode_timing.time_decoder(tmp_path, tmp_path / "missing", {"sel0": (1e-12, "00")})
