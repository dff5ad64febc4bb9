#!/usr/bin/env python3
"""Datasheet table

Writes the datasheet's table of characteristics (minimum, typical and
maximum over the corners of each row) from the values.csv that the last
`signoff run` of signoff/homingwake.toml left, between the table markers of
doc/datasheet.rst.
"""
import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = ".. datasheet table: written by tools/datasheet_table.py"
END = ".. end of datasheet table"

# Sources of the figures that do not come from a netlist of hw_rx
SOURCES = {
    "model_sens": "model against extracted core",
    "wake": "model with the RTL in d_cosim",
    "logic_reset": "RTL in Icarus",
    "flow": "routed gate-level netlist",
}


def rows_of(config):
    """Return {row name: (about, limit text, unit, stretch, bench)} from a configuration and its includes."""
    rows = {}
    data = tomllib.loads(config.read_text())
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(rows_of(ROOT / include))
    for spec in data.get("spec", []):
        limit = []
        if "min" in spec:
            limit.append(f"at least {spec['min']:g}")
        if "max" in spec:
            limit.append(f"at most {spec['max']:g}")
        rows[spec["name"]] = (spec.get("about", spec["name"]), ", ".join(limit), spec.get("unit", ""),
                              spec.get("stretch", False), spec["figure"].split(".")[0])
    return rows


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return None if math.isnan(value) else value


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", required=True)
    parser.add_argument("--config", default=str(ROOT / "signoff/homingwake.toml"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.rst"))
    parser.add_argument("--commit", help="commit that the run measured (default: HEAD)")
    arguments = parser.parse_args()

    values = Path(arguments.values)
    if not values.is_file():
        sys.exit(f"datasheet-table: no {values}; run signoff first")
    rows = rows_of(Path(arguments.config))
    with values.open() as handle:
        records = list(csv.DictReader(handle))
    if not records:
        sys.exit(f"datasheet-table: {values} holds no values")

    # Group each row's values by its condition
    groups = {}
    for record in records:
        name = record["row"]
        if name not in rows:
            sys.exit(f"datasheet-table: row {name} of {values} is not in {arguments.config}")
        where = record["where"].replace(",", " ").split()
        corner = where[0] if where else ""
        condition = " ".join(part for part in where[1:] if "=" in part)
        groups.setdefault((name, condition), []).append((corner, number(record["value"]), record))

    print("datasheet-table: reading " + str(values), flush=True)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Condition",
             "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Limit", "     - Source"]
    for (name, condition), entries in groups.items():
        about, limit, unit, stretch, bench = rows[name]
        numbers = [value for _, value, _ in entries if value is not None]
        typical = [value for corner, value, _ in entries if corner == "tt" and value is not None]
        if any(corner != "tt" for corner, _, _ in entries) or len(entries) > 1:
            low = f"{min(numbers):.4g}" if numbers else "none"
            high = f"{max(numbers):.4g}" if numbers else "none"
        else:
            low = high = ""
        typ = f"{typical[0]:.4g}" if len(typical) == 1 else ""
        corners = sorted({corner for corner, _, _ in entries})
        # signoff calls the mix of the extracted hw_core and the other blocks' schematics "schematic"
        netlist = entries[0][2].get("netlist", "")
        source = SOURCES.get(bench) or ("extracted core" if netlist == "schematic" else netlist)
        where = ", ".join(corners) + (f", {condition}" if condition else "")
        label = about + (" (stretch)" if stretch and "stretch" not in about else "")
        lines += [f"   * - {label}", f"     - {where}", f"     - {low}", f"     - {typ}", f"     - {high}",
                  f"     - {unit}", f"     - {limit}", f"     - {source}"]

    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                                capture_output=True, text=True, check=True).stdout.strip()
    block = [BEGIN, "", f"Run: ``signoff run signoff/homingwake.toml`` on commit {commit}.", ""] + lines + ["", END]

    datasheet = Path(arguments.datasheet)
    text = datasheet.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"datasheet-table: {datasheet} has no table markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    datasheet.write_text(head + "\n".join(block) + tail)
    print(f"datasheet-table: wrote {len(groups)} lines of characteristics into {datasheet}", flush=True)


if __name__ == "__main__":
    main()
