#!/usr/bin/env python3
# =============================================================================
# readme_results.py   Writes the results table of README.md from a run
# =============================================================================

import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

START, END = "<!-- results: written by scripts/readme_results.py -->", "<!-- end of results -->"
SHEET_START, SHEET_END = ".. results: written by scripts/readme_results.py", ".. end of results"

# Source of a figure, by the bench that prints it or by the figure itself
EXTRACTED = {"sampling", "mod", "conv", "startup", "swing", "noise", "integ1", "model"}
SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow": "routed layout, OpenROAD",
}
FIGURE_SOURCES = {
    f"mod.{name}": "model against transistors, extracted integ1"
    for name in ("x2_rms_error_pct", "leak_difference_pct", "transfer_error_pct")
}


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


def status_of(status, bench):
    """signoff's status, naming the extracted block where the bench held one."""
    if bench in EXTRACTED and " on the schematic" in status:
        return status.replace(" on the schematic", ", integ1 extracted")
    return status


def render(rows, run, benches):
    header, rule, body = rows[0], rows[1], rows[2:]
    intro = (f"The table below is copied from the `spec/table.md` files of {run}. The benches "
             "that hold integ1 (sampling, mod, conv, startup, swing, noise, the model's "
             "parameter runs and the integ1 gain bench) simulate its netlist extracted from "
             "the drawn layout, with every other block on its schematic, and the other benches "
             "simulate schematics only. A row's Where column names the corner and conditions of "
             "its worst value, and its Status says which block was extracted, or \"on the "
             "schematic\" where every block of the bench was simulated from its schematic. Rows "
             "that are not met are listed, with their reasons, in `signoff/pending`.")
    lines = []
    for row in body:
        row_cells = cells(row)
        if row_cells[0] not in benches:
            raise ValueError(f"no configuration row has the about text {row_cells[0]!r}")
        row_cells[-1] = status_of(row_cells[-1], benches[row_cells[0]])
        lines.append("| " + " | ".join(row_cells) + " |")
    return "\n".join([textwrap.fill(intro, 88), "", header, rule, *lines])


def config_rows(configs):
    """Every spec row of the configurations and their includes."""
    specs = []
    for config in configs:
        data = tomllib.loads(config.read_text())
        specs += data.get("spec", [])
        include = data.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            specs += tomllib.loads((config.parent.parent / name).read_text()).get("spec", [])
    return specs


def row_benches(configs):
    """Bench of each row's figure, keyed by the row's about text."""
    return {spec.get("about", spec["name"]): spec["figure"].split(".")[0] for spec in config_rows(configs)}


def row_sources(configs):
    """Source of each row's figure, keyed by the row's about text."""
    sources = {}
    for spec in config_rows(configs):
        bench = spec["figure"].split(".")[0]
        if spec["figure"] in FIGURE_SOURCES:
            source = FIGURE_SOURCES[spec["figure"]]
        elif bench in SOURCES:
            source = SOURCES[bench]
        elif bench in EXTRACTED:
            source = "transistors, extracted integ1"
        else:
            source = "transistors, schematic"
        sources[spec.get("about", spec["name"])] = source
    return sources


def cells(row):
    return [cell.strip() for cell in row.strip().strip("|").split("|")]


def render_sheet(rows, run, sources, benches):
    """The results as an RST list-table, with each figure's source."""
    lines = [textwrap.fill(f"The figures below come from {run}.", 88), "",
             ".. list-table:: Specification and project rows", "   :header-rows: 1", ""]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Source", "Status"]
    body = []
    for row in rows[2:]:
        row_cells = cells(row)
        if row_cells[0] not in sources:
            raise ValueError(f"no configuration row has the about text {row_cells[0]!r}")
        about, limit, worst, unit, where, _, _, status = row_cells
        body.append([about, limit, worst, unit, where, sources[about], status_of(status, benches[about])])
    for entry in [header] + body:
        lines.append(f"   * - {entry[0] or ' '}")
        lines += [f"     - {value or ' '}" for value in entry[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("tables", type=Path, nargs="+")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--run", required=True, help="words that name the run, e.g. 'signoff run on 2026-12-19'")
    parser.add_argument("--datasheet", type=Path, help="also write the table into this RST file")
    parser.add_argument("--configs", type=Path, nargs="+", default=sorted(Path("signoff").glob("*.toml")))
    options = parser.parse_args(argv)
    readme = options.readme.read_text()
    if START not in readme or END not in readme:
        print(f"{options.readme} has no results markers", file=sys.stderr)
        return 1
    rows = merged([table.read_text() for table in options.tables])
    configs = [config for config in options.configs if not config.name.endswith(".limits.toml")]
    benches = row_benches(configs)
    block = f"{START}\n{render(rows, options.run, benches)}\n{END}"
    if options.datasheet:
        sheet = options.datasheet.read_text()
        if SHEET_START not in sheet or SHEET_END not in sheet:
            print(f"{options.datasheet} has no results markers", file=sys.stderr)
            return 1
        table = f"{SHEET_START}\n\n{render_sheet(rows, options.run, row_sources(configs), benches)}\n\n{SHEET_END}"
        options.datasheet.write_text(re.sub(re.escape(SHEET_START) + ".*?" + re.escape(SHEET_END),
                                            lambda _: table, sheet, flags=re.S))
    options.readme.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, readme, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main())
