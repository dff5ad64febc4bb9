# Wake bench measurement tests
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import frame  # noqa: E402
import wake  # noqa: E402

STEP = 1e-6
HIGH = 1.8
LEVEL = 0.9


def case_named(name):
    return next(case for case in wake.cases() if case.name == name)


def synthetic(case, wake_times=(), valid_times=(), amplitude=3e-3, stop=None):
    """Rows of an ideal run: WAKE toggles at wake_times, 30 us VALID pulses and a gated carrier."""
    stop = case.stop if stop is None else stop
    runs = frame.runs(case.halves, wake.FRAME_START) if case.halves else []
    rows = []
    for step in range(int(round(stop / STEP)) + 1):
        t = step * STEP
        high = sum(1 for moment in wake_times if t >= moment) % 2
        valid = any(moment <= t < moment + 30e-6 for moment in valid_times)
        on = any(level and begin <= t < end for level, begin, end in runs)
        vtank = amplitude * math.sin(2 * math.pi * 125e3 * t) if on else 0.0
        rows.append((t, HIGH * high, HIGH * valid, 0.0, vtank))
    return rows


def load(tmp_path, case, rows):
    path = tmp_path / "wake.dat"
    path.write_text("".join(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n" for row in rows))
    return wake.read_run(case, path)


def test_case_list():
    cases = wake.cases()
    names = [case.name for case in cases]
    assert len(names) == len(set(names)) == 33
    assert sorted(case.name for case in cases if case.wake) == sorted(
        [f"right_lead{lead}_{amp}mv" for lead in wake.LEADS for amp in (3, 300)] + ["gap_2ms"])
    header = len(wake.header())
    assert header == 14
    assert len(case_named("length15").halves) == header + 30
    assert len(case_named("length17").halves) == header + 34
    assert len(case_named("cut_9").halves) == header + 19
    assert case_named("silence").stop == wake.SILENCE
    # the 16 one-bit-off payloads differ from the identifier in exactly one place each
    offsets = [case for case in cases if case.name.startswith("off_bit")]
    assert len(offsets) == 16
    for case in offsets:
        sent = int("".join(str(case.halves[header + 2 * index + 1]) for index in range(16)), 2)
        assert bin(sent ^ case.identifier).count("1") == 1


def test_identifier_nodes_msb_first():
    assert wake.identifier_nodes(0x8001).split() == ["vdd"] + ["0"] * 14 + ["vdd"]
    assert wake.identifier_nodes(0x4000).split()[1] == "vdd"


def test_expected_wake(tmp_path):
    case = case_named("right_lead00_3mv")
    data = load(tmp_path, case, synthetic(case, [case.frame_end + 400e-6], [1e-3, 2e-3]))
    passed, detail, delay = wake.judge(case, data, LEVEL)
    assert passed
    assert delay == pytest.approx(400e-6, abs=2e-6)
    assert "2 bits decoded" in detail


@pytest.mark.parametrize("times", ["never", "early", "late", "twice", "falls"])
def test_wrong_wake(tmp_path, times):
    case = case_named("right_lead00_3mv")
    end = case.frame_end
    wake_times = {"early": [end - 100e-6], "late": [end + 1.1e-3], "twice": [end + 100e-6, end + 200e-6, end + 300e-6],
                  "falls": [end + 100e-6, end + 600e-6]}.get(times, [])
    data = load(tmp_path, case, synthetic(case, wake_times))
    passed, _, _ = wake.judge(case, data, LEVEL)
    assert not passed


def test_unexpected_wake(tmp_path):
    case = case_named("length17")
    quiet = load(tmp_path, case, synthetic(case))
    assert wake.judge(case, quiet, LEVEL)[0]
    woken = load(tmp_path, case, synthetic(case, [case.frame_end + 400e-6]))
    assert not wake.judge(case, woken, LEVEL)[0]


def test_carrier_amplitude(tmp_path):
    case = case_named("off_bit3")
    data = load(tmp_path, case, synthetic(case, amplitude=3e-3))
    assert wake.carrier_mv(case, data) == pytest.approx(3.0, rel=0.01)
    assert wake.carrier_mv(case_named("sync_missing"), data) is None


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst(order):
    right = case_named("right_lead00_3mv")
    loud = case_named("right_lead00_300mv")
    wrong = case_named("off_bit0")
    results = [(right, True, 400e-6, 3.4), (right, True, 430e-6, 3.1), (loud, True, 410e-6, 350.0),
               (wrong, False, None, 3.2)][::order]
    figures = wake.summary(results)
    assert figures["cases"] == 4
    assert figures["failures"] == 1
    assert figures["wake_delay_us"] == pytest.approx(430.0)
    assert figures["vtank_3mv"] == pytest.approx(3.1)
    assert figures["vtank_300mv"] == pytest.approx(350.0)
    # the worst of 3.4, 3.1 and 3.2 against 3 mV and 350 against 300 mV
    assert figures["vtank_error_pct"] == pytest.approx(100 * 50 / 300)


def test_missing_run(tmp_path):
    with pytest.raises(wake.WakeError):
        wake.read_run(case_named("silence"), tmp_path / "none.dat")


def test_garbled_run(tmp_path):
    case = case_named("silence")
    path = tmp_path / "wake.dat"
    path.write_text("0 0 0 0 0 0 0 0\n" * 20 + "1e-3 0 1e-3 nonsense 1e-3 0 1e-3 0\n")
    with pytest.raises(wake.WakeError):
        wake.read_run(case, path)


def test_short_run(tmp_path):
    case = case_named("cut_9")
    with pytest.raises(wake.WakeError):
        load(tmp_path, case, synthetic(case, stop=case.stop / 2))
