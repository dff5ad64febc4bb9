# Monte Carlo yield of one bench figure against its worst-case distance

"""Reads the mismatch samples that `signoff sim CONFIG BENCH --samples N` left,
counts the samples that meet the bound, and sets the yield with its standard
error beside the geometric yield Phi(beta) of a distance analysis made at the
same corner and amplitude ("Analog Design Centering and Sizing", sections
6.1.3 and 6.3.8)."""

import json
import math
import re
from pathlib import Path

from wcd import analysis
from wcd.expr import WcdError

SAMPLE = re.compile(r"_sample_(\d+)$")


def read_samples(folder, figure, corner):
    """{sample number: figure value} from each sample folder's post.log, and the folders without it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WcdError(f"no sample folder {folder}; run signoff sim with --samples first")
    values = {}
    stems = set()
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    for sample in sorted(folder.iterdir()):
        match = SAMPLE.search(sample.name)
        if not sample.is_dir() or not match or not sample.name.startswith(corner + "_"):
            continue
        log = sample / "post.log"
        if not log.is_file():
            raise WcdError(f"{sample}: no post.log, so the sample did not finish")
        found = pattern.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise WcdError(f"{log}: {figure} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise WcdError(f"{log}: {figure} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise WcdError(f"{log}: {figure} is not finite")
        values[int(match.group(1))] = value
        stems.add(sample.name[:match.start()])
    if not values:
        raise WcdError(f"{folder} holds no sample of corner {corner}")
    if len(stems) > 1:
        raise WcdError(f"{folder} holds samples of several runs ({', '.join(sorted(stems))})")
    return values


def distance(result_file, corner):
    """beta of one corner from a distance analysis result file."""
    record = json.loads(Path(result_file).read_text())
    for entry in record.get("corners", []):
        if entry.get("corner") == corner:
            return float(entry["beta"]), record.get("command", "")
    raise WcdError(f"{result_file} has no corner {corner}")


def compare(values, kind, bound, beta):
    """Counts, yield, its standard error and the geometric yield, as a dict."""
    if kind == "min":
        passes = sum(1 for value in values if value >= bound)
    elif kind == "max":
        passes = sum(1 for value in values if value <= bound)
    else:
        raise WcdError(f"unknown bound kind {kind}")
    value, error = analysis.yield_estimate(passes, len(values))
    geometric = analysis.phi(beta)
    gap = 1.0 - value
    return {
        "samples": len(values),
        "passes": passes,
        "yield": value,
        "standard_error": error,
        "geometric_yield": geometric,
        "beta": beta,
        "difference_in_errors": (value - geometric) / error if error > 0 else None,
        # the comparison needs the standard error under a third of the gap to 1
        "error_below_third_of_gap": error < gap / 3.0 if gap > 0 else False,
    }


def report(result, figure, kind, bound, corner, amplitude, sim_command, wcd_command):
    lines = [
        f"Monte Carlo against worst-case distance: {figure} {'>=' if kind == 'min' else '<='} {bound:g} "
        f"at {corner}, amp_mv={amplitude}",
        f"samples: {sim_command}",
        f"distance: {wcd_command}",
        f"samples {result['samples']}, meeting the bound {result['passes']}",
        f"Monte Carlo yield {result['yield']:.4f} +/- {result['standard_error']:.4f} (standard error)",
        f"geometric yield Phi({result['beta']:.3f}) = {result['geometric_yield']:.4f}",
    ]
    if result["difference_in_errors"] is None:
        lines.append("difference not scaled: every sample agreed, so the standard error is zero")
    else:
        lines.append(f"difference {result['difference_in_errors']:+.2f} standard errors")
    lines.append("standard error under a third of the gap to 1: "
                 + ("yes" if result["error_below_third_of_gap"] else "no, more samples are needed"))
    return "\n".join(lines) + "\n"
