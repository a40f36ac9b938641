# Datasheet results table

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import update_results  # noqa: E402


def rows(values):
    lines = update_results.datasheet_rows([(str(CASES / "results_rows.toml"), str(CASES / values))])
    return {line[0]: line for line in lines}


@pytest.mark.parametrize("values", ["results_values.csv", "results_values_reversed.csv"])
def test_worst_in_both_orders(values):
    table = rows(values)
    assert table["bandwidth at 12 dB"][2:6] == ("4.2", "MHz", "ss_hot", "missed")
    assert table["noise at 1 MHz"][2:6] == ("12.5", "nV/rtHz", "ss_hot", "missed")


def test_sources_and_unmeasured_rows():
    table = rows("results_values.csv")
    assert table["model_slew_error"][5:] == ("met", "model against transistors")
    assert table["bandwidth at 12 dB"][6] == "extracted blocks"
    assert table["flow_violations"][5] == "not measured"


def test_garbled_value_fails():
    with pytest.raises(update_results.ResultsError):
        rows("results_values_garbled.csv")


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("Datasheet\n=========\n")
    code = update_results.main(["--run", "test run", "--datasheet", str(sheet),
                                "--values", str(CASES / "results_rows.toml"), str(CASES / "results_values.csv")])
    assert code == 1


def test_numbers_and_later_configurations():
    assert update_results.number(44546.992) == "44,547"
    assert update_results.number(-80.2913) == "-80.29"
    pair = (str(CASES / "results_rows.toml"), str(CASES / "results_values.csv"))
    lines = update_results.datasheet_rows([pair, pair])
    assert lines[4][0] == "results_rows: bandwidth at 12 dB"


def test_macro_rows_name_the_macro():
    row = {"figure": "function.gain_error_db"}
    assert update_results.source_of(row, "layout", "macro") == "extracted macro"
    assert update_results.source_of(row, "layout", "gain_network") == "drawn block"
    assert update_results.source_of({"figure": "hayslew.area_um2"}, "layout", "macro") == "layout"
