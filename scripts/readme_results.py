#!/usr/bin/env python3
# =============================================================================
# readme_results.py   Writes the results table of README.md from a run
# =============================================================================

import argparse
import re
import sys
import textwrap
from pathlib import Path

START, END = "<!-- results: written by scripts/readme_results.py -->", "<!-- end of results -->"


def table_rows(text):
    rows = [line for line in text.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[1].startswith("|---"):
        raise ValueError("no results table found")
    return rows


def render(rows, run):
    header, rule, body = rows[0], rows[1], rows[2:]
    intro = (f"The table below is copied from `spec/table.md` of {run}. Every figure comes from "
             "the schematic netlists (no block is drawn yet), and a row's Where column names the "
             "corner and conditions of its worst value. Rows that are not met are listed, with "
             "their reasons, in `signoff/pending`.")
    return "\n".join([textwrap.fill(intro, 88), "", header, rule, *body])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", type=Path)
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--run", required=True, help="words that name the run, e.g. 'signoff run on 2026-12-19'")
    options = parser.parse_args(argv)
    readme = options.readme.read_text()
    if START not in readme or END not in readme:
        print(f"{options.readme} has no results markers", file=sys.stderr)
        return 1
    block = f"{START}\n{render(table_rows(options.table.read_text()), options.run)}\n{END}"
    options.readme.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, readme, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main())
