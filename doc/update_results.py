#!/usr/bin/env python3
"""Copy a sign-off run's results into README.md or the datasheet"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by doc/update_results.py -->"
END = "<!-- end of results -->"
RST_START = ".. results: written by doc/update_results.py"
RST_END = ".. end of results"

# where a row's figure comes from, by its testbench
SOURCES = {
    "model": "model against transistors",
    "logic": "RTL and model",
    "flow": "routed decoder",
    "decode_timing": "routed decoder, extracted load",
}


class ResultsError(Exception):
    pass


def replace_between(text, start, end, block, name):
    if text.count(start) != 1 or text.count(end) != 1:
        raise ResultsError(f"{name} needs one pair of result markers")
    return re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S)


def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes."""
    path = Path(config)
    data = tomllib.loads(path.read_text())
    rows = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += read_rows(name)
    return rows + data.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} is not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise ResultsError(f"{path}: row {record['row']} has no number ({record['value']!r})") from error
            values.setdefault(record["row"], []).append((record["where"], value, record.get("netlist", "")))
    return values


def source_of(row, netlist, config=""):
    if row["figure"].endswith(".area_um2"):
        return "layout"
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if netlist == "layout" and config == "macro":
        return "extracted macro"
    if netlist == "layout":
        return "drawn block"
    return "extracted blocks"


def summarise(row, measured):
    """Worst value, where, least and greatest, and whether the limit holds."""
    least = min(measured, key=lambda item: item[1])
    greatest = max(measured, key=lambda item: item[1])
    if "min" in row:
        worst = least
        met = worst[1] >= row["min"]
    elif "max" in row:
        worst = greatest
        met = worst[1] <= row["max"]
    else:
        worst, met = greatest, None
    return worst, least[1], greatest[1], met


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "no limit"


def number(value):
    return f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def datasheet_rows(configs):
    """Rows of the first configuration, then those of the others under their names."""
    lines = []
    for index, (config, values_path) in enumerate(configs):
        values = read_values(values_path)
        prefix = f"{Path(config).stem}: " if index else ""
        for row in read_rows(config):
            measured = values.get(row["name"])
            about = prefix + row.get("about", row["name"])
            if not measured:
                lines.append((about, limit_text(row), "", row.get("unit", ""), "", "not measured", ""))
                continue
            worst, least, greatest, met = summarise(row, measured)
            status = "measured" if met is None else ("met" if met else "missed")
            if row.get("stretch") and met is not None:
                status += " (stretch)"
            lines.append((about, limit_text(row), number(worst[1]), row.get("unit", ""), worst[0], status,
                          source_of(row, worst[2], Path(config).stem)))
    return lines


def rst_table(lines):
    heads = ("Row", "Limit", "Worst", "Unit", "Where", "Status", "Source")
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [heads, *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="build/signoff/hayslew/spec/table.md", help="spec/table.md of the run")
    parser.add_argument("--run", required=True, help="words that name the run, such as 'CI run of 2026-12-25'")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--source", default="Every figure comes from the schematic.",
                        help="sentence that says which netlists the figures come from")
    parser.add_argument("--datasheet", help="write the rows of each --values pair into this reStructuredText file")
    parser.add_argument("--values", nargs=2, action="append", default=[], metavar=("CONFIG", "VALUES"),
                        help="a configuration and the spec/values.csv of its run, repeatable")
    args = parser.parse_args(argv)

    try:
        if args.datasheet:
            if not args.values:
                raise ResultsError("--datasheet needs at least one --values pair")
            lines = datasheet_rows(args.values)
            block = "\n\n".join([RST_START, f"From the {args.run}. {args.source}", rst_table(lines), RST_END])
            path = Path(args.datasheet)
            path.write_text(replace_between(path.read_text(), RST_START, RST_END, block, args.datasheet))
            print(f"update_results: {len(lines)} rows written to {args.datasheet}")
            return 0

        table = Path(args.table).read_text().strip()
        if not table.startswith("| Row |"):
            raise ResultsError(f"{args.table} is not a table of results")
        readme = Path(args.readme)
        block = "\n".join([START, "", f"From the {args.run}. {args.source}", "", table, "", END])
        readme.write_text(replace_between(readme.read_text(), START, END, block, args.readme))
        print(f"update_results: {len(table.splitlines()) - 2} rows written to {args.readme}")
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"update_results: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
