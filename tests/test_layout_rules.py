"""Known answers of layout/rules.py on small layouts drawn here"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# the layouts go through KLayout's own writer, which only the kit's Python has
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("rules_case")
for number, datatype, x1, y1, x2, y2 in json.load(open(sys.argv[1])):
    box = db.DBox(x1, y1, x2, y2)
    cell.shapes(layout.layer(number, datatype)).insert(box)
layout.write(sys.argv[2])
"""


def draw(folder, name, boxes):
    """Write the boxes, each (layer, x1, y1, x2, y2) in um, as one top cell."""
    listing = folder / f"{name}.json"
    listing.write_text(json.dumps([[*layer, *corners] for layer, *corners in boxes]))
    gds = folder / f"{name}.gds"
    done = subprocess.run([PYTHON_EXE, "-c", DRAW, str(listing), str(gds)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return gds


def run(*arguments):
    print(f"running layout/rules.py {' '.join(str(argument) for argument in arguments)}")
    return subprocess.run([PYTHON_EXE, str(RULES), *map(str, arguments)], capture_output=True, text=True, timeout=120)


def figures(gds):
    done = run(gds)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def tie(x, y):
    """A 1 um substrate tie, P+ Activ outside any well."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def nplus(x, y):
    return [(ACTIV, x, y, x + 1, y + 1)]


def pair(layer, x, y, width, gap, run, other=0.16):
    """A line of the width and, to its right, a narrower one at the gap over the run, both upright."""
    return [(layer, x, y, x + width, y + run), (layer, x + width + gap, y, x + width + gap + other, y + run)]


# latch-up

def test_latchup_inside_and_outside(tmp_path):
    inside = figures(draw(tmp_path, "lub19", tie(0, 0) + nplus(19, 0)))
    assert inside["lub_worst_um"] == pytest.approx(19.0, abs=0.02)
    assert inside["lub_violations"] == 0
    outside = figures(draw(tmp_path, "lub21", tie(0, 0) + nplus(21, 0)))
    assert outside["lub_worst_um"] == pytest.approx(21.0, abs=0.02)
    assert outside["lub_violations"] == 1


@pytest.mark.parametrize("order", ["near_left", "near_right"])
def test_latchup_worst_in_both_orders(tmp_path, order):
    near, far = (-19, 21) if order == "near_left" else (21, -19)
    boxes = tie(0, 0) + nplus(near, 0) + nplus(far, 0)
    found = figures(draw(tmp_path, order, boxes))
    assert found["lub_worst_um"] == pytest.approx(21.0, abs=0.02)
    assert found["lub_violations"] == 1


def test_latchup_diagonal_is_euclidean(tmp_path):
    # far corner at (15, 15) from the tie's corner: 21.2 um, though each axis is 15
    found = figures(draw(tmp_path, "lub_diagonal", tie(0, 0) + nplus(15, 15)))
    assert found["lub_worst_um"] == pytest.approx(15 * 2 ** 0.5, abs=0.02)
    assert found["lub_violations"] == 1


def test_latchup_ignores_wells(tmp_path):
    # N+ in a well is no latch-up case, and P+ in a well is no substrate tie
    boxes = tie(0, 0) + nplus(19, 0) + nplus(60, 0) + [(NWELL, 55, -5, 70, 5)]
    assert figures(draw(tmp_path, "lub_well", boxes))["lub_worst_um"] == pytest.approx(19.0, abs=0.02)
    boxes = tie(0, 0) + nplus(19, 0) + [(NWELL, 12, -5, 16, 5), (ACTIV, 13, 0, 14, 1), (PSD, 12.5, -0.5, 14.5, 1.5)]
    assert figures(draw(tmp_path, "lub_well_tie", boxes))["lub_worst_um"] == pytest.approx(19.0, abs=0.02)


def test_latchup_without_ties(tmp_path):
    done = run(draw(tmp_path, "lub_no_tie", nplus(0, 0)))
    assert done.returncode == 0, done.stdout
    assert "lub_worst_um = inf" in done.stdout
    assert "lub_violations = 1" in done.stdout


# wide-line spacing, each rule just inside and just outside its limit

# name, layer, limit, a width that counts, a run that counts
CASES = [
    ("m1e", METAL[1], 0.22, 0.5, 2.0),
    ("m1f", METAL[1], 0.6, 11.0, 11.0),
    *[(f"m{n}e", METAL[n], 0.24, 0.5, 2.0) for n in range(2, 6)],
    *[(f"m{n}f", METAL[n], 0.6, 11.0, 11.0) for n in range(2, 6)],
    ("tm2br", TOPMETAL2, 5.0, 6.0, 51.0),
]


@pytest.mark.parametrize("name, layer, limit, width, length", CASES, ids=[case[0] for case in CASES])
def test_spacing_inside_and_outside(tmp_path, name, layer, limit, width, length):
    other = width if name.endswith("f") or name == "tm2br" else 0.2
    step = 0.02 if limit < 1 else 0.2
    inside = figures(draw(tmp_path, f"{name}_in", pair(layer, 0, 0, width, limit + step / 2, length, other)))
    assert inside[f"{name}_violations"] == 0
    assert inside[f"{name}_margin_um"] == pytest.approx(step / 2, abs=0.002)
    outside = figures(draw(tmp_path, f"{name}_out", pair(layer, 0, 0, width, limit - step / 2, length, other)))
    assert outside[f"{name}_violations"] == 1
    assert outside[f"{name}_margin_um"] == pytest.approx(-step / 2, abs=0.002)


@pytest.mark.parametrize("order", ["close_first", "close_last"])
def test_spacing_worst_in_both_orders(tmp_path, order):
    gaps = [0.20, 0.30] if order == "close_first" else [0.30, 0.20]
    boxes = pair(METAL[1], 0, 0, 0.5, gaps[0], 2.0) + pair(METAL[1], 10, 0, 0.5, gaps[1], 2.0)
    found = figures(draw(tmp_path, order, boxes))
    assert found["m1e_violations"] == 1
    assert found["m1e_margin_um"] == pytest.approx(-0.02, abs=0.002)


def test_spacing_needs_width_and_run(tmp_path):
    # exactly 0.3 um wide, or exactly 1 um of run, is not enough for M1.e
    boxes = pair(METAL[1], 0, 0, 0.3, 0.2, 2.0) + pair(METAL[1], 10, 0, 0.5, 0.2, 1.0)
    found = figures(draw(tmp_path, "m1e_short", boxes))
    assert found["m1e_violations"] == 0
    boxes = pair(METAL[1], 0, 0, 0.31, 0.2, 2.0) + pair(METAL[1], 10, 0, 0.5, 0.2, 1.1)
    found = figures(draw(tmp_path, "m1e_long", boxes))
    assert found["m1e_violations"] == 2
    assert found["spacing_violations"] == 2


def test_spacing_of_narrow_lines_is_left_to_the_deck(tmp_path):
    found = figures(draw(tmp_path, "narrow", pair(METAL[2], 0, 0, 0.2, 0.21, 5.0, 0.2)))
    assert found["m2e_violations"] == 0
    assert "m2e_margin_um" not in found


# inputs that must fail

def test_missing_gds(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no such GDS" in done.stdout


def test_garbled_gds(tmp_path):
    good = draw(tmp_path, "good", tie(0, 0))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:40] + bytes(range(256)) * 4)
    done = run(garbled)
    assert done.returncode != 0
    assert "failed" in done.stdout


def test_text_is_no_gds(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("this is not a layout\n")
    assert run(text).returncode != 0


def test_missing_top_cell(tmp_path):
    gds = draw(tmp_path, "named", tie(0, 0))
    done = run(gds, "--top", "cmfb")
    assert done.returncode != 0
    assert "holds no cell cmfb" in done.stdout
