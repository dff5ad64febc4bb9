# ngspice runs of one bench

import math
import os
import re
import shutil
import signal
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from wcd.expr import WcdError

SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                        re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S.*?)\s*$")
CHECK_LINE = re.compile(r"^wcd-check (start|end) (\d+) (.*)$")


@dataclass
class Run:
    corner: object
    label: str
    folder: Path
    perturbation: list = field(default_factory=list)


@dataclass
class Outcome:
    figure: float
    text: str
    figures: dict
    readings: list = field(default_factory=list)


def parse_float(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def alter_lines(perturbation):
    """Control lines that apply a perturbation and echo what was applied.

    perturbation is a list of (vector, mode, amount): mode 'add' adds amount,
    'mul' multiplies by amount and 'reciprocal' sets the value to amount.
    """
    lines = []
    for index, (vector, mode, amount) in enumerate(perturbation):
        if mode == "add":
            lines += [f"let wcd_nominal = {vector}",
                      f"alter {vector} = wcd_nominal + {amount!r}"]
        elif mode == "mul":
            lines += [f"let wcd_nominal = {vector}",
                      f"alter {vector} = wcd_nominal * {amount!r}"]
        elif mode == "reciprocal":
            lines += ["let wcd_nominal = 1",
                      f"alter {vector} = {amount!r}"]
        else:
            raise WcdError(f"unknown perturbation mode '{mode}'")
        lines += [f"let wcd_applied = {vector}",
                  f'echo "wcd-check start {index} $&wcd_nominal $&wcd_applied"']
    return lines


def final_check_lines(perturbation):
    lines = []
    for index, (vector, _, _) in enumerate(perturbation):
        lines += [f"let wcd_final = {vector}",
                  f'echo "wcd-check end {index} $&wcd_final"']
    return lines


def bench_lines(bench, root, params=None):
    """The bench after its title, with each included file that holds a control block read in
    place, and each .param line named in params set to its given value."""
    params = dict(params or {})
    used = set()

    def expand(path, lines, depth):
        if depth > 8:
            raise WcdError(f"{path}: includes nest deeper than 8")
        result = []
        for line in lines:
            words = line.strip().split()
            keyword = words[0].lower() if words else ""
            if keyword in (".include", ".inc") and len(words) > 1:
                target = line.split(None, 1)[1].strip().strip("'\"").replace("$ROOT", str(root))
                candidate = Path(target) if os.path.isabs(target) else Path(path).resolve().parent / target
                if candidate.is_file():
                    text = candidate.read_text()
                    if any(row.strip().lower().startswith(".control") for row in text.splitlines()):
                        result += expand(candidate, text.splitlines(), depth + 1)
                        continue
            if keyword == ".param" and len(words) > 1:
                name = words[1].split("=")[0].strip().lower()
                if name in params:
                    result.append(f".param {name}={params[name]}")
                    used.add(name)
                    continue
            result.append(line)
        return result

    lines = expand(bench, Path(bench).read_text().splitlines()[1:], 0)
    missing = sorted(set(params) - used)
    if missing:
        raise WcdError(f"{bench} has no .param line for {', '.join(missing)}")
    return lines


def bench_body(bench, root, pdk_root, perturbation, params=None):
    """The bench after its title, with the perturbation placed in its control block."""
    root = str(Path(root).resolve())
    lines = bench_lines(bench, root, params)
    body = []
    in_control = False
    seen_control = False
    for line in lines:
        stripped = line.strip().lower()
        words = stripped.split()
        keyword = words[0] if words else ""

        # drop the kit, which the header already reads
        if not in_control and keyword in (".lib", ".include", ".inc") and len(words) > 1:
            target = line.split(None, 1)[1].strip().strip("'\"").replace("$ROOT", root)
            if keyword == ".lib" or (pdk_root and target.startswith(str(pdk_root))):
                continue
            if not os.path.isabs(target):
                candidate = Path(bench).resolve().parent / target
                target = str(candidate if candidate.exists() else Path(root) / target)
            body.append(f".include {target}")
            continue

        if keyword == ".control":
            in_control = True
            seen_control = True
            body.append(line.replace("$ROOT", root))
            body += alter_lines(perturbation)
            continue
        if in_control and (keyword == ".endc" or keyword in ("quit", "exit")):
            body += final_check_lines(perturbation)
            if keyword == ".endc":
                in_control = False
        body.append(line.replace("$ROOT", root))
    if not seen_control:
        raise WcdError(f"{bench} has no .control block")
    return body


def write_deck(run, bench, cells, kit, root, pdk_root, title, params=None):
    folder = run.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    lines = [title]
    lines += kit.header(run.corner)
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines += bench_body(bench, root, pdk_root, run.perturbation, params)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def post_command(bench, config):
    """The post script that signoff runs after the bench's deck, if the configuration names one."""
    import tomllib

    if config is None or not Path(config).is_file():
        return None
    with open(config, "rb") as handle:
        entries = tomllib.load(handle).get("bench", [])
    for entry in entries:
        if entry.get("deck") and Path(entry["deck"]).resolve() == Path(bench).resolve():
            return entry.get("post")
    return None


def execute(run, timeout, post=None, root=None):
    """Run ngspice in the run's folder, then the bench's post script; return the log text."""
    log_path = run.folder / "run.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run.folder, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise WcdError(f"{run.corner.name} {run.label}: ngspice passed the wall limit "
                           f"of {timeout:g} s (log {log_path})")
    if code != 0:
        raise WcdError(f"{run.corner.name} {run.label}: ngspice exited with {code} "
                       f"(log {log_path})")
    text = log_path.read_text(errors="replace")
    if post:
        # the post script prints the figures from the waveforms the deck wrote, as under signoff
        environment = dict(os.environ, SIGNOFF_DIR=str(run.folder.resolve()),
                           SIGNOFF_CORNER=run.corner.name)
        result = subprocess.run(post, shell=True, cwd=root, env=environment, capture_output=True,
                                text=True, timeout=timeout)
        (run.folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise WcdError(f"{run.corner.name} {run.label}: post script exited with "
                           f"{result.returncode} (log {run.folder / 'post.log'})")
        text += "\n" + result.stdout
    return text


def parse_log(text, figure, perturbation, where):
    """The figure, every clean 'name = number' line, and the perturbation checks."""
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise WcdError(f"{where}: ngspice reported: {errors[0]}")

    figures = {}
    found = []
    starts = {}
    ends = {}
    for line in text.splitlines():
        check = CHECK_LINE.match(line.strip())
        if check:
            store = starts if check.group(1) == "start" else ends
            store[int(check.group(2))] = check.group(3).split()
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value_text = match.group(1), match.group(2)
        value = parse_float(value_text)
        if name.lower() == figure.lower():
            if value is None:
                raise WcdError(f"{where}: figure {figure} printed as '{value_text}', not a number")
            found.append((value, value_text))
        elif value is not None:
            figures[name] = value

    if not found:
        raise WcdError(f"{where}: the bench did not print {figure}")
    if len({value for value, _ in found}) > 1:
        raise WcdError(f"{where}: {figure} printed {len(found)} different values")
    figures[figure] = found[0][0]

    readings = []
    for index, (vector, mode, amount) in enumerate(perturbation):
        start = starts.get(index)
        if start is None or len(start) != 2:
            raise WcdError(f"{where}: no record that {vector} was altered")
        nominal, applied = parse_float(start[0]), parse_float(start[1])
        if nominal is None or applied is None:
            raise WcdError(f"{where}: {vector} could not be read back ({' '.join(start)})")
        expected = {"add": nominal + amount, "mul": nominal * amount,
                    "reciprocal": amount}[mode]
        if mode == "mul" and nominal == 0:
            raise WcdError(f"{where}: {vector} reads zero, so scaling it moves nothing")
        if not math.isclose(applied, expected, rel_tol=1e-4, abs_tol=1e-9):
            raise WcdError(f"{where}: {vector} reads {applied:g} after alter, "
                           f"expected {expected:g}")
        end = ends.get(index)
        if end is None:
            raise WcdError(f"{where}: {vector} was not read back after the analysis; "
                           "the control block must reach .endc or quit")
        if end != [start[1]]:
            raise WcdError(f"{where}: {vector} went from {start[1]} to {' '.join(end)} during "
                           "the bench, which probably reset the circuit and lost the perturbation")
        readings.append((nominal, applied))
    return Outcome(found[0][0], found[0][1], figures, readings)


def run_all(runs, bench, cells, kit, root, pdk_root, figure, jobs, timeout, progress=None,
            post=None, params=None):
    """Run every deck, at most jobs at once; any failure stops the analysis."""
    if progress is None:
        def progress(message):
            print(message, flush=True, file=sys.stdout)

    for run in runs:
        write_deck(run, bench, cells, kit, root, pdk_root,
                   f"wcd {Path(bench).name} {run.corner.name} {run.label}", params)

    totals = {}
    for run in runs:
        totals[run.corner.name] = totals.get(run.corner.name, 0) + 1
    done = {name: 0 for name in totals}

    def one(run):
        where = f"{run.corner.name} {run.label}"
        text = execute(run, timeout, post, root)
        return parse_log(text, figure, run.perturbation, f"{where} ({run.folder / 'run.log'})")

    outcomes = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(one, run): run for run in runs}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                run = futures[future]
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    wait(pending)
                    if isinstance(error, WcdError):
                        raise error
                    raise WcdError(f"{run.corner.name} {run.label}: {error}") from error
                outcomes[(run.corner.name, run.label)] = future.result()
                done[run.corner.name] += 1
                progress(f"wcd: {run.corner.name}: {done[run.corner.name]}/"
                         f"{totals[run.corner.name]} runs done")
    return outcomes
