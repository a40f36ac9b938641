"""Readers and figures of the datasheet curves"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "curves.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

GAIN_COLUMNS = ("frequency", "gain_00", "gain_01", "gain_10")


def pole_table(path, pole):
    # one pole under 12 dB, 40 points a decade from 10 kHz to 300 MHz
    with open(path, "w") as handle:
        handle.write(" frequency      gain_00        gain_01        gain_10       \n")
        for index in range(180):
            frequency = 1e4 * 10 ** (index / 40)
            gain = 12 - 10 * math.log10(1 + (frequency / pole) ** 2)
            handle.write(f" {frequency:.7e} {gain - 12: .7e} {gain - 6: .7e} {gain: .7e} \n")
    return path


def two_tone_samples(parts, count=400, step=5e-9):
    time = [index * step for index in range(count)]
    values = [sum(amplitude * math.sin(2 * math.pi * frequency * moment + phase)
                  for amplitude, frequency, phase in parts) for moment in time]
    return time, values


def test_bandwidth_of_a_known_pole(tmp_path):
    table = curves.read_table(pole_table(tmp_path / "gain.txt", 8e6), GAIN_COLUMNS)
    print("bandwidth of an 8 MHz pole:", curves.bandwidth(table["frequency"], table["gain_10"]))
    assert curves.bandwidth(table["frequency"], table["gain_10"]) == pytest.approx(8e6, rel=0.01)
    assert curves.bandwidth(table["frequency"], table["gain_00"]) == pytest.approx(8e6, rel=0.01)


def test_bandwidth_tells_poles_apart(tmp_path):
    low = curves.read_table(pole_table(tmp_path / "low.txt", 4e6), GAIN_COLUMNS)
    high = curves.read_table(pole_table(tmp_path / "high.txt", 16e6), GAIN_COLUMNS)
    assert curves.bandwidth(low["frequency"], low["gain_10"]) == pytest.approx(4e6, rel=0.01)
    assert curves.bandwidth(high["frequency"], high["gain_10"]) == pytest.approx(16e6, rel=0.01)


def test_gain_of_another_code_fails():
    curves.check_gain("10", 11.7)
    curves.check_gain("00", -0.3)
    with pytest.raises(curves.TableError, match="code 10"):
        curves.check_gain("10", 6.0)
    with pytest.raises(curves.TableError, match="code 01"):
        curves.check_gain("01", 12.0)


def test_spot_value_between_points():
    frequency = [1e5, 1e6, 1e7]
    assert curves.log_interpolate(frequency, [10.0, 20.0, 40.0], 1e6) == pytest.approx(20.0)
    assert curves.log_interpolate(frequency, [10.0, 20.0, 40.0], 10 ** 6.5) == pytest.approx(30.0)
    with pytest.raises(curves.TableError):
        curves.log_interpolate(frequency, [10.0, 20.0, 40.0], 2e7)


def test_flat_gain_has_no_bandwidth():
    frequency = [1e4 * 10 ** (index / 10) for index in range(40)]
    with pytest.raises(curves.TableError, match="never falls"):
        curves.bandwidth(frequency, [12.0] * 40)


@pytest.mark.parametrize("low_product, high_product", [(1e-3, 2e-4), (2e-4, 1e-3)])
def test_two_tone_takes_the_worse_product(low_product, high_product):
    # tones of 0.1 V at 1.0 and 1.5 MHz, products at 0.5 and 2.0 MHz, over 2 us
    parts = [(0.1, 1.0e6, 0.0), (0.1, 1.5e6, 0.3), (low_product, 0.5e6, 1.1), (high_product, 2.0e6, 0.7)]
    time, values = two_tone_samples(parts)
    found = curves.two_tone(time, values, 1.0e6, 1.5e6)
    assert found["tone_low_v"] == pytest.approx(0.1, rel=1e-6)
    assert found["tone_high_v"] == pytest.approx(0.1, rel=1e-6)
    assert found["im3_low_v"] == pytest.approx(low_product, rel=1e-4)
    assert found["im3_high_v"] == pytest.approx(high_product, rel=1e-4)
    assert found["im3_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_two_tone_over_the_smaller_tone():
    parts = [(0.1, 1.0e6, 0.0), (0.05, 1.5e6, 0.3), (1e-3, 0.5e6, 1.1)]
    time, values = two_tone_samples(parts)
    assert curves.two_tone(time, values, 1.0e6, 1.5e6)["im3_dbc"] == pytest.approx(-33.98, abs=0.01)


def test_window_refuses_a_short_record():
    time, values = two_tone_samples([(0.1, 1.0e6, 0.0)], count=100)
    with pytest.raises(curves.TableError, match="cover"):
        curves.window(time, values, 0, 2e-6)


def test_garbled_number_fails_with_its_line():
    with pytest.raises(curves.TableError, match=r":4: '5.9966O19e\+00'"):
        curves.read_table(CASES / "curve_gain_garbled.txt", GAIN_COLUMNS)


def test_short_row_fails():
    with pytest.raises(curves.TableError, match=":3: 3 fields"):
        curves.read_table(CASES / "curve_gain_short_row.txt", GAIN_COLUMNS)


def test_repeated_time_fails():
    with pytest.raises(curves.TableError, match="does not ascend"):
        curves.read_table(CASES / "curve_step_descending.txt", ("time", "vod"))


def test_wrong_header_fails():
    with pytest.raises(curves.TableError, match="header"):
        curves.read_table(CASES / "curve_gain_garbled.txt", ("frequency", "gain_00", "gain_01"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(curves.TableError, match="missing"):
        curves.read_table(tmp_path / "absent.txt", GAIN_COLUMNS)


def test_record_with_nan_fails():
    with pytest.raises(curves.TableError, match="sr_vus is nan"):
        curves.read_table(CASES / "slew_load_garbled.csv",
                          ("source", "corner", "load_pf", "sr_vus", "sr_1090_vus"),
                          text_columns=2, ascending=False)


def test_script_exits_non_zero_on_a_garbled_wave(tmp_path):
    wave = tmp_path / "wave.txt"
    time, values = two_tone_samples([(0.1, 1.0e6, 0.0), (0.1, 1.5e6, 0.3)], count=401)
    lines = [f" {moment:.7e} {value: .7e} " for moment, value in zip(time, values)]
    lines[150] = lines[150].replace("e-", "x-", 1)
    wave.write_text(" time           vod           \n" + "\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "two-tone", "--wave", str(wave),
                           "--records", str(tmp_path), "--start", "0", "--length", "2e-6",
                           "--low", "1e6", "--high", "1.5e6"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert not (tmp_path / "two_tone.csv").exists()


def test_script_writes_the_known_two_tone(tmp_path):
    wave = tmp_path / "wave.txt"
    parts = [(0.1, 1.0e6, 0.0), (0.1, 1.5e6, 0.3), (1e-3, 0.5e6, 1.1), (2e-4, 2.0e6, 0.7)]
    time, values = two_tone_samples(parts, count=401)
    lines = [f" {moment:.7e} {value: .7e} " for moment, value in zip(time, values)]
    wave.write_text(" time           vod           \n" + "\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "two-tone", "--wave", str(wave),
                           "--records", str(tmp_path), "--start", "0", "--length", "2e-6",
                           "--low", "1e6", "--high", "1.5e6", "--tone", "0.1"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    assert "im3_dbc = -40" in done.stdout
    names, numbers = (tmp_path / "two_tone.csv").read_text().splitlines()
    assert float(numbers.split(",")[names.split(",").index("im3_dbc")]) == pytest.approx(-40, abs=0.01)


def test_script_refuses_tones_at_the_wrong_level(tmp_path):
    wave = tmp_path / "wave.txt"
    time, values = two_tone_samples([(0.05, 1.0e6, 0.0), (0.05, 1.5e6, 0.3)], count=401)
    lines = [f" {moment:.7e} {value: .7e} " for moment, value in zip(time, values)]
    wave.write_text(" time           vod           \n" + "\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "two-tone", "--wave", str(wave),
                           "--records", str(tmp_path), "--start", "0", "--length", "2e-6",
                           "--low", "1e6", "--high", "1.5e6", "--tone", "0.1"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not within 10 %" in done.stderr
    assert not (tmp_path / "two_tone.csv").exists()
