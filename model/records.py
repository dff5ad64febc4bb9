#!/usr/bin/env python3
"""Frame records on the model"""
import argparse
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import extract  # noqa: E402
import frame  # noqa: E402

CHAIN = ROOT / "benches" / "chain.spice"
BODY = ROOT / "benches" / "chain_body.spice"
PAYLOAD = "0xB4"
START = 300e-6
CARRIER = 125e3

AMPLITUDES_MV = [1, 1.5, 2, 3, 5, 7, 10, 20, 30, 50, 70, 100, 200, 300, 500, 700, 1000]
CARRIERS_KHZ = [120, 121, 122, 123, 124, 125, 126, 127, 128, 129, 130]
BIT_RATES_KBPS = [3.8, 3.9, 4.0, 4.1, 4.2]
SWEEP_AMPLITUDES_MV = [3, 300]


class RecordError(Exception):
    pass


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise RecordError(f"the chain deck no longer has exactly one {old!r}")
    return text.replace(old, new)


def chain_deck(model_file, vdd, amp_mv, carrier, half_bit):
    """The chain deck with the model in place of hw_rx, at its own amplitude, carrier and bit rate."""
    deck = CHAIN.read_text()
    body = BODY.read_text()
    halves = frame.frame_halves(frame.payload_bits(int(PAYLOAD, 0), 8))
    stop = START + len(halves) * half_bit + 500e-6

    deck = replace_once(deck, ".param amp_mv=3", f".param amp_mv={amp_mv:g}")
    deck = replace_once(deck, ".csparam tstop = 4.2m", f".csparam tstop = {stop:.6g}")
    deck = re.sub(r"(?m)^vmod mod 0 pwl\(.*\)$", f"vmod mod 0 pwl({frame.pwl(halves, START, half_bit)})", deck)
    deck = replace_once(deck, ".include $ROOT/benches/chain_body.spice", body)

    deck = replace_once(deck, "2*3.14159265*125e3*time", f"2*3.14159265*{carrier:g}*time")
    return extract.on_model(deck, model_file, vdd).replace("$ROOT", str(ROOT))


def run(case, folder, model_file, vdd):
    name, amp_mv, carrier, half_bit = case
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    try:
        extract.run_deck(work, "chain", chain_deck(model_file, vdd, amp_mv, carrier, half_bit))
    except extract.ExtractError as problem:
        return {"status": str(problem)}
    judged = subprocess.run(["python3", str(ROOT / "benches" / "measure.py"), "chain", "--payload", PAYLOAD,
                             "--start", f"{START:g}", "--amp-mv", f"{amp_mv:g}", "--data", str(work / "chain.dat"),
                             "--no-latch"],
                            capture_output=True, text=True)
    if judged.returncode != 0:
        return {"status": f"measure failed: {judged.stderr.strip()}"}
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", judged.stdout))
    for figure in ("bits_ok", "bits_rx", "vtank_mv"):
        if figure not in figures:
            return {"status": f"measure printed no {figure}"}
    figures["status"] = "ok"
    return figures


def provenance(model_file):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "model", "benches", "cells", "rtl", "signoff"],
                           cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise RecordError("git gave no commit")
    state = " with uncommitted changes" if dirty.stdout.strip() else ""
    card = next((line for line in pathlib.Path(model_file).read_text().splitlines() if line.startswith(".model")), None)
    if card is None:
        raise RecordError(f"{model_file} holds no model card")
    return [f"# written by model/records.py (make model-records) on commit {commit.stdout.strip()}{state}",
            "# model parameters at tt from model/extract.py, run by signoff sim signoff/homingwake.toml model_sens",
            f"# {card}"]


def write(path, header, columns, rows):
    lines = header + [",".join(columns)]
    for row in rows:
        lines.append(",".join(str(row.get(column, "")) for column in columns))
    path.write_text("\n".join(lines) + "\n")
    print(f"records: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="SPICE file from model/extract.py")
    parser.add_argument("--out", default=str(ROOT / "model" / "records"))
    parser.add_argument("--work", default=str(ROOT / "build" / "model" / "records"))
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    model_file = pathlib.Path(args.model).resolve()
    out, work = pathlib.Path(args.out), pathlib.Path(args.work)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if not model_file.is_file():
            raise RecordError(f"no model file {model_file}")
        if not (ROOT / "build" / "cosim" / "hw_logic_cosim.so").is_file():
            raise RecordError("build/cosim/hw_logic_cosim.so is missing; run make cosim")
        header = provenance(model_file)
    except (RecordError, extract.ExtractError) as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1

    # list every case of the three sweeps
    nominal = frame.HALF_BIT
    sweeps = {
        "amplitude": [(f"amp_{amp:g}", amp, CARRIER, nominal) for amp in AMPLITUDES_MV],
        "carrier": [(f"carrier_{khz}_{amp:g}", amp, khz * 1e3, nominal)
                    for amp in SWEEP_AMPLITUDES_MV for khz in CARRIERS_KHZ],
        "bitrate": [(f"bitrate_{rate:g}_{amp:g}", amp, CARRIER, 1 / (2e3 * rate))
                    for amp in SWEEP_AMPLITUDES_MV for rate in BIT_RATES_KBPS],
    }

    failures = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for sweep, cases in sweeps.items():
            print(f"records: {sweep}, {len(cases)} runs", flush=True)
            results = list(pool.map(lambda case: run(case, work / sweep, model_file, args.vdd), cases))
            rows = []
            for (name, amp, carrier, half_bit), result in zip(cases, results):
                row = dict(result, amp_mv=amp, carrier_khz=f"{carrier / 1e3:g}", bit_rate_kbps=f"{1 / (2e3 * half_bit):.4g}")
                if half_bit != nominal:
                    # measure.py times its windows by the nominal half-bit, so only the bit counts hold here
                    row.pop("margin_mv", None)
                    row.pop("vtank_mv", None)
                if row["status"] != "ok":
                    failures += 1
                print(f"records: {name}: bits_ok = {row.get('bits_ok', '-')}, vtank_mv = {row.get('vtank_mv', '-')}, "
                      f"{row['status']}", flush=True)
                rows.append(row)
            write(out / f"{sweep}.csv", header,
                  ["amp_mv", "carrier_khz", "bit_rate_kbps", "vtank_mv", "bits_ok", "bits_rx", "margin_mv", "status"],
                  rows)
    if failures:
        print(f"records: {failures} runs failed, see the status column", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
