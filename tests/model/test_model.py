# Model extraction and sensitivity search tests
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import extract  # noqa: E402
import model_sens  # noqa: E402


def follower_gap(slope, slew, step, span):
    # closed form of dg/dt = -slew (exp(g/slope) - 1)
    return -slope * math.log(1 - (1 - math.exp(-step / slope)) * math.exp(-slew * span / slope))


@pytest.mark.parametrize("slope", [0.025, 0.05])
def test_follower_slope_known(slope):
    gap = follower_gap(slope, 100.0, 0.15, 289e-6)
    assert extract.fit_follower(100.0, gap, 0.15, 289e-6) == pytest.approx(slope, rel=0.02)


def test_follower_gap_out_of_reach():
    with pytest.raises(extract.ExtractError):
        extract.fit_follower(100.0, 0.2, 0.15, 289e-6)


def test_fit_error_counts_from_one_millivolt():
    transistor = [1.0] * len(extract.LEVELS_MV)
    model = [1.5 if level < 1 else 1.1 for level in extract.LEVELS_MV]
    assert extract.fit_error(model, transistor) == pytest.approx(0.1)
    assert extract.fit_error(transistor, model) != pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("value", [0.5, 50.0, math.nan])
def test_check_rejects(value):
    with pytest.raises(extract.ExtractError):
        extract.check("a1", value, 3, 40)


def test_settings_outside_a_bench(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(extract.ExtractError):
        extract.settings()


def test_need_missing_figure():
    with pytest.raises(extract.ExtractError):
        extract.need({"a": 1.0, "b": math.nan}, "run", "a", "b")


def search_with_threshold(monkeypatch, threshold, guess, width_db, resolution_db, budget):
    def fake_burst(folder, deck, model, amp_mv):
        amp = float(deck)
        assert amp == amp_mv
        passed = amp >= threshold
        return passed, {"toggles_ok": 1.0 if passed else 0.0, "margin_mv": amp - threshold, "vtank_mv": amp}
    monkeypatch.setattr(model_sens, "run_burst", fake_burst)
    search = model_sens.Search("fake", pathlib.Path("/nonexistent"), lambda amp: repr(amp), resolution_db, budget)
    return search, search.narrow(*search.bracket(guess, width_db))


@pytest.mark.parametrize("threshold", [1.3, 2.6])
def test_search_finds_threshold(monkeypatch, threshold):
    search, (low, high) = search_with_threshold(monkeypatch, threshold, 2.0, 1.0, 0.1, 30)
    assert low < threshold <= high
    assert model_sens.db(high / low) <= 0.1


def test_search_inside_first_bracket_takes_six_runs(monkeypatch):
    search, _ = search_with_threshold(monkeypatch, 2.02, 2.0, 1.0, 0.12, 8)
    assert search.runs == 6


def test_search_budget(monkeypatch):
    with pytest.raises(model_sens.BenchError):
        search_with_threshold(monkeypatch, 20.0, 2.0, 1.0, 0.12, 8)


def test_burst_deck_garbled(monkeypatch, tmp_path):
    garbled = tmp_path / "burst.spice"
    garbled.write_text("burst without its receiver\n.end\n")
    monkeypatch.setattr(model_sens, "BURST", garbled)
    with pytest.raises(model_sens.BenchError):
        model_sens.transistor_deck(3.0, "header.spice", "cells.spice")


def test_model_deck_swaps_receiver(monkeypatch):
    monkeypatch.setattr(extract, "osdi_line", lambda: "pre_osdi hw_rx_model.osdi")
    deck = model_sens.model_deck(2.5, "model.spice", 1.8)
    assert "hw_rx_model" in deck and ".param amp_mv=2.5" in deck
    assert "xslicer" not in deck and "cells/hw_core.spice" not in deck
    assert "xpre" not in deck and "latch.dat" not in deck
    assert "pre_osdi" in deck
