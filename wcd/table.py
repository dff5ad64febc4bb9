# Result files and the summary table

import json
import math
from pathlib import Path

from wcd import analysis
from wcd.expr import WcdError


def number(record, key, where):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WcdError(f"{where}: '{key}' is missing or not a finite number ({value!r})")
    return float(value)


def text(record, key, where):
    value = record.get(key)
    if not isinstance(value, str) or not value:
        raise WcdError(f"{where}: '{key}' is missing or empty")
    return value


def load_result(path):
    """Read a result file, check every number and recompute beta from the gradient."""
    try:
        record = json.loads(Path(path).read_text(),
                            parse_constant=lambda token: float("nan"))
    except (OSError, json.JSONDecodeError) as error:
        raise WcdError(f"{path}: cannot read result ({error})") from error
    if not isinstance(record, dict):
        raise WcdError(f"{path}: not a result record")

    for key in ("bench", "figure", "command"):
        text(record, key, path)
    bound = record.get("bound")
    if not isinstance(bound, dict) or bound.get("kind") not in ("min", "max"):
        raise WcdError(f"{path}: bound must name min or max")
    bound_value = number(bound, "value", f"{path} bound")
    corners = record.get("corners")
    if not isinstance(corners, list) or not corners:
        raise WcdError(f"{path}: the result holds no corner")

    rows = []
    for entry in corners:
        where = f"{path} corner {entry.get('corner', '?')}"
        corner = text(entry, "corner", where)
        nominal = number(entry, "nominal", where)
        parameters = entry.get("parameters")
        if not isinstance(parameters, list) or not parameters:
            raise WcdError(f"{where}: no parameters")
        gradient = [number(parameter, "gradient", f"{where} {parameter.get('name', '?')}")
                    for parameter in parameters]
        names = [text(parameter, "name", where) for parameter in parameters]
        result = analysis.worst_case_distance(nominal, bound_value, bound["kind"], gradient)
        for key in ("norm", "beta", "yield_partition"):
            stored = number(entry, key, where)
            if not math.isclose(stored, result[key], rel_tol=1e-6, abs_tol=1e-12):
                raise WcdError(f"{where}: stored {key} {stored:g} does not follow from the "
                               f"gradient ({result[key]:g})")
        rows.append({
            "figure": record["figure"],
            "bench": record["bench"],
            "corner": corner,
            "nominal": nominal,
            "kind": bound["kind"],
            "bound": bound_value,
            "norm": result["norm"],
            "beta": result["beta"],
            "yield_partition": result["yield_partition"],
            "largest": analysis.largest_terms(names, gradient),
            "command": record["command"],
        })
    return rows


def cell(value):
    return value.replace("|", "/")


def rst_table(paths):
    """A list-table with one row per figure and corner, worst corner first."""
    if not paths:
        raise WcdError("no result files given")
    rows = []
    for path in paths:
        rows += load_result(path)

    groups = {}
    for row in rows:
        groups.setdefault((row["bench"], row["figure"], row["kind"], row["bound"]), []).append(row)

    header = ["Figure", "Corner", "f0", "Bound", "‖g‖", "β", "Φ(β)",
              "Largest terms", "Command"]
    lines = [".. list-table:: Worst-case distances",
             "   :header-rows: 1", ""]
    lines += ["   * - " + header[0]] + [f"     - {title}" for title in header[1:]]
    for key in sorted(groups):
        group = sorted(groups[key], key=lambda row: row["beta"])
        worst = analysis.worst_corner(group)
        for row in group:
            corner = row["corner"] + (" (worst)" if row is worst else "")
            bound = ("≥ " if row["kind"] == "min" else "≤ ") + f"{row['bound']:g}"
            terms = ", ".join(f"{name} ({value:+.3g}, {100 * share:.0f} %)"
                              for name, value, share in row["largest"])
            values = [row["figure"], corner, f"{row['nominal']:.4g}", bound,
                      f"{row['norm']:.4g}", f"{row['beta']:.2f}",
                      f"{row['yield_partition']:.4f}", terms, f"``{row['command']}``"]
            lines.append(f"   * - {cell(values[0])}")
            lines += [f"     - {cell(value)}" for value in values[1:]]
    return "\n".join(lines) + "\n"
