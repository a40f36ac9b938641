#!/usr/bin/env python3
"""Copy the sign-off run's table of results into README.md"""

import argparse
import re
import sys
from pathlib import Path

START = "<!-- results: written by doc/update_results.py -->"
END = "<!-- end of results -->"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="build/signoff/hayslew/spec/table.md", help="spec/table.md of the run")
    parser.add_argument("--run", required=True, help="words that name the run, such as 'CI run of 2026-12-25'")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--source", default="Every figure comes from the schematic.",
                        help="sentence that says which netlists the figures come from")
    args = parser.parse_args()

    table = Path(args.table).read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"update_results: {args.table} is not a table of results")
    readme = Path(args.readme)
    text = readme.read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        sys.exit(f"update_results: {args.readme} needs one pair of result markers")

    # replace what lies between the markers
    block = "\n".join([START, "", f"From the {args.run}. {args.source}", "", table, "", END])
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    readme.write_text(text)
    print(f"update_results: {len(table.splitlines()) - 2} rows written to {args.readme}")


if __name__ == "__main__":
    main()
