#!/usr/bin/env python3
"""Chain and burst figures

Reads the waveforms that the chain and burst decks write and prints the
figures that signoff judges, as `name = value` lines.
"""
import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import frame  # noqa: E402

COLUMNS = ["env", "thr", "dout", "bit", "valid", "vtank"]
EDGE_EARLY = 40e-6
EDGE_LATE = 160e-6
LOWEST_SUPPLY = 1.62


class MeasureError(Exception):
    pass


def load(path, columns=COLUMNS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    time, values = [], {name: [] for name in columns}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(columns):
            raise MeasureError(f"{path}:{number}: expected {2 * len(columns)} columns, found {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if any(math.isnan(x) or math.isinf(x) for x in numbers):
            raise MeasureError(f"{path}:{number}: nan or inf")
        if time and numbers[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time goes back")
        # ngspice prints a breakpoint twice at the printed precision, so keep the first
        if time and numbers[0] == time[-1]:
            continue
        time.append(numbers[0])
        for index, name in enumerate(columns):
            values[name].append(numbers[2 * index + 1])
    if len(time) < 10:
        raise MeasureError(f"{path}: only {len(time)} rows")
    values["time"] = time
    return values


def crossings(time, signal, level):
    """Return (time, +1 rising or -1 falling) where signal crosses level."""
    result = []
    for index in range(1, len(time)):
        before, after = signal[index - 1] - level, signal[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            result.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if after >= 0 else -1))
    return result


def value_at(time, signal, when):
    if when <= time[0]:
        return signal[0]
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    return signal[-1]


def window(time, signal, begin, end):
    picked = [value for moment, value in zip(time, signal) if begin <= moment <= end]
    if not picked:
        raise MeasureError(f"no samples between {begin:.6g} and {end:.6g} s")
    return picked


def received_bits(data, level):
    bits = []
    for moment, direction in crossings(data["time"], data["valid"], level):
        if direction > 0:
            # BIT is settled for the whole valid pulse, so read it a few microseconds in
            bits.append(1 if value_at(data["time"], data["bit"], moment + 5e-6) > level else 0)
    return bits


def match_edges(expected, actual):
    """Pair each expected (time, direction) with the first actual edge of that direction in its window."""
    used, pairs = set(), []
    for when, direction in expected:
        found = None
        for index, (moment, sense) in enumerate(actual):
            if index in used or sense != direction:
                continue
            if when - EDGE_EARLY <= moment <= when + EDGE_LATE:
                found = index
                break
        if found is not None:
            used.add(found)
        pairs.append((when, direction, None if found is None else actual[found][0]))
    return pairs, [edge for index, edge in enumerate(actual) if index not in used]


def run_error(pairs):
    """Largest error of an interval between like edges, the quantity the decoder reads."""
    worst = 0.0
    for direction in (1, -1):
        matched = [(ideal, real) for ideal, sense, real in pairs if sense == direction and real is not None]
        for (ideal_a, real_a), (ideal_b, real_b) in zip(matched, matched[1:]):
            worst = max(worst, abs((real_b - real_a) - (ideal_b - ideal_a)))
    return worst


def margin(data, judged_runs, pairs, nominal_trip, idle=None):
    """Smallest peak overdrive of ENV - THR beyond the trip seen at the run's own DOUT edge.

    With an idle interval (begin, end), the distance from the highest ENV - THR
    there to the rising trip counts too, so an offset that flips the slicer
    with no carrier shows as a margin below zero.
    """
    time = data["time"]
    difference = [env - thr for env, thr in zip(data["env"], data["thr"])]
    trip_at = {}
    for ideal, direction, real in pairs:
        if real is not None:
            trip_at[(round(ideal * 1e7), direction)] = value_at(time, difference, real)
    worst = math.inf
    for level, begin, end in judged_runs:
        direction = 1 if level else -1
        key = (round(begin * 1e7), direction)
        trip = trip_at.get(key, nominal_trip[direction])
        values = window(time, difference, begin, end + 20e-6)
        overdrive = max(values) - trip if direction > 0 else trip - min(values)
        # a run whose DOUT edge never came has failed, whatever ENV did
        worst = min(worst, overdrive if key in trip_at else min(overdrive, 0.0))
    if idle is not None:
        rising = [trip for (_, direction), trip in trip_at.items() if direction > 0]
        trip = sum(rising) / len(rising) if rising else nominal_trip[1]
        worst = min(worst, trip - max(window(time, difference, *idle)))
    return worst


def figures(data, halves, start, sent_bits, judged_from, burst, nominal_trip):
    # never below half the lowest supply, so a DOUT that stays low gives no edges from noise
    level = 0.5 * max(max(data["dout"]), LOWEST_SUPPLY)
    all_runs = frame.runs(halves, start)
    end = start + len(halves) * frame.HALF_BIT
    expected = [(begin, 1 if value else -1) for value, begin, _ in all_runs]
    if all_runs[-1][0]:
        expected.append((end, -1))
    expected = [(when, direction) for when, direction in expected if not (when == start and direction < 0)]
    actual = crossings(data["time"], data["dout"], level)
    pairs, extra = match_edges(expected, actual)
    judged_pairs = [pair for pair in pairs if pair[0] >= judged_from - 1e-9]
    judged_runs = [run for run in all_runs if run[1] >= judged_from - 1e-9]

    result = {}
    if not burst:
        bits = received_bits(data, 0.5 * max(max(data["valid"]), level))
        result["bits_rx"] = len(bits)
        result["bits_ok"] = sum(1 for got, sent in zip(bits, sent_bits) if got == sent)
    else:
        missing = sum(1 for pair in pairs if pair[2] is None)
        result["toggles_ok"] = 1 if missing == 0 and not extra else 0
        result["edges_missing"] = missing
        result["edges_extra"] = len(extra)
    # the burst's idle interval after RDY is judged too
    idle = (start - 400e-6, start - 10e-6) if burst else None
    result["margin_mv"] = 1e3 * margin(data, judged_runs, judged_pairs, nominal_trip, idle)

    # step from the longest on-run against the carrier-off run before it (the sync in a frame)
    longest = max((run for run in all_runs if run[0]), key=lambda run: run[2] - run[1])
    steady_on = window(data["time"], data["env"], longest[2] - 30e-6, longest[2])
    before = [run for run in all_runs if run[2] <= longest[1] + 1e-9 and not run[0]]
    if before and not burst:
        off_end = before[-1][2]
        steady_off = window(data["time"], data["env"], off_end - 30e-6, off_end)
    else:
        steady_off = window(data["time"], data["env"], start - 60e-6, start - 10e-6)
    result["env_step_mv"] = 1e3 * (sum(steady_on) / len(steady_on) - sum(steady_off) / len(steady_off))
    result["run_error_us"] = 1e6 * run_error(judged_pairs)
    steady = window(data["time"], data["vtank"], longest[2] - 60e-6, longest[2])
    result["vtank_mv"] = 1e3 * max(abs(value) for value in steady)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["chain", "burst"])
    parser.add_argument("--payload", required=True)
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--start", type=float, required=True, help="frame start in seconds")
    parser.add_argument("--data", default=None, help="waveform file (default: $SIGNOFF_DIR/KIND.dat)")
    parser.add_argument("--rise-mv", type=float, default=10.8, help="nominal rising trip of ENV - THR")
    parser.add_argument("--fall-mv", type=float, default=5.4, help="nominal falling trip of ENV - THR")
    parser.add_argument("--show", action="store_true", help="also print the sent and recovered pattern")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.data or os.path.join(folder, f"{args.kind}.dat")
    burst = args.kind == "burst"
    sent = frame.payload_bits(int(args.payload, 0), args.bits)
    halves = frame.frame_halves(sent, sync=not burst)
    # the chain is judged from the sync on, the burst from its first run
    judged_from = args.start + (0 if burst else 2 * len(frame.PREAMBLE) * frame.HALF_BIT)
    try:
        data = load(path)
        result = figures(data, halves, args.start, sent, judged_from, burst,
                         {1: args.rise_mv * 1e-3, -1: args.fall_mv * 1e-3})
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if args.show and not burst:
        level = 0.5 * max(max(data["valid"]), 0.5 * max(data["dout"]))
        got = received_bits(data, level)
        print(f"sent      {''.join(map(str, sent))}")
        print(f"recovered {''.join(map(str, got)) or '(nothing)'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
