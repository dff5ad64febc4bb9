#!/usr/bin/env python3
"""Crossings table"""
import argparse
import math
import pathlib
import re
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ["bench_front", "bench_slicer", "bench_pre", "bench_ref", "refstart"]
CROSSINGS = ROOT / "sweeps/crossings.toml"
REGULAR = ROOT / "signoff/homingwake.toml"
BEGIN = ".. crossings table: written by tools/crossings_table.py"
END = ".. end of crossings table"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
ECHO = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*) = \$&')
SUMMARY_FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")
CELL = re.compile(r"^\* (hw_\w+)(?:, (.+))?$")
MISSING = "missing"


def load(path):
    config = tomllib.loads(path.read_text())
    included = config.get("include")
    for name in [included] if isinstance(included, str) else included or []:
        extra = load(ROOT / name)
        for key in ("corner", "bench"):
            config[key] = config.get(key, []) + extra.get(key, [])
    return config


def expected_figures(deck):
    names = [match.group(1) for line in deck.read_text().splitlines() if (match := ECHO.match(line))]
    if not names:
        sys.exit(f"crossings: {deck} echoes no figures")
    return names


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    return figures


def read_netlists(cells):
    views = []
    for line in cells.read_text(errors="replace").splitlines()[1:]:
        if match := CELL.match(line):
            views.append(f"{match.group(1)} ({match.group(2) or 'schematic'})")
    return ", ".join(views) or None


def read_runs(runs, bench, folder, corners):
    """Return the figures of each corner, the reason of each failed run and the cells simulated."""
    sim_log = runs / f"{folder}.sim.log"
    status_file = runs / f"{folder}.status"
    results = {corner: {} for corner in corners}
    failures = {}
    netlists = None

    # Find the summary line of each corner
    summaries = {}
    if sim_log.is_file():
        for line in sim_log.read_text(errors="replace").splitlines():
            for corner in corners:
                prefix = f"{bench} {corner}: "
                if line.startswith(prefix):
                    summaries[corner] = line[len(prefix):].strip()
    status = status_file.read_text().strip() if status_file.is_file() else ""

    # Keep the figures of every corner whose run ended cleanly
    for corner in corners:
        summary = summaries.get(corner)
        run_log = runs / folder / "spec" / bench / corner / "run.log"
        if not sim_log.is_file():
            failures[corner] = f"signoff sim left no output in {sim_log.name}"
        elif summary is None:
            failures[corner] = "signoff sim printed no summary for this corner"
        elif not all(SUMMARY_FIGURE.match(part) for part in summary.split(", ")):
            failures[corner] = "signoff sim reports that " + summary.split("; see ")[0]
        elif not run_log.is_file():
            failures[corner] = "the run left no run.log"
        else:
            results[corner] = read_figures(run_log)
        cells = run_log.with_name("cells.spice")
        if netlists is None and cells.is_file():
            netlists = read_netlists(cells)
    exit_problem = None
    if status != "0" and not failures:
        exit_problem = (f"signoff sim exited with status {status or 'unknown'}, "
                        "although every corner printed its figures")
    return results, failures, exit_problem, netlists


def read_commit(runs):
    stamp = runs / "commit"
    if not stamp.is_file():
        return None
    lines = [line for line in stamp.read_text().splitlines() if line.strip()]
    if not lines:
        return None
    changed = sorted(line[3:] for line in lines[1:])
    if not changed:
        return f"commit {lines[0]}"
    return f"commit {lines[0]}, with these files not yet committed: {', '.join(changed)}"


def corner_rows(corners):
    return [[corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
             corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]


def table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def paragraph(text, bullet=False):
    if bullet:
        return textwrap.wrap(text, 92, initial_indent="* ", subsequent_indent="  ")
    return textwrap.wrap(text, 92)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build/crossings"))
    parser.add_argument("--out", default=str(ROOT / "doc/crossings.rst"))
    args = parser.parse_args()
    runs = pathlib.Path(args.runs).resolve()
    shown = runs.relative_to(ROOT) if runs.is_relative_to(ROOT) else runs
    problems = 0

    # Read the corners and decks of both configurations
    crossing_config = load(CROSSINGS)
    regular_config = load(REGULAR)
    crossings = [corner["name"] for corner in crossing_config["corner"]]
    regular = [corner["name"] for corner in regular_config["corner"]]
    decks = {bench["name"]: ROOT / bench["deck"] for bench in crossing_config["bench"]}

    # Describe the runs
    commit = read_commit(runs)
    if commit is None:
        print(f"crossings: no commit stamp in {runs}")
        commit = "an unknown commit (the sweep left no stamp)"
        problems += 1
    block = [BEGIN, ""]
    block += paragraph(f"These runs were made by ``make crossings`` on {commit}. It runs these two commands "
                       "for each bench, the first at the crossings and the second at the regular corners:")
    block += ["", "::", "",
              "   signoff sim sweeps/crossings.toml BENCH -j 3 --out build/crossings/BENCH",
              "   signoff sim signoff/homingwake.toml BENCH -j 3 --out build/crossings/regular_BENCH", ""]
    block += paragraph("Every figure comes from the schematic except those of hw_core, which is simulated from "
                       "its layout as extracted by Magic (capacitance only). The log of each run is "
                       "``build/crossings/FOLDER/spec/BENCH/CORNER/run.log``.")
    block.append("")
    block += table(["Corner", "Process", "VDD", "Temperature", "Resistors", "Capacitors"],
                   corner_rows(crossing_config["corner"] + regular_config["corner"]))
    block.append("")

    # Tabulate each bench
    for bench in BENCHES:
        print(f"crossings: reading {bench}")
        names = expected_figures(decks[bench])
        crossing_results, crossing_failures, crossing_exit, crossing_netlists = read_runs(runs, bench, bench,
                                                                                          crossings)
        regular_results, regular_failures, regular_exit, regular_netlists = read_runs(runs, bench,
                                                                                      f"regular_{bench}", regular)
        results = {**crossing_results, **regular_results}

        rows = []
        for name in names:
            row = [name]
            for corner in crossings + regular:
                value = results[corner].get(name)
                row.append(MISSING if value is None else f"{value:.4g}")
                problems += value is None
            rows.append(row)

        block += [bench, "~" * len(bench), ""]
        block += paragraph(f"Cells simulated at the crossings: {crossing_netlists or 'unknown, no run left its cells'}. "
                           f"At the regular corners: {regular_netlists or 'unknown, no run left its cells'}.")
        block.append("")
        block += table(["Figure"] + crossings + regular, rows)
        block.append("")
        notes = []
        for folder, failures, exit_problem in ((bench, crossing_failures, crossing_exit),
                                                (f"regular_{bench}", regular_failures, regular_exit)):
            for corner, reason in failures.items():
                notes.append(f"The run in {shown / folder} at {corner} failed, so its figures are missing: {reason}.")
            if exit_problem:
                notes.append(f"For {shown / folder}, {exit_problem}.")
        for note in notes:
            block += paragraph(note, bullet=True)
            problems += 1
        if notes:
            block.append("")
    block.append(END)

    # Write the block into the document
    out = pathlib.Path(args.out)
    text = out.read_text() if out.is_file() else f"Block benches at the range crossings\n{'=' * 36}\n\n{BEGIN}\n{END}\n"
    if BEGIN not in text or END not in text:
        sys.exit(f"crossings: {out} has no table markers")
    head, rest = text.split(BEGIN, 1)
    out.write_text(head + "\n".join(block) + rest.split(END, 1)[1])

    if problems:
        print(f"crossings: {out} written, {problems} missing figures or failed runs")
        return 1
    print(f"crossings: {out} written, every figure present")
    return 0


if __name__ == "__main__":
    sys.exit(main())
