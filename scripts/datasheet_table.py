"""Electrical table of the datasheet from one sign-off run"""

import argparse
import csv
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = "<!-- electrical table: written by scripts/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of electrical table -->"

# Where each bench's figures come from: the drawn core is simulated extracted in every run that contains it
SOURCES = {
    "model": "model, from block runs with the core extracted",
    "logic": "RTL in Icarus",
    "flow": "routed netlist, OpenSTA",
    "whole_logic": "schematic, core extracted, ikat_ctrl RTL in d_cosim",
    "bgcore": "extracted layout",
    "ea": "extracted layout",
}
WITH_CORE = "schematic, core extracted"
WITHOUT_CORE = {"divider", "comparator", "bias"}


def rows_of(config):
    """The [[spec]] rows of a configuration and of the limits file it includes, by name."""
    text = tomllib.loads(config.read_text())
    rows = {}
    if "include" in text:
        rows.update(rows_of(ROOT / text["include"]))
    for row in text.get("spec", []):
        rows[row["name"]] = row
    return rows


def values(run):
    table = run / "spec" / "values.csv"
    if not table.is_file():
        raise SystemExit(f"datasheet_table: no {table}")
    found = {}
    with open(table, newline="") as lines:
        for line in csv.DictReader(lines):
            found.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return found


def typical(points):
    """The figure at tt and 27 C, or at tt alone, or None."""
    for where, value in points:
        if where in ("tt", "tt temp=27"):
            return value
    return None


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"{low:g}"
        return f"{low:g} to {high:g}" if low != -high else f"±{high:g}"
    if low is not None:
        return f"≥ {low:g}"
    return f"≤ {high:g}"


def source(row):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return "schematic" if bench in WITHOUT_CORE else WITH_CORE


def number(value, unit=""):
    if value is None:
        return ""
    return f"{value:.4f}" if unit == "V" else f"{value:.4g}"


def table(configs, runs):
    lines = ["| Row | Figure | Min | Typ | Max | Limit | Unit | Source |", "|---|---|---|---|---|---|---|---|"]
    for config, run in zip(configs, runs):
        rows, found = rows_of(config), values(run)
        for name, row in rows.items():
            points = found.get(name)
            if not points:
                lines.append(f"| {name} | {row.get('about', '')} | | | | {limit(row)} | {row.get('unit', '')} | not run |")
                continue
            numbers = [value for _, value in points]
            stretch = " (stretch)" if row.get("stretch") else ""
            unit = row.get("unit", "")
            lines.append(f"| {name}{stretch} | {row.get('about', '')} | {number(min(numbers), unit)} | "
                         f"{number(typical(points), unit)} | {number(max(numbers), unit)} | {limit(row)} | "
                         f"{row.get('unit', '')} | {source(row)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", required=True, help="the run named above the table")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), help="signoff's output folder")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()
    configs = [ROOT / "signoff" / "ikat.toml", ROOT / "signoff" / "ikat_core.toml"]
    runs = [pathlib.Path(arguments.runs) / config.stem for config in configs]
    text = "\n".join([BEGIN, "", f"Figures from {arguments.source}.", "", table(configs, runs), "", END])
    datasheet = pathlib.Path(arguments.datasheet)
    old = datasheet.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(old):
        raise SystemExit(f"datasheet_table: {datasheet} has no electrical table markers")
    datasheet.write_text(pattern.sub(lambda _: text, old))
    print(f"datasheet_table: wrote the electrical table of {datasheet}", flush=True)


if __name__ == "__main__":
    main()
