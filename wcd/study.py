# Worst-case distance of one bench figure

import fnmatch
import json
import math
import re
import shlex
from decimal import Decimal, InvalidOperation
from pathlib import Path

from wcd import analysis
from wcd.expr import WcdError
from wcd.kit import Kit, load_corners
from wcd.netlist import load_bench
from wcd.runner import Run, post_command, run_all

FORMAT = 1


def command_line(options):
    """The run command that reproduces a result, in canonical form."""
    words = ["python3", "-m", "wcd", "run", "--bench", options["bench"],
             "--figure", options["figure"], f"--{options['kind']}", f"{options['bound']:g}",
             "--corners", ",".join(options["corners"])]
    if options.get("cells"):
        words += ["--cells", *options["cells"]]
    if options.get("exclude"):
        words += ["--exclude", *options["exclude"]]
    if options.get("step", 1.0) != 1.0:
        words += ["--step", f"{options['step']:g}"]
    if options.get("central"):
        words.append("--central")
    for name, value in sorted((options.get("params") or {}).items()):
        words += ["--param", f"{name}={value}"]
    words += ["--out", options["out"]]
    return " ".join(shlex.quote(word) for word in words)


def relative(path, root):
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def folder_name(text):
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", text)


def enumerate_parameters(netlist, kit, corner, exclude):
    parameters = []
    for device in netlist.walk():
        if any(fnmatch.fnmatch(device.path, pattern.lower()) for pattern in exclude):
            continue
        parameters += kit.parameters(device, corner)
    if not parameters:
        raise WcdError("the bench contains no kit device with a mismatch parameter")
    return parameters


def last_digit(text):
    """Value of one step in the last printed digit of a number."""
    try:
        return float(Decimal(10) ** Decimal(text).as_tuple().exponent)
    except (InvalidOperation, TypeError):
        return 0.0


def perturbation(parameter, amount_sigma):
    """Alter targets with their amounts for a move of amount_sigma."""
    moves = []
    for vector, mode in parameter.targets:
        if mode == "add":
            moves.append((vector, "add", amount_sigma * parameter.sigma))
        elif mode == "mul":
            moves.append((vector, "mul", 1.0 + amount_sigma * parameter.sigma))
        else:
            moves.append((vector, "reciprocal", 1.0 / (1.0 + amount_sigma * parameter.sigma)))
    return moves


def analyse(options, root, pdk_root, progress=print):
    """Run the bench at every corner and perturbation; return the result record."""
    kind = options["kind"]
    if kind not in ("min", "max"):
        raise WcdError("give exactly one bound, --min or --max")
    corners = load_corners(options["limits"], options["corners"])
    bench = Path(options["bench"])
    if not bench.is_file():
        raise WcdError(f"bench {bench} not found")
    cell_files = options.get("cells") or sorted(str(path) for path in (Path(root) / "cells").glob("*.spice"))
    for cell in cell_files:
        if not Path(cell).is_file():
            raise WcdError(f"cell file {cell} not found")
    netlist, used_cells = load_bench(bench, cell_files, root, pdk_root)
    kit = Kit(pdk_root)
    step = options.get("step", 1.0)
    central = options.get("central", False)
    work = Path(options["work"]) / folder_name(f"{bench.stem}.{options['figure']}")

    # build every run of every corner
    runs = []
    plans = {}
    for corner in corners:
        parameters = enumerate_parameters(netlist, kit, corner, options.get("exclude", []))
        plans[corner.name] = parameters
        folder = work / corner.name
        runs.append(Run(corner, "nominal", folder / "nominal"))
        for index, parameter in enumerate(parameters):
            label = f"p{index:04d}"
            runs.append(Run(corner, f"{label} plus ({parameter.name})", folder / f"{label}_plus",
                            perturbation(parameter, step)))
            if central:
                runs.append(Run(corner, f"{label} minus ({parameter.name})",
                                folder / f"{label}_minus", perturbation(parameter, -step)))
        progress(f"wcd: {corner.name}: {len(parameters)} mismatch parameters, "
                 f"{sum(1 for run in runs if run.corner is corner)} runs")

    post = post_command(bench, options.get("config"))
    if post:
        progress(f"wcd: figures come from the post script: {post}")
    outcomes = run_all(runs, bench, used_cells, kit, root, pdk_root, options["figure"],
                       options.get("jobs", 2), options.get("timeout", 3600.0), progress, post,
                       options.get("params"))

    # reduce each corner
    records = []
    for corner in corners:
        parameters = plans[corner.name]
        nominal = outcomes[(corner.name, "nominal")]
        plus_outcomes = [outcomes[(corner.name, f"p{index:04d} plus ({parameter.name})")]
                         for index, parameter in enumerate(parameters)]
        plus = [outcome.figure for outcome in plus_outcomes]
        digits = [last_digit(nominal.text)] + [last_digit(outcome.text) for outcome in plus_outcomes]
        if central:
            minus_outcomes = [outcomes[(corner.name, f"p{index:04d} minus ({parameter.name})")]
                              for index, parameter in enumerate(parameters)]
            minus = [outcome.figure for outcome in minus_outcomes]
            digits += [last_digit(outcome.text) for outcome in minus_outcomes]
            gradient = analysis.central_gradient(plus, minus, step)
        else:
            minus = None
            gradient = analysis.forward_gradient(nominal.figure, plus, step)
        result = analysis.worst_case_distance(nominal.figure, options["bound"], kind, gradient)
        names = [parameter.name for parameter in parameters]
        largest = analysis.largest_terms(names, gradient)

        # warn when the printed digits limit the gradient
        rounding = math.sqrt(len(parameters)) * max(digits) / step
        if rounding > 0.01 * result["norm"]:
            progress(f"wcd: {corner.name}: warning: the printed digits of {options['figure']} "
                     f"allow an error of {rounding:.3g} in |g| = {result['norm']:.4g}; "
                     "print the figure with more digits")

        entries = []
        for index, parameter in enumerate(parameters):
            entry = {
                "name": parameter.name,
                "path": parameter.path,
                "device": parameter.device,
                "quantity": parameter.quantity,
                "geometry": parameter.geometry,
                "sigma": parameter.sigma,
                "sigma_unit": parameter.unit,
                "plus": plus[index],
                "gradient": gradient[index],
                "worst_case_sigma": result["worst_case_point"][index],
                "beta_gradient": result["beta_gradient"][index],
            }
            if minus is not None:
                entry["minus"] = minus[index]
            entries.append(entry)
        records.append({
            "corner": corner.name,
            "conditions": corner.describe(),
            "nominal": nominal.figure,
            "nominal_figures": nominal.figures,
            "norm": result["norm"],
            "norm_rounding": rounding,
            "beta": result["beta"],
            "yield_partition": result["yield_partition"],
            "largest": [{"name": name, "gradient": value, "share": share}
                        for name, value, share in largest],
            "parameters": entries,
        })
        progress(f"wcd: {corner.name}: {options['figure']} = {nominal.figure:g}, "
                 f"|g| = {result['norm']:.4g}, beta = {result['beta']:.3f}")

    worst = analysis.worst_corner(records)
    return {
        "format": FORMAT,
        "bench": options["bench"],
        "figure": options["figure"],
        "bound": {"kind": kind, "value": options["bound"]},
        "difference": "central" if central else "forward",
        "step_sigma": step,
        "cells": [relative(path, root) for path in used_cells],
        "command": command_line(options),
        "worst_corner": worst["corner"],
        "corners": records,
    }


def write_result(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, allow_nan=False) + "\n")
