"""Datasheet results table"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by ledam.datasheet, do not edit by hand -->"
END = "<!-- end of results -->"


def read_rows(configs):
    """Rows of the locked limits and the project's own, in file order, with their corners."""
    rows, corners = [], []
    for path in configs:
        data = tomllib.loads(Path(path).read_text())
        corners += [c["name"] for c in data.get("corner", []) if c["name"] not in corners]
        for spec in data.get("spec", []):
            rows.append(spec)
    if not rows:
        raise ValueError(f"no [[spec]] rows in {', '.join(map(str, configs))}")
    return rows, corners


def read_values(path):
    """Figures by row and place, from a values.csv that signoff wrote."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for record in reader:
            values.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["netlist"]))
    return values


def read_status(path):
    """Status of each row as signoff's table.md gives it, keyed by the row's description."""
    status = {}
    for line in Path(path).read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "---"):
            continue
        status.setdefault(cells[0], cells[7])
    if not status:
        raise ValueError(f"{path}: no rows")
    return status


def limit_text(spec):
    """The row's bar as the specification gives it."""
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']}")
    if "value" in spec:
        parts.append(f"= {spec['value']}")
    return " and ".join(parts) or "printed"


def source(spec):
    """Source named at the end of the row's description, in parentheses."""
    found = re.findall(r"\(([^()]*)\)\s*$", spec.get("about", ""))
    return found[-1] if found else ""


def figure(points):
    """One cell: a single figure, or the range over samples."""
    if not points:
        return ""
    numbers = [value for value, _ in points]
    # Mark figures of an extracted layout; schematic and configured netlists are the default
    netlists = {netlist for _, netlist in points if "extract" in netlist}
    mark = " (" + ", ".join(sorted(netlists)) + ")" if netlists else ""
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}{mark}"
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} runs){mark}"


def table(rows, corners, values, status, run):
    """Markdown table of every row with its figure at each corner."""
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Source | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for spec in rows:
        found = values.get(spec["name"], [])
        cells = []
        for corner in corners:
            points = [(v, n) for where, v, n in found if where == corner or where.startswith(corner + " ")]
            cells.append(figure(points))
        state = status.get(spec.get("about", ""), "not in the run")
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source(spec)} | {state} |")
    lines.append("")
    lines.append(f"Every figure in this table comes from the run {run}.")
    return "\n".join(lines)


def splice(document, text):
    """Replace the results section of the datasheet."""
    if START not in document or END not in document:
        raise ValueError("the datasheet has no results markers")
    head, rest = document.split(START, 1)
    _, tail = rest.split(END, 1)
    return head + START + "\n" + text + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from a signoff run")
    parser.add_argument("spec", help="folder holding the run's table.md and values.csv")
    parser.add_argument("--run", required=True, help="name of the run, as the datasheet cites it")
    parser.add_argument("--config", nargs="+", default=["signoff/ledam.limits.toml", "signoff/ledam.toml"])
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    folder = Path(args.spec)
    print(f"datasheet: reading {folder}", flush=True)
    rows, corners = read_rows(args.config)
    values = read_values(folder / "values.csv")
    status = read_status(folder / "table.md")
    path = Path(args.datasheet)
    path.write_text(splice(path.read_text(), table(rows, corners, values, status, args.run)))
    print(f"datasheet: {len(rows)} rows written to {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
