#!/usr/bin/env python3
"""Hayslew noise contributions"""

import os
import re
import sys
from pathlib import Path

# The drawn network is flat and renumbered, so its parts are told apart by kind:
# every rsil unit, strings and shunts alike, and every switch finger.
GROUPS = (
    ("network", re.compile(r"^onoise_\w\.xdut\.xnetwork\.\S*\.nr1$")),
    ("switch", re.compile(r"^onoise_\w\.xdut\.xnetwork\.\S*\.nsg13_lv_nmos$")),
    ("hold", re.compile(r"^onoise_\w\.xdut\.xhold\.")),
    ("ota", re.compile(r"^onoise_\w\.xdut\.x(ota|cmfb|bias)\.")),
)
LINE = re.compile(r"^(\S.*?) = (\S+)$")


class BadInput(Exception):
    pass


def read_terms(path):
    """Read 'name = value' lines that ngspice's 'print all' writes for a one-point noise run."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadInput(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        try:
            value = float(match[2]) if match else None
        except ValueError:
            value = None
        if value is None or value != value:
            raise BadInput(f"{path}:{number}: cannot read '{line.strip()}'")
        values.setdefault(match[1], value)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise BadInput(f"{path}: no {name}")
    if values["inoise_spectrum"] <= 0:
        raise BadInput(f"{path}: inoise_spectrum is not positive")
    return values


def split(values):
    """Input-referred noise of each group, in nV/rtHz, and the share left to other devices."""
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)

    # keep device totals; a part of one is its name plus a suffix
    totals = [name for name in names if not any(name.startswith(other + "_") for other in known if other != name)]
    total = values["onoise_spectrum"]
    summed = sum(values[name] ** 2 for name in totals) ** 0.5
    if abs(summed - total) > 0.01 * total:
        raise BadInput(f"device terms add up to {summed:.4g} V/rtHz, not the total {total:.4g}")

    gain = total / values["inoise_spectrum"]
    power = {group: 0.0 for group, _ in GROUPS} | {"other": 0.0}
    for name in totals:
        group = next((group for group, pattern in GROUPS if pattern.match(name)), "other")
        power[group] += values[name] ** 2
    return {group: (share ** 0.5) / gain * 1e9 for group, share in power.items()}, gain


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_terms.txt"
    print(f"reading {path}", file=sys.stderr)
    try:
        shares, gain = split(read_terms(path))
    except BadInput as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    print(f"noise_gain = {gain:.6g}")
    for group, value in shares.items():
        print(f"vn_{group}_nv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
