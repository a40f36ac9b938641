"""Measurements of the testbenches, on an ideal stand-in with known answers"""

import math
import re
from pathlib import Path

import pytest

import typical_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
STANDIN = ROOT / "tests" / "cases" / "bench_standin.spice"

DEFAULTS = {"g00": 1, "g01": 2, "g10": 4, "cubic": 0, "offset": 0, "cmoff": 0, "rise": 1e12, "fall": 1e12,
            "pole": 1e12, "idd": 1e-3, "settle": 1e-9, "ioff": 0, "rpull": 1e9}

# the stand-in's pins end in 1 kohm, behind the testbench's 100 ohm
DIVIDER = 1000 / 1100


def run(folder, bench, **values):
    """Run a testbench's own lines on the stand-in and return its figures."""
    print(f"running bench/{bench}.sp on the stand-in with {values}")
    circuit = ".include ../circuit/hayslew.spice"
    fixture = (BENCH / "fixture.inc").read_text().replace(circuit, f".include {STANDIN}")
    lines = (BENCH / f"{bench}.sp").read_text().split("\n")[1:]
    body = "\n".join(fixture if line.strip() == ".include fixture.inc" else
                     f".include {STANDIN}" if line.strip() == circuit else line for line in lines)
    params = DEFAULTS | values
    lines = [*(f".param {name}={value}" for name, value in params.items()), body]
    done = typical_deck.run(folder, f"{bench} on the stand-in", lines, 300)
    errors = re.findall(r"(?mi)^\s*(?:error\b.*|.*failed!.*)$", done.stdout + done.stderr)
    assert not errors, errors
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def db(value):
    return 20 * math.log10(abs(value))


@pytest.mark.parametrize("gains, worst", [((1.1, 2, 4), 0), ((1, 2, 4.4), 2)])
def test_function_gain_and_worst_code(tmp_path, gains, worst):
    # worst code first, then last, so the largest error is found wherever it stands
    found = run(tmp_path, "function", g00=gains[0], g01=gains[1], g10=gains[2], cmoff=0.003)
    errors = [abs(db(gain) - target) for gain, target in zip(gains, (0, 6, 12))]
    assert errors.index(max(errors)) == worst
    assert found["gain_error_db"] == pytest.approx(max(errors), abs=0.005)
    for code, gain in zip(("00", "01", "10"), gains):
        assert found[f"gain_db_{code}"] == pytest.approx(db(gain), abs=0.005)
        assert found[f"gain_source_db_{code}"] == pytest.approx(db(gain * DIVIDER), abs=0.005)
        assert found[f"vocm_out_mv_{code}"] == pytest.approx(3, abs=0.05)
    assert found["vocm_error_mv"] == pytest.approx(3, abs=0.05)
    assert found["vocm_swing_mv"] == pytest.approx(3, abs=0.05)
    assert found["i_inp_ua"] == pytest.approx(0.1 / 1100 * 1e6, rel=1e-3)
    assert found["polarity_vod_mv"] == pytest.approx(10 * gains[0] * DIVIDER, rel=1e-3)


def test_function_wrong_sign_is_an_error(tmp_path):
    found = run(tmp_path, "function", g01=-2)
    assert found["gain_sign_01"] == -1
    assert found["gain_error_db"] > 100


def test_closed_loop_bandwidth(tmp_path):
    found = run(tmp_path, "closed_loop", pole=7e6)
    assert found["bw_12db_mhz"] == pytest.approx(7, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(50e6, 30e6), (30e6, 50e6)])
def test_slew_lesser_edge(tmp_path, rise, fall):
    # a straight ramp has the same peak and 10-90 % rate
    found = run(tmp_path, "slew", rise=rise, fall=fall)
    assert found["sr_rise_vus"] == pytest.approx(rise / 1e6, rel=0.01)
    assert found["sr_fall_vus"] == pytest.approx(fall / 1e6, rel=0.01)
    assert found["sr_vus"] == pytest.approx(30, rel=0.01)
    assert found["sr_1090_rise_vus"] == pytest.approx(rise / 1e6, rel=0.01)
    assert found["sr_1090_fall_vus"] == pytest.approx(fall / 1e6, rel=0.01)
    assert found["sr_1090_vus"] == pytest.approx(30, rel=0.01)


def test_slew_1090_of_a_pole(tmp_path):
    # A single pole takes tau ln 9 from 10 to 90 %, so its 10-90 % rate is
    # 0.8 step / (tau ln 9), 0.364 of its peak rate step / tau.
    pole = 10e6
    found = run(tmp_path, "slew", pole=pole)
    step = 2 * 0.42 * DIVIDER
    tau = 1 / (2 * math.pi * pole)
    expected = 0.8 * step / (tau * math.log(9)) / 1e6
    assert found["step_v"] == pytest.approx(step, rel=1e-3)
    assert found["sr_1090_rise_vus"] == pytest.approx(expected, rel=0.01)
    assert found["sr_1090_fall_vus"] == pytest.approx(expected, rel=0.01)
    assert found["sr_1090_vus"] == pytest.approx(expected, rel=0.01)
    assert found["sr_vus"] > 2 * expected


@pytest.mark.parametrize("cubic", [0.1, -0.02])
def test_distortion_hd3(tmp_path, cubic):
    # y = x + c x^3 with x = A sin: the fundamental is A + 3cA^3/4, the third c A^3/4
    found = run(tmp_path, "distortion", cubic=cubic)
    amplitude = 4 * 2 * 0.05625 * DIVIDER
    expected = db(cubic * amplitude ** 3 / 4 / (amplitude + 3 * cubic * amplitude ** 3 / 4))
    assert found["hd3_dbc"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("offset", [0.005, -0.003])
def test_offset_referred_to_the_source(tmp_path, offset):
    found = run(tmp_path, "offset", offset=offset)
    assert found["vos_mv"] == pytest.approx(offset * 1e3 / DIVIDER, rel=1e-3)


def test_power(tmp_path):
    found = run(tmp_path, "power", idd=1.25e-3)
    assert found["power_mw"] == pytest.approx(1.2 * 1.25, rel=1e-3)


def test_startup_settling(tmp_path):
    # the stand-in starts when the ramp passes 1.19 V, then settles with 1 us
    found = run(tmp_path, "startup", settle=1e-6, idd=1.6e-3)
    expected = 1.19 / 1.2 - 1 + math.log(0.5 / 0.01)
    assert found["state_ok"] == 1
    assert found["settle_us"] == pytest.approx(expected, abs=0.01)
    assert found["idd_final_ma"] == pytest.approx(1.6, rel=1e-3)


# Each wrong final state settles as fast, and must still fail the row.
@pytest.mark.parametrize("values, reason, value", [
    ({"cmoff": 0.03}, "vocm_final_mv", 30),
    ({"cmoff": -0.03}, "vocm_final_mv", -30),
    ({"offset": 0.06}, "vod_final_mv", 60),
    ({"offset": -0.06}, "vod_final_mv", -60),
    ({"idd": 1.0e-3}, "idd_final_ma", 1.0),
    ({"idd": 2.4e-3}, "idd_final_ma", 2.4),
])
def test_startup_wrong_final_state(tmp_path, values, reason, value):
    found = run(tmp_path, "startup", **({"settle": 1e-6, "idd": 1.6e-3} | values))
    assert found[reason] == pytest.approx(value, rel=0.01)
    assert found["state_ok"] == 0
    assert found["settle_us"] == pytest.approx(19)


def test_startup_state_within_bounds(tmp_path):
    found = run(tmp_path, "startup", settle=1e-6, idd=1.4e-3, cmoff=0.015, offset=0.04)
    assert found["state_ok"] == 1
    assert found["settle_us"] < 10


def test_noise_of_the_pin_terminations(tmp_path):
    # Each 1 kohm termination is divided 100:1100 onto its pin and referred to
    # the source by the same divider, so each gives 0.1 of its 4kTR.
    found = run(tmp_path, "noise")
    boltzmann, kelvin = 1.380649e-23, 300.15
    expected = math.sqrt(2) * 0.1 * math.sqrt(4 * boltzmann * kelvin * 1e3) * 1e9
    assert found["vn_1mhz_nv"] == pytest.approx(expected, rel=0.01)


def test_overload_linear_stand_in_recovers_at_once(tmp_path):
    # the stand-in is linear, so the burst's error ends with the burst
    found = run(tmp_path, "overload")
    assert found["overload_linear_vppd"] == pytest.approx(0.225 * 4 * DIVIDER, rel=1e-3)
    assert found["overload_before_error_v"] < 1e-4
    assert found["overload_recovery_dm_us"] < 0.005
    assert found["overload_recovery_cm_us"] == 0
    assert found["overload_recovery_us"] < 0.005
    assert found["overload_cm_low_v"] == pytest.approx(0.5, abs=1e-4)
    assert found["overload_cm_high_v"] == pytest.approx(0.5, abs=1e-4)


def test_overload_common_mode_judged_on_absolute_values(tmp_path):
    # 12 mV of common-mode offset is out of the band for the whole window,
    # though it is the same in the linear run
    found = run(tmp_path, "overload", cmoff=0.012)
    assert found["overload_recovery_cm_us"] == pytest.approx(3, abs=0.002)
    assert found["overload_recovery_us"] == pytest.approx(3, abs=0.002)
    assert found["overload_recovery_cm_linear_us"] == 0
    assert found["overload_linear_cm_high_v"] == pytest.approx(0.512, abs=1e-4)


def test_overload_slew_limited_stand_in_recovers_late(tmp_path):
    # at 5 V/us the full-scale tone still follows, the burst does not
    found = run(tmp_path, "overload", rise=5e6, fall=5e6)
    assert found["overload_before_error_v"] < 1e-3
    assert 0.05 < found["overload_recovery_dm_us"] < 3
    assert found["overload_recovery_us"] == found["overload_recovery_dm_us"]


def test_overload_without_full_scale_gives_no_figure(tmp_path):
    found = run(tmp_path, "overload", g10=2)
    assert found["overload_linear_vppd"] == pytest.approx(0.225 * 2 * DIVIDER, rel=1e-3)
    assert "overload_recovery_us" not in found


# The stand-in draws ioff with pd high, and an open pin rests at vdd through
# its pull-up; after pd falls the outputs rise from 0 V with the settle time
# constant, so they are 10 mV from 0.5 V after settle*ln(50).
def test_power_down_current_and_wake(tmp_path):
    found = run(tmp_path, "power_down", settle=0.2e-6, idd=1.6e-3, ioff=0.3e-6)
    for code in ("00", "01", "10"):
        assert found[f"pd_current_ua_high_{code}"] == pytest.approx(0.3, rel=1e-3)
        assert found[f"pd_current_ua_open_{code}"] == pytest.approx(0.3, rel=1e-3)
        # the pins' 0.4 V terminations lift the input common mode by 100 mV / 11
        assert found[f"pd_output_mv_{code}"] == pytest.approx(300 + 100 / 11, abs=0.1)
    assert found["pd_current_ua"] == pytest.approx(0.3, rel=1e-3)
    assert found["pd_wake_us"] == pytest.approx(0.2 * math.log(50), abs=0.01)
    assert found["pd_output_shift_mv"] == pytest.approx(0, abs=0.01)


# An open pin with no pull-up sits low, so that channel stays on.
def test_power_down_open_pin_without_pull_up(tmp_path):
    found = run(tmp_path, "power_down", settle=0.2e-6, idd=1.6e-3, ioff=0.3e-6, rpull=1e15)
    assert found["pd_current_ua_high_00"] == pytest.approx(0.3, rel=1e-3)
    assert found["pd_current_ua_open_00"] == pytest.approx(1600, rel=1e-3)
    assert found["pd_current_ua"] == pytest.approx(1600, rel=1e-3)


# A wake slower than the run, and a working state that the startup testbench
# would refuse, both read as the whole run after the edge.
@pytest.mark.parametrize("values", [{"settle": 1e-6, "idd": 1.6e-3}, {"settle": 0.2e-6, "idd": 1.0e-3},
                                    {"settle": 0.2e-6, "idd": 1.6e-3, "cmoff": 0.03}])
def test_power_down_wake_fails(tmp_path, values):
    found = run(tmp_path, "power_down", **values)
    assert found["pd_wake_us"] == pytest.approx(3)
