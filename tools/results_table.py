#!/usr/bin/env python3
"""README results

Copies the tables of rows that the last `signoff run` of each configuration
wrote into README.md, between the results markers, with the commit that was
measured.
"""
import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"


def table_rows(path):
    table = pathlib.Path(path)
    if not table.is_file():
        sys.exit(f"no table at {table}; run signoff first")
    rows = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(rows) < 3:
        sys.exit(f"{table} holds no rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--table", default=str(ROOT / "build/signoff/homingwake/spec/table.md"))
    parser.add_argument("--core-table", default=str(ROOT / "build/signoff/core/spec/table.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--commit", help="commit that the run measured (default: HEAD)")
    args = parser.parse_args()

    rows, core_rows = table_rows(args.table), table_rows(args.core_table)
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                           capture_output=True, text=True, check=True).stdout.strip()
    block = [BEGIN,
             f"Run: `signoff run signoff/homingwake.toml` on commit {commit}. hw_core (the gain stages and "
             "the detector) is its extracted layout, capacitance only; hw_ref, hw_slicer and hw_pre are "
             "schematics with estimated wire loads. The table's word \"schematic\" is signoff's for that mix.",
             ""] + rows + ["",
             f"Run: `signoff run signoff/core.toml` on commit {commit}, hw_core extracted between the "
             "schematics of the other blocks.", ""] + core_rows + [END]

    readme = pathlib.Path(args.readme)
    text = readme.read_text()
    if BEGIN in text and END in text:
        head, rest = text.split(BEGIN, 1)
        tail = rest.split(END, 1)[1]
        text = head + "\n".join(block) + tail
    elif "RESULTS_TABLE" in text:
        text = text.replace("RESULTS_TABLE", "\n".join(block))
    else:
        sys.exit(f"{readme} has no results markers")
    readme.write_text(text)
    print(f"results table of commit {commit} written to {readme}")


if __name__ == "__main__":
    main()
