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


def synthetic(halves, start, stop, delay=20e-6, stretch=0.0, bits=(), threshold_offset=0.0):
    """Waveforms of an ideal receiver: DOUT follows the carrier after a delay, ON runs stretched."""
    rows = []
    runs = frame.runs(halves, start)
    valid_times = []
    for index, bit in enumerate(bits):
        valid_times.append((start + (14 + 2 * index + 1) * frame.HALF_BIT + 60e-6, bit))
    count = int(round(stop / STEP))
    for step in range(count):
        t = step * STEP
        carrier = 0
        for level, begin, end in runs:
            if level and begin + delay <= t < end + delay + stretch:
                carrier = 1
        env = LEVEL_ON if carrier else LEVEL_IDLE
        thr = 0.5 * (LEVEL_ON + LEVEL_IDLE) - 0.5 * 0.02 + threshold_offset
        valid = 0.0
        bit = 0.0
        for moment, value in valid_times:
            if moment <= t < moment + 30e-6:
                valid = 1.8
                bit = 1.8 * value
        rows.append((t, env, thr, 1.8 * carrier, bit, valid, 0.003 * math.sin(2 * math.pi * 125e3 * t)))
    return rows


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            t = row[0]
            handle.write(" ".join(f"{t:.9e} {value:.9e}" for value in row[1:]) + "\n")


def chain_figures(tmp_path, rows, payload_bits, start):
    path = tmp_path / "chain.dat"
    write(path, rows)
    data = measure.load(path)
    halves = frame.frame_halves(payload_bits)
    judged = start + 8 * frame.HALF_BIT
    return measure.figures(data, halves, start, payload_bits, judged, False, {1: 0.0108, -1: 0.0054})


def test_frame_halves_and_polarity():
    halves = frame.frame_halves([1, 0], sync=False)
    assert halves == [0, 1, 1, 0]
    full = frame.frame_halves([1])
    assert full[:8] == [1, 0, 0, 1, 1, 0, 0, 1]
    assert full[8:14] == [0, 0, 0, 1, 1, 1]


def test_chain_known_answer(tmp_path):
    print("chain: ideal receiver, all bits and a known margin")
    bits = [1, 0, 1, 1, 0, 1, 0, 0]
    rows = synthetic(frame.frame_halves(bits), 300e-6, 4.2e-3, bits=bits)
    result = chain_figures(tmp_path, rows, bits, 300e-6)
    assert result["bits_rx"] == 8
    assert result["bits_ok"] == 8
    assert result["run_error_us"] == pytest.approx(0.0, abs=2.5)
    # ENV - THR is +40 mV on and -20 mV off, and both edges cross at the +10 mV midpoint
    assert result["margin_mv"] == pytest.approx(30.0, abs=1.0)
    assert result["env_step_mv"] == pytest.approx(60.0, abs=0.5)
    assert result["vtank_mv"] == pytest.approx(3.0, rel=0.01)


def test_chain_wrong_bit_is_counted(tmp_path):
    print("chain: one decoded bit flipped")
    bits = [1, 0, 1, 1, 0, 1, 0, 0]
    received = list(bits)
    received[3] = 0
    rows = synthetic(frame.frame_halves(bits), 300e-6, 4.2e-3, bits=received)
    result = chain_figures(tmp_path, rows, bits, 300e-6)
    assert result["bits_rx"] == 8
    assert result["bits_ok"] == 7


def test_run_error_sees_stretch_only_once(tmp_path):
    print("chain: constant duty distortion cancels in like-edge intervals")
    bits = [1, 0, 1, 1, 0, 1, 0, 0]
    rows = synthetic(frame.frame_halves(bits), 300e-6, 4.2e-3, stretch=70e-6, bits=bits)
    result = chain_figures(tmp_path, rows, bits, 300e-6)
    assert result["run_error_us"] == pytest.approx(0.0, abs=2.5)


def test_run_error_of_one_late_edge():
    print("run error: one edge 30 us late")
    pairs = [(0.0, 1, 0.0), (250e-6, 1, 280e-6), (500e-6, 1, 500e-6), (100e-6, -1, 100e-6)]
    assert measure.run_error(pairs) * 1e6 == pytest.approx(30.0, abs=1e-6)
    moved = [(0.0, 1, 0.0), (250e-6, 1, 250e-6), (500e-6, 1, 470e-6), (100e-6, -1, 100e-6)]
    assert measure.run_error(moved) * 1e6 == pytest.approx(30.0, abs=1e-6)


def test_margin_picks_the_smallest_in_both_orders():
    print("margin: the worst run wins, whichever comes first")
    time = [i * 1e-6 for i in range(400)]
    for first, second in ((0.05, 0.02), (0.02, 0.05)):
        # each run's edge comes where ENV - THR is 10 mV, its peak is first or second
        difference = [0.01 if (t < 10e-6 or 200e-6 <= t < 210e-6) else first if t < 200e-6 else second
                      for t in time]
        data = {"time": time, "env": difference, "thr": [0.0] * len(time)}
        runs = [(1, 0.0, 150e-6), (1, 200e-6, 350e-6)]
        pairs = [(0.0, 1, 5e-6), (200e-6, 1, 205e-6)]
        worst = measure.margin(data, runs, pairs, {1: 0.03, -1: -0.01})
        assert worst == pytest.approx(0.01, abs=1e-9)


def test_crossings_directions():
    print("crossings: rising and falling are told apart")
    time = [0, 1, 2, 3, 4]
    signal = [0, 2, 2, 0, 0]
    edges = measure.crossings(time, signal, 1.0)
    assert [direction for _, direction in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(0.5)
    assert edges[1][0] == pytest.approx(2.5)


def test_burst_false_toggle_fails(tmp_path):
    print("burst: a toggle in the idle interval makes toggles_ok 0")
    bits = [0, 1, 0, 1]
    halves = frame.frame_halves(bits, sync=False)
    rows = synthetic(halves, 600e-6, 1.9e-3)
    path = tmp_path / "burst.dat"
    clean = measure.figures(measure.load(_write(path, rows)), halves, 600e-6, bits, 600e-6, True,
                            {1: 0.0108, -1: 0.0054})
    assert clean["toggles_ok"] == 1
    spoiled = [row if not (300e-6 <= row[0] < 340e-6) else row[:3] + (1.8,) + row[4:] for row in rows]
    result = measure.figures(measure.load(_write(path, spoiled)), halves, 600e-6, bits, 600e-6, True,
                             {1: 0.0108, -1: 0.0054})
    assert result["toggles_ok"] == 0
    assert result["edges_extra"] == 2


def _write(path, rows):
    write(path, rows)
    return path


def test_missing_file_fails(tmp_path):
    print("input: a missing waveform file fails")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "none.dat")


def test_garbled_file_fails(tmp_path):
    print("input: garbled numbers and short rows fail")
    path = tmp_path / "chain.dat"
    path.write_text("0 1 0 2 0 3 0 4 0 5 0 x\n" * 20)
    with pytest.raises(measure.MeasureError):
        measure.load(path)
    path.write_text("0 1 0 2\n" * 20)
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_main_exits_nonzero_without_data(tmp_path, capsys):
    print("command: no data gives a non-zero exit and no figure")
    status = measure.main(["chain", "--payload", "0xB4", "--start", "300e-6", "--data", str(tmp_path / "x.dat")])
    assert status == 1
    assert "=" not in capsys.readouterr().out


def test_idle_margin_sees_a_rise_towards_the_trip():
    print("margin: ENV - THR creeping towards the rising trip in idle sets the margin")
    time = [i * 1e-6 for i in range(600)]
    for creep in (0.002, 0.008):
        difference = [creep if t < 300e-6 else 0.02 if t < 310e-6 else 0.05 for t in time]
        data = {"time": time, "env": difference, "thr": [0.0] * len(time)}
        runs = [(1, 300e-6, 450e-6)]
        pairs = [(300e-6, 1, 300e-6)]
        worst = measure.margin(data, runs, pairs, {1: 0.01, -1: 0.005}, idle=(0.0, 290e-6))
        # the trip is read at the rising edge (20 mV), the run itself clears it by 30 mV
        assert worst == pytest.approx(0.02 - creep, abs=1e-9)


def test_repeated_time_is_dropped_and_backward_time_fails(tmp_path):
    print("input: a repeated time row is dropped, time going back fails")
    path = tmp_path / "chain.dat"
    rows = [f"{t:.3e} 1 {t:.3e} 2 {t:.3e} 3 {t:.3e} 4 {t:.3e} 5 {t:.3e} 6" for t in range(12)]
    path.write_text("\n".join(rows[:5] + [rows[4]] + rows[5:]) + "\n")
    assert len(measure.load(path)["time"]) == 12
    path.write_text("\n".join(rows[:5] + [rows[2]] + rows[5:]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_missing_edge_gives_no_positive_margin():
    print("margin: a run with no DOUT edge counts as failed even if ENV cleared the nominal trip")
    time = [i * 1e-6 for i in range(400)]
    data = {"time": time, "env": [0.05] * len(time), "thr": [0.0] * len(time)}
    runs = [(1, 100e-6, 250e-6)]
    missing = [(100e-6, 1, None)]
    assert measure.margin(data, runs, missing, {1: 0.01, -1: 0.005}) == pytest.approx(0.0)
    found = [(100e-6, 1, 100e-6)]
    assert measure.margin(data, runs, found, {1: 0.01, -1: 0.005}) == pytest.approx(0.0)
    data["env"] = [0.02 if t < 100e-6 else 0.05 for t in time]
    assert measure.margin(data, runs, found, {1: 0.01, -1: 0.005}) == pytest.approx(0.03, abs=1e-3)


def test_dout_that_never_rises_gives_no_edges(tmp_path):
    print("chain: a DOUT stuck low with millivolt noise gives no edges and no bits")
    bits = [1, 0, 1, 1, 0, 1, 0, 0]
    rows = synthetic(frame.frame_halves(bits), 300e-6, 4.2e-3)
    rows = [row[:3] + (0.001 * ((index % 3) - 1),) + row[4:] for index, row in enumerate(rows)]
    result = chain_figures(tmp_path, rows, bits, 300e-6)
    assert result["bits_rx"] == 0
    assert result["margin_mv"] <= 0
