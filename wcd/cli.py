# Command line

import argparse
import os
import shlex
import sys
from pathlib import Path

from wcd import analysis
from wcd.expr import WcdError
from wcd.study import analyse, write_result
from wcd.table import rst_table

ROOT = Path(__file__).resolve().parent.parent


def split_list(values):
    items = []
    for value in values or []:
        items += [item for item in value.split(",") if item]
    return items


def add_run_options(parser):
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "homingwake.limits.toml"),
                        help="TOML file with the corners")
    parser.add_argument("--work", default=str(ROOT / "build" / "wcd"), help="run folders")
    parser.add_argument("--timeout", type=float, default=3600.0,
                        help="wall limit of one ngspice run, in seconds")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "homingwake.toml"),
                        help="signoff configuration whose [[bench]] post script prints the figure")


def run_options(arguments):
    if arguments.jobs < 1:
        raise WcdError("--jobs must be at least 1")
    if arguments.step <= 0:
        raise WcdError("--step must be positive")
    corners = split_list(arguments.corners)
    if not corners:
        raise WcdError("no corner given")
    return {
        "bench": arguments.bench,
        "figure": arguments.figure,
        "kind": "min" if arguments.min is not None else "max",
        "bound": arguments.min if arguments.min is not None else arguments.max,
        "corners": corners,
        "cells": split_list(arguments.cells),
        "exclude": split_list(arguments.exclude),
        "step": arguments.step,
        "central": arguments.central,
        "out": arguments.out,
        "jobs": arguments.jobs,
        "limits": arguments.limits,
        "work": arguments.work,
        "timeout": arguments.timeout,
        "config": arguments.config,
        "params": parse_params(arguments.param),
    }


def parse_params(items):
    """NAME=VALUE pairs of --param, each replacing the bench's .param line of that name."""
    params = {}
    for item in items or []:
        name, sep, value = item.partition("=")
        if not sep or not name.strip() or not value.strip():
            raise WcdError(f"--param {item!r} is not NAME=VALUE")
        params[name.strip().lower()] = value.strip()
    return params


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m wcd",
                                     description="Worst-case distance over local mismatch")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="analyse one bench figure")
    run.add_argument("--bench", required=True)
    run.add_argument("--figure", required=True)
    bound = run.add_mutually_exclusive_group(required=True)
    bound.add_argument("--min", type=float, help="lower bound, f >= MIN")
    bound.add_argument("--max", type=float, help="upper bound, f <= MAX")
    run.add_argument("--corners", nargs="+", required=True)
    run.add_argument("--cells", nargs="+", help="cell files (default: cells/*.spice)")
    run.add_argument("--exclude", nargs="+", help="device paths to leave out (glob)")
    run.add_argument("--step", type=float, default=1.0, help="finite-difference step in sigma")
    run.add_argument("--central", action="store_true", help="central differences")
    run.add_argument("--param", action="append", metavar="NAME=VALUE",
                     help="set the bench's .param NAME to VALUE (repeatable)")
    run.add_argument("--out", required=True, help="result JSON file")
    add_run_options(run)

    batch = commands.add_parser("batch", help="analyse every line of a runs file")
    batch.add_argument("runs")
    batch.add_argument("--results", default="wcd/results", help="folder for the JSON files")
    batch.add_argument("--table", help="RST table of this batch's results")
    add_run_options(batch)

    table = commands.add_parser("table", help="RST table of result files")
    table.add_argument("results", nargs="*")

    montecarlo = commands.add_parser("montecarlo",
                                     help="Monte Carlo samples of signoff sim against a distance")
    montecarlo.add_argument("--samples-dir", required=True,
                            help="the bench's folder of signoff sim samples")
    montecarlo.add_argument("--figure", required=True)
    side = montecarlo.add_mutually_exclusive_group(required=True)
    side.add_argument("--min", type=float, help="lower bound, f >= MIN")
    side.add_argument("--max", type=float, help="upper bound, f <= MAX")
    montecarlo.add_argument("--corner", required=True)
    montecarlo.add_argument("--amp", required=True, help="amplitude of the samples, for the report")
    montecarlo.add_argument("--wcd", required=True, help="distance result at the same corner and amplitude")
    montecarlo.add_argument("--sim-command", required=True, help="the signoff sim command, for the report")
    montecarlo.add_argument("--out", required=True, help="report file")

    estimate = commands.add_parser("yield", help="Monte Carlo yield and its standard error")
    estimate.add_argument("--passes", type=int, required=True)
    estimate.add_argument("--samples", type=int, required=True)
    estimate.add_argument("--beta", type=float, help="worst-case distance to compare with")
    return parser


def read_runs(path):
    """Lines of 'bench figure min=X|max=X corners [cells...]'."""
    runs = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WcdError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        words = shlex.split(line, comments=True)
        if not words:
            continue
        if len(words) < 4 or "=" not in words[2]:
            raise WcdError(f"{path}:{number}: expected 'bench figure min=X|max=X corners [cells]'")
        kind, _, value = words[2].partition("=")
        if kind not in ("min", "max"):
            raise WcdError(f"{path}:{number}: bound must be min=X or max=X")
        try:
            bound = float(value)
        except ValueError as error:
            raise WcdError(f"{path}:{number}: bound '{value}' is not a number") from error
        runs.append({"bench": words[0], "figure": words[1], "kind": kind, "bound": bound,
                     "corners": split_list([words[3]]), "cells": words[4:]})
    if not runs:
        raise WcdError(f"{path} lists no run")
    return runs


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "")
    try:
        if arguments.command == "run":
            options = run_options(arguments)
            record = analyse(options, ROOT, pdk_root)
            write_result(record, options["out"])
            print(f"wcd: worst corner {record['worst_corner']}, written {options['out']}")

        elif arguments.command == "batch":
            written = []
            for entry in read_runs(arguments.runs):
                stem = Path(entry["bench"]).stem
                out = (f"{arguments.results}/{stem}.{entry['figure']}.{entry['kind']}"
                       f"{entry['bound']:g}.{'_'.join(entry['corners'])}.json")
                options = dict(entry, out=out, exclude=[], step=1.0, central=False,
                               jobs=arguments.jobs, limits=arguments.limits,
                               work=arguments.work, timeout=arguments.timeout,
                               config=arguments.config)
                print(f"wcd: {entry['bench']} {entry['figure']} at {','.join(entry['corners'])}",
                      flush=True)
                record = analyse(options, ROOT, pdk_root)
                write_result(record, out)
                written.append(out)
                print(f"wcd: worst corner {record['worst_corner']}, written {out}")
            if arguments.table:
                table = rst_table(written)
                Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
                Path(arguments.table).write_text(table)
                print(f"wcd: table written {arguments.table}")

        elif arguments.command == "montecarlo":
            from wcd import montecarlo
            kind = "min" if arguments.min is not None else "max"
            bound = arguments.min if kind == "min" else arguments.max
            values = montecarlo.read_samples(arguments.samples_dir, arguments.figure, arguments.corner)
            beta, wcd_command = montecarlo.distance(arguments.wcd, arguments.corner)
            result = montecarlo.compare(list(values.values()), kind, bound, beta)
            text = montecarlo.report(result, arguments.figure, kind, bound, arguments.corner,
                                     arguments.amp, arguments.sim_command, wcd_command)
            Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.out).write_text(text)
            sys.stdout.write(text)

        elif arguments.command == "table":
            sys.stdout.write(rst_table(arguments.results))

        else:
            value, error = analysis.yield_estimate(arguments.passes, arguments.samples)
            print(f"yield {value:.4f} +/- {error:.4f} (standard error, "
                  f"{arguments.samples} samples)")
            if arguments.beta is not None:
                geometric = analysis.phi(arguments.beta)
                print(f"geometric yield {geometric:.4f} at beta {arguments.beta:g}")
                if error > 0:
                    print(f"difference {(value - geometric) / error:+.2f} standard errors")
                else:
                    print("difference not scaled: every sample agreed, so the error is zero")
    except WcdError as error:
        print(f"wcd: error: {error}", file=sys.stderr)
        return 1
    return 0
