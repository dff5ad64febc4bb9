#!/usr/bin/env python3
"""Chain and burst figures"""
import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import frame  # noqa: E402

COLUMNS = ["env", "thr", "dout", "bit", "valid", "vtank", "ea", "pk", "mok", "pok"]
LATCH_COLUMNS = ["fl", "set", "rst", "done"]
# The window timer's DONE is a slow ramp, and the latch can fall once DONE is part-way up, a
# fraction of a microsecond before RST crosses half the supply, so that counts as a reset too.
LATCH_CAUSE = 1e-6
EDGE_EARLY = 40e-6
EDGE_LATE = 160e-6
RUN_TAIL = 20e-6
LOWEST_SUPPLY = 1.62
CHAIN_IDLE = (150e-6, 10e-6)
BURST_IDLE = (400e-6, 10e-6)
# ENV ripple is read over the last 30 us (seven and a half ripple periods) of the longest carrier run
RIPPLE_SPAN = 30e-6

# output and input difference of each comparator
PATHS = {"mean": ("mok", "env", "thr"), "peak": ("pok", "ea", "pk")}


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
            raise MeasureError(f"{path}:{number}: expected {2 * len(columns)} fields, a time and a value for each of "
                               f"{' '.join(columns)}, found {len(fields)}")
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


def logic_level(signal):
    # never below half the lowest supply, so an output stuck low gives no edges from noise
    return 0.5 * max(max(signal), LOWEST_SUPPLY)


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


def difference(data, path):
    _, plus, minus = PATHS[path]
    return [a - b for a, b in zip(data[plus], data[minus])]


def received_bits(data, level, after=0.0):
    """Bits of the VALID pulses that rise after the judged frame's start; an earlier frame's bits are not counted."""
    bits = []
    for moment, direction in crossings(data["time"], data["valid"], level):
        if direction > 0 and moment >= after:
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


def read_trips(data, span, nominal):
    """Mean input difference at each comparator's own output edges within span, per direction.

    Returns {path: {direction: (trip, edge count)}}, with the nominal trip and a
    count of 0 for a direction that has no edge.
    """
    time = data["time"]
    trips = {}
    for path, (output, _, _) in PATHS.items():
        signal = difference(data, path)
        edges = [edge for edge in crossings(time, data[output], logic_level(data[output]))
                 if span[0] <= edge[0] <= span[1]]
        trips[path] = {}
        for direction in (1, -1):
            readings = [value_at(time, signal, moment) for moment, sense in edges if sense == direction]
            if readings:
                trips[path][direction] = (sum(readings) / len(readings), len(readings))
            else:
                trips[path][direction] = (nominal[path][direction], 0)
    return trips


def idle_margin(data, trips, idle):
    """Rising trip of the mean path less the highest ENV - THR with no carrier."""
    highest = max(window(data["time"], difference(data, "mean"), *idle))
    return trips["mean"][1][0] - highest


def margin(data, judged_runs, pairs, trips, idle=None):
    """Smallest overdrive of the judged runs beyond the trips, and of the idle interval if given.

    An on-run needs both comparators high, so the weaker path sets its margin.
    An off-run needs either one low, so the stronger path sets it.
    """
    time = data["time"]
    signals = {path: difference(data, path) for path in PATHS}
    arrived = {(round(ideal * 1e7), direction) for ideal, direction, real in pairs if real is not None}
    worst = math.inf
    for level, begin, end in judged_runs:
        direction = 1 if level else -1
        overdrives = []
        for path, signal in signals.items():
            values = window(time, signal, begin, end + RUN_TAIL)
            trip = trips[path][direction][0]
            overdrives.append(max(values) - trip if direction > 0 else trip - min(values))
        overdrive = min(overdrives) if direction > 0 else max(overdrives)
        # a run whose DOUT edge never came has failed, whatever the comparators saw
        if (round(begin * 1e7), direction) not in arrived:
            overdrive = min(overdrive, 0.0)
        worst = min(worst, overdrive)
    if idle is not None:
        worst = min(worst, idle_margin(data, trips, idle))
    return worst


def ripple(data, begin, end):
    """Peak-to-peak ENV between begin and end about its least-squares line, so a slow drift is not counted."""
    points = [(moment, value) for moment, value in zip(data["time"], data["env"]) if begin <= moment <= end]
    if len(points) < 3:
        raise MeasureError(f"fewer than three ENV points between {begin:g} and {end:g} s for the ripple")
    count = len(points)
    mean_t = sum(moment for moment, _ in points) / count
    mean_v = sum(value for _, value in points) / count
    spread = sum((moment - mean_t) ** 2 for moment, _ in points)
    slope = sum((moment - mean_t) * (value - mean_v) for moment, value in points) / spread
    residuals = [value - mean_v - slope * (moment - mean_t) for moment, value in points]
    return max(residuals) - min(residuals)


def shortest_run(actual, span):
    """Shortest time between consecutive DOUT edges within span, or None with fewer than two."""
    moments = [moment for moment, _ in actual if span[0] <= moment <= span[1]]
    if len(moments) < 2:
        return None
    return min(b - a for a, b in zip(moments, moments[1:]))


def expected_edges(halves, start):
    """DOUT edges that the frame's carrier calls for, as (time, direction), and its runs."""
    all_runs = frame.runs(halves, start)
    expected = [(begin, 1 if value else -1) for value, begin, _ in all_runs]
    if all_runs[-1][0]:
        expected.append((start + len(halves) * frame.HALF_BIT, -1))
    expected = [(when, direction) for when, direction in expected if not (when == start and direction < 0)]
    return expected, all_runs


def judged_span(halves, start, judged_from):
    # the judged frame spans the match windows of its first and last DOUT edges
    expected, _ = expected_edges(halves, start)
    return judged_from - EDGE_EARLY, expected[-1][0] + EDGE_LATE


def figures(data, halves, start, sent_bits, judged_from, burst, nominal):
    level = logic_level(data["dout"])
    expected, all_runs = expected_edges(halves, start)
    actual = crossings(data["time"], data["dout"], level)
    pairs, extra = match_edges(expected, actual)
    judged_pairs = [pair for pair in pairs if pair[0] >= judged_from - 1e-9]
    judged_runs = [run for run in all_runs if run[1] >= judged_from - 1e-9]
    span = judged_span(halves, start, judged_from)
    trips = read_trips(data, span, nominal)
    before, after = BURST_IDLE if burst else CHAIN_IDLE
    idle = (start - before, start - after)

    result = {}
    if not burst:
        bits = received_bits(data, 0.5 * max(max(data["valid"]), level), start)
        result["bits_rx"] = len(bits)
        result["bits_ok"] = sum(1 for got, sent in zip(bits, sent_bits) if got == sent)
    else:
        missing = sum(1 for pair in pairs if pair[2] is None)
        result["toggles_ok"] = 1 if missing == 0 and not extra else 0
        result["edges_missing"] = missing
        result["edges_extra"] = len(extra)
    # the burst's idle interval after RDY is judged in its margin too
    result["margin_mv"] = 1e3 * margin(data, judged_runs, judged_pairs, trips, idle if burst else None)
    result["idle_margin_mv"] = 1e3 * idle_margin(data, trips, idle)

    # step from the longest on-run against the carrier-off run before it (the sync in a frame)
    longest = max((run for run in all_runs if run[0]), key=lambda run: run[2] - run[1])
    steady_on = window(data["time"], data["env"], longest[2] - 30e-6, longest[2])
    before_runs = [run for run in all_runs if run[2] <= longest[1] + 1e-9 and not run[0]]
    if before_runs and not burst:
        off_end = before_runs[-1][2]
        steady_off = window(data["time"], data["env"], off_end - 30e-6, off_end)
    else:
        steady_off = window(data["time"], data["env"], start - 60e-6, start - 10e-6)
    result["env_step_mv"] = 1e3 * (sum(steady_on) / len(steady_on) - sum(steady_off) / len(steady_off))
    result["run_error_us"] = 1e6 * run_error(judged_pairs)
    steady = window(data["time"], data["vtank"], longest[2] - 60e-6, longest[2])
    result["vtank_mv"] = 1e3 * max(abs(value) for value in steady)
    result["ripple_mv"] = 1e3 * ripple(data, longest[2] - RIPPLE_SPAN, longest[2])

    # leave the figure out, not zero, when DOUT gave no run to time
    shortest = shortest_run(actual, span)
    if shortest is None:
        print("measure: fewer than two DOUT edges in the judged frame, shortest_run_us not printed", file=sys.stderr)
    else:
        result["shortest_run_us"] = 1e6 * shortest
    return result


def vtank_error(vtank_mv, amp_mv):
    """Distance of the tank's amplitude from the deck's amp_mv, in percent."""
    if not amp_mv > 0:
        raise MeasureError(f"amp_mv must be positive, not {amp_mv:g}")
    return 100 * abs(vtank_mv / amp_mv - 1)


def latch_flips(latch):
    """Count rises of the window latch with no SET near them, and falls with no RST or end of the window."""
    time = latch["time"]
    level = logic_level(latch["fl"])
    count = 0
    for moment, direction in crossings(time, latch["fl"], level):
        near = [index for index, when in enumerate(time) if abs(when - moment) <= LATCH_CAUSE]
        if direction > 0:
            caused = any(latch["set"][index] > level for index in near)
        else:
            caused = any(latch["rst"][index] > level or latch["done"][index] > level / 2 for index in near)
        count += 0 if caused else 1
    return count


def describe_trips(trips):
    lines = []
    for path, by_direction in trips.items():
        parts = []
        for direction, name in ((1, "rising"), (-1, "falling")):
            trip, count = by_direction[direction]
            source = f"mean of {count} edges" if count else "nominal"
            parts.append(f"{name} {1e3 * trip:+.2f} mV ({source})")
        lines.append(f"{path + ' trips':<12}{', '.join(parts)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["chain", "burst"])
    parser.add_argument("--payload", required=True)
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--start", type=float, required=True, help="frame start in seconds")
    parser.add_argument("--data", default=None, help="waveform file (default: $SIGNOFF_DIR/KIND.dat)")
    parser.add_argument("--latch", default=None, help="window latch file (default: latch.dat beside the waveform file)")
    parser.add_argument("--no-latch", action="store_true", help="the deck runs the model, which has no window latch")
    parser.add_argument("--rise-mv", type=float, default=10.8, help="nominal rising trip of ENV - THR")
    parser.add_argument("--fall-mv", type=float, default=5.4, help="nominal falling trip of ENV - THR")
    parser.add_argument("--peak-rise-mv", type=float, default=-20.0, help="nominal rising trip of EA - PK")
    parser.add_argument("--peak-fall-mv", type=float, default=-25.0, help="nominal falling trip of EA - PK")
    parser.add_argument("--amp-mv", type=float, default=None,
                        help="the deck's amp_mv, for vtank_error_pct (default: $SIGNOFF_AMP_MV)")
    parser.add_argument("--show", action="store_true", help="also print the trips and the sent and recovered pattern")
    args = parser.parse_args(argv)

    amp_mv = args.amp_mv
    if amp_mv is None:
        if not os.environ.get("SIGNOFF_AMP_MV"):
            print("measure: no amplitude for vtank_error_pct: give --amp-mv or set SIGNOFF_AMP_MV", file=sys.stderr)
            return 1
        amp_mv = float(os.environ["SIGNOFF_AMP_MV"])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.data or os.path.join(folder, f"{args.kind}.dat")
    latch_path = args.latch or os.path.join(os.path.dirname(path), "latch.dat")
    burst = args.kind == "burst"
    sent = frame.payload_bits(int(args.payload, 0), args.bits)
    halves = frame.frame_halves(sent, sync=not burst)
    # the chain is judged from the sync on, the burst from its first run
    judged_from = args.start + (0 if burst else 2 * len(frame.PREAMBLE) * frame.HALF_BIT)
    nominal = {"mean": {1: args.rise_mv * 1e-3, -1: args.fall_mv * 1e-3},
               "peak": {1: args.peak_rise_mv * 1e-3, -1: args.peak_fall_mv * 1e-3}}
    try:
        data = load(path)
        result = figures(data, halves, args.start, sent, judged_from, burst, nominal)
        result["vtank_error_pct"] = vtank_error(result["vtank_mv"], amp_mv)
        if not args.no_latch:
            result["latch_flips"] = latch_flips(load(latch_path, LATCH_COLUMNS))
        trips = read_trips(data, judged_span(halves, args.start, judged_from), nominal) if args.show else None
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if args.show:
        for line in describe_trips(trips):
            print(line)
    if args.show and not burst:
        level = 0.5 * max(max(data["valid"]), logic_level(data["dout"]))
        got = received_bits(data, level, args.start)
        print(f"sent      {''.join(map(str, sent))}")
        print(f"recovered {''.join(map(str, got)) or '(nothing)'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
