# Figure along the worst-case direction of a distance analysis

import argparse
import json
import os
import sys
from pathlib import Path

from wcd.expr import WcdError
from wcd.kit import Kit, load_corners
from wcd.netlist import load_bench
from wcd.runner import Run, post_command, run_all
from wcd.study import enumerate_parameters, perturbation

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run a bench with every parameter moved together along -g/|g| of a result file, "
                    "and print the figure against the linear prediction f0 - k|g|.")
    parser.add_argument("result", help="result file of 'wcd run' with one corner")
    parser.add_argument("--steps", default="-1,0.5,1,beta", help="distances k in sigma, 'beta' for the result's own")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="the bench's .param values, as in the analysis")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build" / "wcd_direction"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "homingwake.toml"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "homingwake.limits.toml"))
    parser.add_argument("--out", help="also write the table to this file")
    arguments = parser.parse_args(argv)

    try:
        record = json.loads(Path(arguments.result).read_text())
        if len(record["corners"]) != 1:
            raise WcdError(f"{arguments.result} holds {len(record['corners'])} corners, give a file with one")
        result = record["corners"][0]
        if record["bound"]["kind"] != "min":
            raise WcdError("only a lower bound is supported")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise WcdError("PDK_ROOT is not set")
        params = {name.strip().lower(): value.strip() for name, value in (item.split("=", 1) for item in arguments.param)}
        bench = Path(record["bench"])
        corner = load_corners(arguments.limits, [result["corner"]])[0]
        cells = [str(ROOT / cell) for cell in record["cells"]]
        netlist, used = load_bench(bench, cells, ROOT, pdk_root)
        kit = Kit(pdk_root)
        parameters = enumerate_parameters(netlist, kit, corner, [])
        gradient = {entry["name"]: entry["gradient"] for entry in result["parameters"]}
        if sorted(gradient) != sorted(parameter.name for parameter in parameters):
            raise WcdError("the bench's parameters no longer match the result file")
        norm = result["norm"]

        # build one run per distance, every parameter moved at once
        runs = []
        for text in arguments.steps.split(","):
            distance = result["beta"] if text == "beta" else float(text)
            moves = []
            for parameter in parameters:
                amount = -distance * gradient[parameter.name] / norm
                if amount:
                    moves += perturbation(parameter, amount)
            runs.append((distance, Run(corner, f"k={distance:.4g}",
                                       Path(arguments.work) / f"k{distance:.4g}", moves)))
        outcomes = run_all([run for _, run in runs], bench, used, kit, ROOT, pdk_root, record["figure"],
                           arguments.jobs, 3600.0, None, post_command(bench, arguments.config), params)
    except (WcdError, KeyError, ValueError, OSError) as problem:
        print(f"wcd.direction: {problem}", file=sys.stderr)
        return 1

    lines = [f"{record['figure']} at {result['corner']} along -g/|g|, f0 = {result['nominal']:.4g}, "
             f"|g| = {norm:.4g}, beta = {result['beta']:.4g}",
             f"distance: {record['command']}",
             f"{'k':>8} {'linear':>10} {'simulated':>10}"]
    for distance, run in runs:
        value = outcomes[(corner.name, run.label)].figure
        lines.append(f"{distance:8.4g} {result['nominal'] - distance * norm:10.4g} {value:10.4g}")
    print("\n".join(lines))
    if arguments.out:
        Path(arguments.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
