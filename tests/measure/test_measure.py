# Chain and burst measurement tests
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import frame  # noqa: E402
import measure  # noqa: E402

STEP = 1e-6
LEVEL_IDLE = 0.40
LEVEL_ON = 0.46
HIGH = 1.8
NOMINAL = {"mean": {1: 0.0108, -1: 0.0054}, "peak": {1: -0.020, -1: -0.025}}
BITS = [1, 0, 1, 1, 0, 1, 0, 0]


def synthetic(halves, start, stop, delay=20e-6, stretch=0.0, bits=(), lift=None, peak_stuck=False):
    """Waveforms of an ideal receiver in the decks' column order.

    DOUT follows the carrier after a delay with its on-runs stretched. ENV - THR
    is +40 mV on and -20 mV off, EA - PK is 0 on and -60 mV off, and both
    comparators switch with the carrier. lift = (begin, end, volts) raises ENV
    alone, and peak_stuck holds POK high throughout.
    """
    rows = []
    runs = frame.runs(halves, start)
    valid_times = []
    for index, bit in enumerate(bits):
        valid_times.append((start + (14 + 2 * index + 1) * frame.HALF_BIT + 60e-6, bit))
    thr = 0.5 * (LEVEL_ON + LEVEL_IDLE) - 0.5 * 0.02
    peak = LEVEL_IDLE
    for step in range(int(round(stop / STEP))):
        t = step * STEP
        carrier = 0
        for level, begin, end in runs:
            if level and begin + delay <= t < end + delay + stretch:
                carrier = 1
        ea = LEVEL_ON if carrier else LEVEL_IDLE
        peak = max(peak, ea)
        env = ea
        if lift is not None and lift[0] <= t < lift[1]:
            env += lift[2]
        mok = HIGH * carrier
        pok = HIGH if peak_stuck or ea - peak > -0.03 else 0.0
        dout = HIGH if mok > 0 and pok > 0 else 0.0
        valid = 0.0
        bit = 0.0
        for moment, value in valid_times:
            if moment <= t < moment + 30e-6:
                valid = HIGH
                bit = HIGH * value
        vtank = 0.003 * math.sin(2 * math.pi * 125e3 * t)
        rows.append((t, env, thr, dout, bit, valid, vtank, ea, peak, mok, pok))
    return rows


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            t = row[0]
            handle.write(" ".join(f"{t:.9e} {value:.9e}" for value in row[1:]) + "\n")
    return path


def with_dout(rows, begin, end, value):
    return [row if not (begin <= row[0] < end) else row[:3] + (value,) + row[4:] for row in rows]


def chain_figures(tmp_path, rows, payload_bits=BITS, start=300e-6):
    data = measure.load(write(tmp_path / "chain.dat", rows))
    halves = frame.frame_halves(payload_bits)
    judged = start + 8 * frame.HALF_BIT
    return measure.figures(data, halves, start, payload_bits, judged, False, NOMINAL)


def burst_figures(tmp_path, rows, payload_bits=(0, 1, 0, 1), start=600e-6):
    data = measure.load(write(tmp_path / "burst.dat", rows))
    halves = frame.frame_halves(list(payload_bits), sync=False)
    return measure.figures(data, halves, start, list(payload_bits), start, True, NOMINAL)


def traces(time, mean, peak):
    """Bare input differences for margin(), on THR = PK = 0."""
    zero = [0.0] * len(time)
    return {"time": time, "env": mean, "thr": zero, "ea": peak, "pk": list(zero)}


def trips(mean_rise, mean_fall, peak_rise, peak_fall):
    return {"mean": {1: (mean_rise, 1), -1: (mean_fall, 1)}, "peak": {1: (peak_rise, 1), -1: (peak_fall, 1)}}


TRIPS = trips(0.010, 0.005, -0.020, -0.025)
TIME = [i * 1e-6 for i in range(400)]
# two on-runs whose windows (run plus 20 us) end before 185 us and start at 200 us
TWO_RUNS = [(1, 0.0, 150e-6), (1, 200e-6, 350e-6)]
TWO_EDGES = [(0.0, 1, 5e-6), (200e-6, 1, 205e-6)]


def split(first, second):
    return [first if t < 185e-6 else second for t in TIME]


def test_frame_halves_and_polarity():
    halves = frame.frame_halves([1, 0], sync=False)
    assert halves == [0, 1, 1, 0]
    full = frame.frame_halves([1])
    assert full[:8] == [1, 0, 0, 1, 1, 0, 0, 1]
    assert full[8:14] == [0, 0, 0, 1, 1, 1]


def test_chain_known_answer(tmp_path):
    print("chain: ideal receiver, all bits and known figures")
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3, bits=BITS)
    result = chain_figures(tmp_path, rows)
    assert result["bits_rx"] == 8
    assert result["bits_ok"] == 8
    assert result["run_error_us"] == pytest.approx(0.0, abs=2.5)
    # every edge reads the midpoint of its step: +10 mV on the mean path, -30 mV on the peak path
    assert result["margin_mv"] == pytest.approx(30.0, abs=0.1)
    assert result["idle_margin_mv"] == pytest.approx(30.0, abs=0.1)
    assert result["shortest_run_us"] == pytest.approx(125.0, abs=1.5)
    assert result["env_step_mv"] == pytest.approx(60.0, abs=0.5)
    assert result["vtank_mv"] == pytest.approx(3.0, rel=0.01)


def test_chain_wrong_bit_is_counted(tmp_path):
    print("chain: one decoded bit flipped")
    received = list(BITS)
    received[3] = 0
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3, bits=received)
    result = chain_figures(tmp_path, rows)
    assert result["bits_rx"] == 8
    assert result["bits_ok"] == 7


def test_bits_of_an_earlier_frame_are_not_counted(tmp_path):
    print("chain: VALID pulses before the judged frame are left out")
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3, bits=BITS)
    # three wrong bits of an earlier frame, 100 to 200 us before the judged frame starts
    early = [(100e-6 + 40e-6 * index, 0.0) for index in range(3)]
    rows = [row[:4] + ((HIGH * value if moment <= row[0] < moment + 10e-6 else row[4]),
                       (HIGH if moment <= row[0] < moment + 10e-6 else row[5])) + row[6:]
            for row in rows for moment, value in [min(early, key=lambda item: abs(item[0] - row[0]))]]
    result = chain_figures(tmp_path, rows)
    assert result["bits_rx"] == 8
    assert result["bits_ok"] == 8
    data = measure.load(tmp_path / "chain.dat")
    assert len(measure.received_bits(data, 0.9)) == 11
    assert len(measure.received_bits(data, 0.9, 300e-6)) == 8


def test_run_error_sees_stretch_only_once(tmp_path):
    print("chain: constant duty distortion cancels in like-edge intervals")
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3, stretch=70e-6, bits=BITS)
    result = chain_figures(tmp_path, rows)
    assert result["run_error_us"] == pytest.approx(0.0, abs=2.5)


def test_run_error_of_one_late_edge():
    print("run error: one edge 30 us late")
    pairs = [(0.0, 1, 0.0), (250e-6, 1, 280e-6), (500e-6, 1, 500e-6), (100e-6, -1, 100e-6)]
    assert measure.run_error(pairs) * 1e6 == pytest.approx(30.0, abs=1e-6)
    moved = [(0.0, 1, 0.0), (250e-6, 1, 250e-6), (500e-6, 1, 470e-6), (100e-6, -1, 100e-6)]
    assert measure.run_error(moved) * 1e6 == pytest.approx(30.0, abs=1e-6)


def test_crossings_directions():
    print("crossings: rising and falling are told apart")
    time = [0, 1, 2, 3, 4]
    signal = [0, 2, 2, 0, 0]
    edges = measure.crossings(time, signal, 1.0)
    assert [direction for _, direction in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(0.5)
    assert edges[1][0] == pytest.approx(2.5)


def test_margin_picks_the_smallest_in_both_orders():
    print("margin: the on-run with the smaller overdrive wins, whichever comes first")
    for first, second in ((0.025, 0.018), (0.018, 0.025)):
        data = traces(TIME, split(first, second), [0.0] * len(TIME))
        worst = measure.margin(data, TWO_RUNS, TWO_EDGES, TRIPS)
        # the mean path clears 10 mV by 15 or 8 mV, the peak path clears -20 mV by 20 mV
        assert worst == pytest.approx(0.008, abs=1e-9)


def test_margin_mean_decides_one_run_and_peak_the_other():
    print("margin: each run takes its weaker path, and the weakest run wins in both orders")
    cases = [
        # run A: mean 6 mV, peak 15 mV over; run B: mean 30 mV, peak 4 mV over; worst is B's peak path
        ((0.016, -0.005), (0.040, -0.016), 0.004),
        # run A: mean 2 mV, peak 15 mV over; run B as before; worst is A's mean path
        ((0.012, -0.005), (0.040, -0.016), 0.002),
    ]
    for run_a, run_b, answer in cases:
        for first, second in ((run_a, run_b), (run_b, run_a)):
            data = traces(TIME, split(first[0], second[0]), split(first[1], second[1]))
            worst = measure.margin(data, TWO_RUNS, TWO_EDGES, TRIPS)
            print(f"  runs {first} then {second}: {1e3 * worst:.3f} mV")
            assert worst == pytest.approx(answer, abs=1e-9)


def test_on_run_needs_both_paths():
    print("margin: the peak path alone fails an on-run that the mean path clears")
    runs = [(1, 100e-6, 250e-6)]
    edges = [(100e-6, 1, 110e-6)]
    data = traces(TIME, [0.040] * len(TIME), [-0.030] * len(TIME))
    assert measure.margin(data, runs, edges, TRIPS) == pytest.approx(-0.010, abs=1e-9)
    data = traces(TIME, [0.040] * len(TIME), [-0.002] * len(TIME))
    assert measure.margin(data, runs, edges, TRIPS) == pytest.approx(0.018, abs=1e-9)


def test_off_run_needs_either_path():
    print("margin: the peak path alone makes an off-run pass that the mean path fails")
    runs = [(0, 100e-6, 250e-6)]
    edges = [(100e-6, -1, 110e-6)]
    cases = [
        # mean low to 15 mV misses its 5 mV trip by 10, peak low to -60 mV clears -25 mV by 35
        (0.015, -0.060, 0.035),
        # both miss, by 10 and by 5 mV, and the nearer one counts
        (0.015, -0.020, -0.005),
        # mean clears by 25, peak misses by 15
        (-0.020, -0.010, 0.025),
    ]
    for mean, peak, answer in cases:
        data = traces(TIME, [mean] * len(TIME), [peak] * len(TIME))
        assert measure.margin(data, runs, edges, TRIPS) == pytest.approx(answer, abs=1e-9)


def test_run_window_includes_the_tail():
    print("margin: the run's window ends 20 us after the run")
    runs = [(0, 100e-6, 200e-6)]
    edges = [(100e-6, -1, 110e-6)]
    # the low point of ENV - THR lands 15 us after the run ends, and 30 us after it is ignored
    mean = [-0.030 if 214e-6 <= t <= 216e-6 else -0.040 if 229e-6 <= t <= 231e-6 else 0.0 for t in TIME]
    data = traces(TIME, mean, [0.0] * len(TIME))
    assert measure.margin(data, runs, edges, TRIPS) == pytest.approx(0.035, abs=1e-9)


def test_idle_margin_sees_a_rise_towards_the_trip():
    print("margin: ENV - THR creeping towards the rising trip in idle sets the margin")
    time = [i * 1e-6 for i in range(600)]
    for creep in (0.002, 0.008):
        mean = [creep if t < 300e-6 else 0.05 for t in time]
        data = traces(time, mean, [0.0] * len(time))
        runs = [(1, 300e-6, 450e-6)]
        pairs = [(300e-6, 1, 300e-6)]
        known = trips(0.020, 0.005, -0.040, -0.045)
        assert measure.idle_margin(data, known, (0.0, 290e-6)) == pytest.approx(0.02 - creep, abs=1e-9)
        # the run clears the mean path's 20 mV trip by 30 mV and the peak path's by 40 mV
        worst = measure.margin(data, runs, pairs, known, idle=(0.0, 290e-6))
        assert worst == pytest.approx(0.02 - creep, abs=1e-9)
        assert measure.margin(data, runs, pairs, known) == pytest.approx(0.03, abs=1e-9)


def test_missing_edge_gives_no_positive_margin():
    print("margin: a run with no DOUT edge counts as failed even if both paths cleared their trips")
    runs = [(1, 100e-6, 250e-6)]
    data = traces(TIME, [0.05] * len(TIME), [0.0] * len(TIME))
    missing = [(100e-6, 1, None)]
    assert measure.margin(data, runs, missing, TRIPS) == pytest.approx(0.0)
    found = [(100e-6, 1, 100e-6)]
    assert measure.margin(data, runs, found, TRIPS) == pytest.approx(0.020, abs=1e-9)
    data["env"] = [-0.02] * len(TIME)
    assert measure.margin(data, runs, missing, TRIPS) == pytest.approx(-0.030, abs=1e-9)


def ramp_data(mok_high, pok_high):
    """ENV - THR rises 0.04 mV/us and EA - PK falls 0.1 mV/us from 0, outputs high in the given spans."""
    time = [i * 1e-6 for i in range(600)]

    def output(spans):
        return [HIGH if any(a <= t < b for a, b in spans) else 0.0 for t in time]

    return {"time": time, "env": [40.0 * t for t in time], "thr": [0.0] * len(time),
            "ea": [-100.0 * t for t in time], "pk": [0.0] * len(time),
            "mok": output(mok_high), "pok": output(pok_high)}


def test_trip_is_the_mean_over_edges():
    print("trips: each direction is the mean over that comparator's own edges inside the frame")
    # samples sit on whole microseconds, so each output crosses its half swing on a span bound
    data = ramp_data(mok_high=[(50.5e-6, 60.5e-6), (200.5e-6, 250.5e-6), (300.5e-6, 400.5e-6)],
                     pok_high=[(120.5e-6, 500.5e-6)])
    found = measure.read_trips(data, (100e-6, 450e-6), NOMINAL)
    mean, peak = found["mean"], found["peak"]
    # MOK rises read 8.02 and 12.02 mV and its falls 10.02 and 16.02 mV; the pulse at 50 us is outside
    assert mean[1][0] == pytest.approx(0.5 * (0.00802 + 0.01202), abs=1e-9)
    assert mean[1][1] == 2
    assert mean[-1][0] == pytest.approx(0.5 * (0.01002 + 0.01602), abs=1e-9)
    assert mean[-1][1] == 2
    # POK rises once at 120.5 us and never falls inside the frame, so its fall is nominal
    assert peak[1] == (pytest.approx(-0.01205, abs=1e-9), 1)
    assert peak[-1] == (NOMINAL["peak"][-1], 0)


def test_trip_without_edges_is_nominal():
    print("trips: a comparator with no edge in either direction takes both nominal trips")
    data = ramp_data(mok_high=[], pok_high=[(0.0, 1.0)])
    found = measure.read_trips(data, (100e-6, 450e-6), NOMINAL)
    for path in ("mean", "peak"):
        for direction in (1, -1):
            assert found[path][direction] == (NOMINAL[path][direction], 0)


def test_judged_span():
    print("span: from the early window of the first judged edge to the late window of the last fall")
    chain = measure.judged_span(frame.frame_halves(BITS), 300e-6, 1300e-6)
    # 0xB4 ends on an off half-bit, so its last fall is due at 3925 us
    assert chain == (pytest.approx(1260e-6, abs=1e-12), pytest.approx(4085e-6, abs=1e-12))
    burst = measure.judged_span(frame.frame_halves([0, 1, 0, 1], sync=False), 600e-6, 600e-6)
    assert burst == (pytest.approx(560e-6, abs=1e-12), pytest.approx(1760e-6, abs=1e-12))


def test_shortest_run_low_and_high(tmp_path):
    print("shortest run: a stretch shortens the low runs, a squeeze the high runs")
    halves = frame.frame_halves(BITS)
    for stretch, answer in ((50e-6, 75.0), (-30e-6, 95.0)):
        result = chain_figures(tmp_path, synthetic(halves, 300e-6, 4.2e-3, stretch=stretch, bits=BITS))
        print(f"  stretch {1e6 * stretch:+.0f} us: shortest run {result['shortest_run_us']:.2f} us")
        assert result["shortest_run_us"] == pytest.approx(answer, abs=1.5)


def test_shortest_run_sees_a_glitch_inside_the_frame_only(tmp_path):
    print("shortest run: a DOUT dip inside the judged frame counts, one in the preamble does not")
    halves = frame.frame_halves(BITS)
    rows = synthetic(halves, 300e-6, 4.2e-3, bits=BITS)
    # DOUT is high from 320 us to 445 us in the preamble and from 1695 us to 2070 us in the sync
    early = with_dout(rows, 350e-6, 360e-6, 0.0)
    assert chain_figures(tmp_path, early)["shortest_run_us"] == pytest.approx(125.0, abs=1.5)
    glitch = with_dout(rows, 1800e-6, 1820e-6, 0.0)
    assert chain_figures(tmp_path, glitch)["shortest_run_us"] == pytest.approx(20.0, abs=1.5)


def test_idle_margin_windows(tmp_path):
    print("idle margin: ENV lifted before the frame, inside and outside each bench's idle interval")
    chain_halves = frame.frame_halves(BITS)
    burst_halves = frame.frame_halves([0, 1, 0, 1], sync=False)
    # a 25 mV lift puts ENV - THR at +5 mV, 5 mV below the 10 mV trip read at the edges
    inside = chain_figures(tmp_path, synthetic(chain_halves, 300e-6, 4.2e-3, bits=BITS,
                                               lift=(200e-6, 250e-6, 0.025)))
    assert inside["idle_margin_mv"] == pytest.approx(5.0, abs=0.1)
    assert inside["margin_mv"] == pytest.approx(30.0, abs=0.1)
    outside = chain_figures(tmp_path, synthetic(chain_halves, 300e-6, 4.2e-3, bits=BITS,
                                                lift=(100e-6, 140e-6, 0.025)))
    assert outside["idle_margin_mv"] == pytest.approx(30.0, abs=0.1)

    # the burst judges 200 us to 590 us, in its margin as well
    inside = burst_figures(tmp_path, synthetic(burst_halves, 600e-6, 1.9e-3, lift=(220e-6, 260e-6, 0.025)))
    assert inside["idle_margin_mv"] == pytest.approx(5.0, abs=0.1)
    assert inside["margin_mv"] == pytest.approx(5.0, abs=0.1)
    outside = burst_figures(tmp_path, synthetic(burst_halves, 600e-6, 1.9e-3, lift=(150e-6, 190e-6, 0.025)))
    assert outside["idle_margin_mv"] == pytest.approx(30.0, abs=0.1)
    assert outside["margin_mv"] == pytest.approx(30.0, abs=0.1)


def test_burst_false_toggle_fails(tmp_path):
    print("burst: a toggle in the idle interval makes toggles_ok 0")
    halves = frame.frame_halves([0, 1, 0, 1], sync=False)
    rows = synthetic(halves, 600e-6, 1.9e-3)
    clean = burst_figures(tmp_path, rows)
    assert clean["toggles_ok"] == 1
    assert clean["shortest_run_us"] == pytest.approx(125.0, abs=1.5)
    result = burst_figures(tmp_path, with_dout(rows, 300e-6, 340e-6, HIGH))
    assert result["toggles_ok"] == 0
    assert result["edges_extra"] == 2


def test_burst_bounce_after_the_last_fall_is_the_shortest_run(tmp_path):
    print("burst: DOUT high again for 10 us just after its last fall")
    halves = frame.frame_halves([0, 1, 0, 1], sync=False)
    # the last fall comes at 1620 us, the bounce from 1640 us to 1650 us
    rows = with_dout(synthetic(halves, 600e-6, 1.9e-3), 1640e-6, 1650e-6, HIGH)
    result = burst_figures(tmp_path, rows)
    assert result["toggles_ok"] == 0
    assert result["edges_extra"] == 2
    assert result["shortest_run_us"] == pytest.approx(10.0, abs=1.5)


def latch_rows(time, flips=(), resets=(), ends=(), vdd=1.8):
    """FL set from the start and toggled at each flip time, RST asserted for 2 us at each reset time,
    DONE at a third of the supply from each end time on."""
    rows = []
    for moment in time:
        state = sum(1 for flip in flips if moment >= flip) % 2 == 0
        reset = any(0 <= moment - when < 2e-6 for when in resets)
        done = any(moment >= when for when in ends)
        rows.append((moment, vdd if state else 0.0, 0.0, vdd if reset else 0.0, vdd / 3 if done else 0.0))
    return rows


def run_main(tmp_path, capsys, rows, *options):
    path = write(tmp_path / "chain.dat", rows)
    write(tmp_path / "latch.dat", latch_rows([row[0] for row in rows]))
    status = measure.main(["chain", "--payload", "0xB4", "--start", "300e-6", "--data", str(path), "--amp-mv", "3",
                           *options])
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in printed.items()}


def test_main_prints_every_figure_and_uses_nominal_peak_trips(tmp_path, capsys):
    print("command: every figure printed, the peak path's nominal trips from the defaults and options")
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3, bits=BITS, peak_stuck=True)
    status, printed = run_main(tmp_path, capsys, rows)
    assert status == 0
    assert set(printed) == {"bits_rx", "bits_ok", "margin_mv", "idle_margin_mv", "env_step_mv",
                            "run_error_us", "vtank_mv", "ripple_mv", "shortest_run_us", "latch_flips", "vtank_error_pct"}
    assert printed["latch_flips"] == 0
    # POK never switches, so the on-runs clear the -20 mV default by 20 mV and the mean path's 30 mV
    assert printed["margin_mv"] == pytest.approx(20.0, abs=0.1)
    status, printed = run_main(tmp_path, capsys, rows, "--peak-rise-mv", "-12")
    assert status == 0
    assert printed["margin_mv"] == pytest.approx(12.0, abs=0.1)


def test_main_maps_each_trip_option(tmp_path, capsys, monkeypatch):
    print("command: each nominal trip option reaches its own path and direction")
    seen = []
    real = measure.figures

    def spy(*arguments):
        seen.append(arguments[-1])
        return real(*arguments)

    monkeypatch.setattr(measure, "figures", spy)
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3, bits=BITS)
    run_main(tmp_path, capsys, rows)
    run_main(tmp_path, capsys, rows, "--rise-mv", "11", "--fall-mv", "3", "--peak-rise-mv", "-17",
             "--peak-fall-mv", "-29")
    expected = [{"mean": {1: 0.0108, -1: 0.0054}, "peak": {1: -0.020, -1: -0.025}},
                {"mean": {1: 0.011, -1: 0.003}, "peak": {1: -0.017, -1: -0.029}}]
    assert len(seen) == 2
    for got, want in zip(seen, expected):
        for path in ("mean", "peak"):
            for direction in (1, -1):
                assert got[path][direction] == pytest.approx(want[path][direction], abs=1e-12)


def test_dout_that_never_rises_gives_no_edges(tmp_path, capsys):
    print("chain: a DOUT stuck low with millivolt noise gives no edges, no bits and no shortest run")
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3)
    rows = [row[:3] + (0.001 * ((index % 3) - 1),) + row[4:] for index, row in enumerate(rows)]
    result = chain_figures(tmp_path, rows)
    assert result["bits_rx"] == 0
    assert result["margin_mv"] <= 0
    assert "shortest_run_us" not in result
    assert "shortest_run_us not printed" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    print("input: a missing waveform file fails")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "none.dat")


def ten_columns(t, values=range(1, 11)):
    return " ".join(f"{t:.3e} {value}" for value in values)


def test_garbled_file_fails(tmp_path):
    print("input: garbled numbers, nan, short rows and the old six columns fail")
    path = tmp_path / "chain.dat"
    bad = [ten_columns(t, [1, 2, 3, 4, 5, 6, 7, 8, 9, "x"]) for t in range(20)]
    cases = {
        "garbled": bad,
        "nan": [ten_columns(t, [1, 2, 3, 4, 5, 6, "nan", 8, 9, 10]) for t in range(20)],
        "inf": [ten_columns(t, [1, 2, 3, 4, 5, 6, 7, 8, "inf", 10]) for t in range(20)],
        "short rows": ["0 1 0 2"] * 20,
        "six columns": [" ".join(f"{t:.3e} {value}" for value in range(1, 7)) for t in range(20)],
        "nine columns": [" ".join(f"{t:.3e} {value}" for value in range(1, 10)) for t in range(20)],
        "too few rows": [ten_columns(t) for t in range(9)],
        "empty": [],
    }
    for name, lines in cases.items():
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(measure.MeasureError) as caught:
            measure.load(path)
        print(f"  {name}: {caught.value}")
    path.write_text("\n".join(ten_columns(t) for t in range(10)) + "\n")
    assert len(measure.load(path)["time"]) == 10


def test_old_six_column_file_names_the_columns(tmp_path):
    print("input: a file from the old decks says what the ten columns are")
    path = tmp_path / "chain.dat"
    path.write_text("\n".join(" ".join(f"{t:.3e} {value}" for value in range(1, 7)) for t in range(20)) + "\n")
    with pytest.raises(measure.MeasureError, match="expected 20 fields.*env thr dout bit valid vtank ea pk mok pok"):
        measure.load(path)


def test_repeated_time_is_dropped_and_backward_time_fails(tmp_path):
    print("input: a repeated time row is dropped, time going back fails")
    path = tmp_path / "chain.dat"
    rows = [ten_columns(t) for t in range(12)]
    path.write_text("\n".join(rows[:5] + [rows[4]] + rows[5:]) + "\n")
    assert len(measure.load(path)["time"]) == 12
    path.write_text("\n".join(rows[:5] + [rows[2]] + rows[5:]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_main_exits_nonzero_without_data(tmp_path, capsys):
    print("command: no data or garbled data gives a non-zero exit and no figure")
    status = measure.main(["chain", "--payload", "0xB4", "--start", "300e-6", "--data", str(tmp_path / "x.dat"),
                           "--amp-mv", "3"])
    assert status == 1
    assert "=" not in capsys.readouterr().out
    path = tmp_path / "burst.dat"
    path.write_text("\n".join(ten_columns(t, [1, 2, 3, 4, 5, 6, 7, 8, 9, "1.0.0"]) for t in range(20)) + "\n")
    status = measure.main(["burst", "--payload", "0x5", "--bits", "4", "--start", "600e-6", "--data", str(path),
                           "--amp-mv", "3"])
    assert status == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "not a number" in captured.err


def test_ripple_ignores_a_slope_and_reads_a_sine():
    print("ripple: a 250 kHz sine of 2 mV peak-to-peak on a 10 mV/ms ramp reads 2 mV")
    times = [index * 0.1e-6 for index in range(400)]
    env = [0.4 + 10.0 * moment + 1e-3 * math.sin(2 * math.pi * 250e3 * moment) for moment in times]
    data = {"time": times, "env": env}
    assert measure.ripple(data, 0.0, 30e-6) == pytest.approx(2e-3, rel=0.02)


def test_ripple_needs_points():
    print("ripple: a window with fewer than three points fails")
    data = {"time": [0.0, 1e-6], "env": [0.4, 0.4]}
    with pytest.raises(measure.MeasureError):
        measure.ripple(data, 0.0, 1e-6)


def test_latch_flips_counts_only_changes_without_set_or_reset(tmp_path):
    print("latch: a change with RST or DONE up within a microsecond is the window's end, one without is a flip")
    time = [index * 0.25e-6 for index in range(8000)]
    # the latch falls at 500 us and rises at 700 us with no cause, then RST ends the window at 1000 us
    rows = latch_rows(time, flips=(500e-6, 700e-6, 1000.5e-6), resets=(1000e-6,))
    latch = measure.load(write(tmp_path / "latch.dat", rows), measure.LATCH_COLUMNS)
    assert measure.latch_flips(latch) == 2
    rows = latch_rows(time, flips=(1000.5e-6,), resets=(1000e-6,))
    latch = measure.load(write(tmp_path / "latch.dat", rows), measure.LATCH_COLUMNS)
    assert measure.latch_flips(latch) == 0
    # a fall next to a SET is still a flip
    rows = [(row[0], row[1], 1.8 if 1000e-6 <= row[0] < 1001e-6 else 0.0) + row[3:]
            for row in latch_rows(time, flips=(1000.5e-6,))]
    latch = measure.load(write(tmp_path / "latch.dat", rows), measure.LATCH_COLUMNS)
    assert measure.latch_flips(latch) == 1
    # the latch falls with DONE part-way up and RST still low, which ends the window as well
    rows = latch_rows(time, flips=(1000.5e-6,), ends=(1000e-6,))
    latch = measure.load(write(tmp_path / "latch.dat", rows), measure.LATCH_COLUMNS)
    assert measure.latch_flips(latch) == 0


def test_missing_latch_file_fails_unless_the_deck_runs_the_model(tmp_path, capsys):
    print("command: a deck of the transistors must write latch.dat, the model's deck says it has none")
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3, bits=BITS)
    path = write(tmp_path / "chain.dat", rows)
    status = measure.main(["chain", "--payload", "0xB4", "--start", "300e-6", "--data", str(path), "--amp-mv", "3"])
    assert status == 1
    assert "latch.dat" in capsys.readouterr().err
    status = measure.main(["chain", "--payload", "0xB4", "--start", "300e-6", "--data", str(path), "--amp-mv", "3",
                           "--no-latch"])
    assert status == 0
    assert "latch_flips" not in capsys.readouterr().out


def test_vtank_error_known_answer():
    print("vtank: 2.91 mV against 3 mV is 3 %, a factor of 2 either way is 50 or 100 %")
    assert measure.vtank_error(3.0, 3.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.vtank_error(2.91, 3.0) == pytest.approx(3.0, rel=1e-9)
    assert measure.vtank_error(3.09, 3.0) == pytest.approx(3.0, rel=1e-9)
    assert measure.vtank_error(6.0, 3.0) == pytest.approx(100.0, rel=1e-9)
    assert measure.vtank_error(1.5, 3.0) == pytest.approx(50.0, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.vtank_error(3.0, 0.0)


def test_main_vtank_error_from_option_or_environment(tmp_path, capsys, monkeypatch):
    print("command: vtank_error_pct against --amp-mv or SIGNOFF_AMP_MV, and no figure without either")
    rows = synthetic(frame.frame_halves(BITS), 300e-6, 4.2e-3, bits=BITS)
    monkeypatch.delenv("SIGNOFF_AMP_MV", raising=False)
    status, printed = run_main(tmp_path, capsys, rows)
    assert status == 0
    assert printed["vtank_error_pct"] == pytest.approx(0.0, abs=1.0)

    # a tank at twice or half the amplitude that the deck asked for
    path = tmp_path / "chain.dat"
    for amplitude, error in (("1.5", 100.0), ("6", 50.0)):
        status = measure.main(["chain", "--payload", "0xB4", "--start", "300e-6", "--data", str(path),
                               "--amp-mv", amplitude])
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert status == 0
        assert float(printed["vtank_error_pct"]) == pytest.approx(error, rel=0.02)

    status = measure.main(["chain", "--payload", "0xB4", "--start", "300e-6", "--data", str(path)])
    captured = capsys.readouterr()
    assert status == 1
    assert "=" not in captured.out
    assert "SIGNOFF_AMP_MV" in captured.err

    monkeypatch.setenv("SIGNOFF_AMP_MV", "3.0")
    status = measure.main(["chain", "--payload", "0xB4", "--start", "300e-6", "--data", str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert status == 0
    assert float(printed["vtank_error_pct"]) == pytest.approx(0.0, abs=1.0)
