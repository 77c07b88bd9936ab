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


def merged(tables):
    """One table of the rows of several, which must share one header."""
    first = table_rows(tables[0])
    rows = list(first)
    for text in tables[1:]:
        more = table_rows(text)
        if more[0] != first[0]:
            raise ValueError("the tables do not share one header")
        rows.extend(more[2:])
    return rows


def render(rows, run):
    header, rule, body = rows[0], rows[1], rows[2:]
    intro = (f"The table below is copied from the `spec/table.md` files of {run}. The benches "
             "that hold integ1 (sampling, mod, conv, startup, swing, noise and the integ1 gain "
             "bench) simulate its netlist extracted from the drawn layout, with every other "
             "block on its schematic, and the other benches simulate schematics only. A row's "
             "Where column names the corner and conditions of its worst value, and its Status "
             "says \"on the schematic\" wherever any block of the bench was simulated from its "
             "schematic. Rows that are not met are listed, with their reasons, in "
             "`signoff/pending`.")
    return "\n".join([textwrap.fill(intro, 88), "", header, rule, *body])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("tables", type=Path, nargs="+")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--run", required=True, help="words that name the run, e.g. 'signoff run on 2026-12-19'")
    options = parser.parse_args(argv)
    readme = options.readme.read_text()
    if START not in readme or END not in readme:
        print(f"{options.readme} has no results markers", file=sys.stderr)
        return 1
    block = f"{START}\n{render(merged([table.read_text() for table in options.tables]), options.run)}\n{END}"
    options.readme.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, readme, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main())
