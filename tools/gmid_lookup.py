#!/usr/bin/env python3
"""gm/ID lookup

Reads the committed sizing tables and prints the operating point of a
transistor at a given gm/ID or current density.
"""
import argparse
import csv
import pathlib
import sys

TABLES = pathlib.Path(__file__).resolve().parent.parent / "tables"


def load(kind, corner, length):
    path = TABLES / f"gmid_{kind}_01v8.csv"
    with open(path) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    picked = [{key: float(value) for key, value in row.items() if key != "corner"}
              for row in rows if row["corner"] == corner and float(row["l_um"]) == length]
    if not picked:
        sys.exit(f"no {kind} rows at {corner}, L = {length}")
    return picked


def interpolate(rows, key, target):
    ordered = sorted(rows, key=lambda row: row[key])
    for low, high in zip(ordered, ordered[1:]):
        if low[key] <= target <= high[key]:
            share = (target - low[key]) / (high[key] - low[key]) if high[key] != low[key] else 0.0
            return {name: low[name] + share * (high[name] - low[name]) for name in low}
    sys.exit(f"{key} = {target} lies outside the table")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["nfet", "pfet"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--gmid", type=float, help="target gm/ID in 1/V")
    group.add_argument("--idw", type=float, help="current density in A/um")
    args = parser.parse_args()

    rows = load(args.kind, args.corner, args.l)
    if args.gmid is not None:
        # gm/ID falls with VGS above weak inversion, so search that branch only
        peak = max(row["gm_id"] for row in rows)
        rows = [row for row in rows if row["gm_id"] <= peak and row["vgs"] >= min(
            r["vgs"] for r in rows if r["gm_id"] == peak)]
        point = interpolate(rows, "gm_id", args.gmid)
    else:
        point = interpolate(rows, "id_per_um", args.idw)
    for name, value in point.items():
        print(f"{name:12s} {value:.4g}")


if __name__ == "__main__":
    main()
