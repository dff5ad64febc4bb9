#!/usr/bin/env python3
"""Burst sensitivity of the model against the transistors"""
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

BURST = ROOT / "benches" / "burst.spice"
MEASURE = ["python3", str(ROOT / "benches" / "measure.py"), "burst", "--payload", "0x5", "--bits", "4",
           "--start", "600e-6"]
FIRST_GUESS_MV = 2.0
MODEL_RESOLUTION_DB = 0.02
XTOR_RESOLUTION_DB = 0.12
XTOR_RUNS = 8
SEARCH_LIMIT_MV = (0.1, 100.0)


class BenchError(Exception):
    pass


def log(message):
    print(f"model_sens: {message}", flush=True)


def db(ratio):
    return 20 * math.log10(ratio)


def burst_text(amp_mv):
    """The burst deck in its $ROOT form, at the given amplitude."""
    text = BURST.read_text()
    for line in (".include $ROOT/cells/hw_core.spice", ".param amp_mv=3", "xrx vdd 0 en inp inn vcm dout rdy hw_rx"):
        if line not in text:
            raise BenchError(f"{BURST} no longer has the line {line!r}")
    return text.replace(".param amp_mv=3", f".param amp_mv={amp_mv:.6g}")


def transistor_deck(amp_mv, header, netlist):
    # take hw_core, extracted or not, and the other cells from the bench's netlist
    text = burst_text(amp_mv).replace(".include $ROOT/cells/hw_core.spice", f".include {header}\n.include {netlist}")
    return text.replace("$ROOT", str(ROOT))


def model_deck(amp_mv, model_file, vdd):
    title, body = burst_text(amp_mv).split("\n", 1)
    return f"{title} (model)\n{extract.on_model(body, model_file, vdd).replace('$ROOT', str(ROOT))}"


def run_burst(folder, deck, model, amp_mv):
    """Run one burst deck and judge it as the burst bench does. Returns (passed, figures)."""
    extract.run_deck(folder, "burst", deck)
    judged = subprocess.run(MEASURE + ["--data", str(folder / "burst.dat"), "--amp-mv", f"{amp_mv:.6g}"]
                            + (["--no-latch"] if model else []),
                            capture_output=True, text=True)
    if judged.returncode != 0:
        raise BenchError(f"{folder}: measure.py failed: {judged.stderr.strip()}")
    figures = {}
    for line in judged.stdout.splitlines():
        match = re.match(r"(\w+) = (\S+)$", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    for name in ("toggles_ok", "margin_mv", "vtank_mv"):
        if name not in figures:
            raise BenchError(f"{folder}: measure.py printed no {name}")
    return figures["toggles_ok"] == 1 and figures["margin_mv"] > 0, figures


class Search:
    """Bisection in dB for the lowest amplitude that passes the burst, two runs at a time."""

    def __init__(self, name, folder, deck, resolution_db, budget, model=False):
        self.name, self.folder, self.deck, self.model = name, folder, deck, model
        self.resolution_db, self.budget = resolution_db, budget
        self.runs = 0
        self.results = {}

    def evaluate(self, amplitudes):
        amplitudes = [amp for amp in amplitudes if amp not in self.results]
        if self.runs + len(amplitudes) > self.budget:
            raise BenchError(f"{self.name}: more than {self.budget} runs needed")
        self.runs += len(amplitudes)
        with ThreadPoolExecutor(max_workers=2) as pool:
            outcomes = list(pool.map(
                lambda amp: run_burst(self.folder / f"amp_{amp:.4f}", self.deck(amp), self.model, amp), amplitudes))
        for amp, (passed, figures) in zip(amplitudes, outcomes):
            self.results[amp] = passed
            log(f"{self.name} {amp:.4f} mV: {'pass' if passed else 'fail'}, toggles_ok = {figures['toggles_ok']:g}, "
                f"margin_mv = {figures['margin_mv']:.3f}, vtank_mv = {figures['vtank_mv']:.3f}")

    def bracket(self, guess, width_db):
        low, high = guess * 10 ** (-width_db / 40), guess * 10 ** (width_db / 40)
        self.evaluate([low, high])
        while self.results[low]:
            high, low = low, low * 10 ** (-width_db / 20)
            if low < SEARCH_LIMIT_MV[0]:
                raise BenchError(f"{self.name}: passes down to {high:.3g} mV")
            self.evaluate([low])
        while not self.results[high]:
            low, high = high, high * 10 ** (width_db / 20)
            if high > SEARCH_LIMIT_MV[1]:
                raise BenchError(f"{self.name}: fails up to {low:.3g} mV")
            self.evaluate([high])
        return low, high

    def narrow(self, low, high):
        # split the bracket in three, so that two runs share each step
        while db(high / low) > self.resolution_db:
            step = (high / low) ** (1 / 3)
            inner = [low * step, low * step * step]
            self.evaluate(inner)
            if self.results[inner[0]]:
                high = inner[0]
            elif self.results[inner[1]]:
                low, high = inner[0], inner[1]
            else:
                low = inner[1]
        log(f"{self.name}: fails at {low:.4f} mV, passes at {high:.4f} mV after {self.runs} runs")
        return low, high


def main():
    try:
        env = extract.settings()
        folder = pathlib.Path(env["folder"]).parent / "model_sens"
        model_file = pathlib.Path(env["folder"]).parent / "hw_rx_model.spice"

        log("extracting the model's parameters")
        done = subprocess.run([sys.executable, str(ROOT / "model" / "extract.py"), "--out", str(model_file)])
        if done.returncode != 0:
            raise BenchError("model/extract.py failed")

        log("searching the model")
        model = Search("model", folder / "model", lambda amp: model_deck(amp, model_file, env["vdd"]),
                       MODEL_RESOLUTION_DB, 60, model=True)
        model_low, model_high = model.narrow(*model.bracket(FIRST_GUESS_MV, 6.0))
        sens_model = math.sqrt(model_low * model_high)

        # bracket the transistors 1 dB wide around the model's figure, so the search takes few runs
        log("searching the transistors")
        xtor = Search("transistors", folder / "xtor", lambda amp: transistor_deck(amp, env["header"], env["netlist"]),
                      XTOR_RESOLUTION_DB, XTOR_RUNS)
        xtor_low, xtor_high = xtor.narrow(*xtor.bracket(sens_model, 1.0))
        sens_xtor = math.sqrt(xtor_low * xtor_high)
    except (BenchError, extract.ExtractError) as problem:
        print(f"model_sens: {problem}", file=sys.stderr)
        return 1

    # print the middle of each last bracket, whose width bounds its error
    print(f"sens_model_mv = {sens_model:.4f}")
    print(f"sens_xtor_mv = {sens_xtor:.4f}")
    print(f"delta_db = {abs(db(sens_model / sens_xtor)):.3f}")
    print(f"bracket_model_db = {db(model_high / model_low):.3f}")
    print(f"bracket_xtor_db = {db(xtor_high / xtor_low):.3f}")
    print(f"xtor_runs = {xtor.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
