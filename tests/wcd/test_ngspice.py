# Real ngspice runs on small circuits

import json
import shutil
from pathlib import Path

import numpy
import pytest

from wcd.cli import main
from wcd.kit import Kit, load_corners
from wcd.netlist import load_bench
from wcd.runner import Run, run_all
from wcd.study import perturbation

CASES = Path(__file__).resolve().parents[1] / "cases"


@pytest.fixture
def work(root):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    folder = root / "build" / "wcd" / "tests"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def small_signal_offset(figures, side, quantity):
    """Change of outp - outn (mV) for a unit move of one mismatch quantity.

    Solves the pair's small-signal nodes (outn, outp, tail) with an ideal
    tail source; quantity is 'vth' in volts or 'body'/'head' as a fraction.
    """
    gm = [figures["gm1_us"] * 1e-6, figures["gm2_us"] * 1e-6]
    gmb = [figures["gmb1_us"] * 1e-6, figures["gmb2_us"] * 1e-6]
    gds = [figures["gds1_us"] * 1e-6, figures["gds2_us"] * 1e-6]
    current = [figures["id1_ua"] * 1e-6, figures["id2_ua"] * 1e-6]
    load = [figures["rload_n_k"] * 1e3, figures["rload_p_k"] * 1e3]
    body = [figures["rbody_n_k"] * 1e3, figures["rbody_p_k"] * 1e3]

    matrix = numpy.zeros((3, 3))
    source = numpy.zeros(3)
    for k in range(2):
        matrix[k, k] = -1.0 / load[k] - gds[k]
        matrix[k, 2] = gm[k] + gmb[k] + gds[k]
        matrix[2, k] = gds[k]
    matrix[2, 2] = -sum(gm) - sum(gmb) - sum(gds)

    # threshold shift enters as a gate move, load change as a drop in the load
    if quantity == "vth":
        source[side] = -gm[side]
        source[2] = gm[side]
    else:
        part = body[side] if quantity == "body" else load[side] - body[side]
        source[side] = current[side] * part / load[side]
    outn, outp, _ = numpy.linalg.solve(matrix, source)
    return (outp - outn) * 1e3


def test_pair_gradient_matches_small_signal(root, work):
    out = work / "pair_tt.json"
    code = main(["run", "--bench", str(CASES / "wcd_pair_bench.spice"), "--figure", "offset_mv",
                 "--max", "5", "--corners", "tt", "--cells", str(CASES / "wcd_pair.spice"),
                 "--jobs", "2", "--work", str(work / "pair"), "--out", str(out)])
    assert code == 0
    record = json.loads(out.read_text())
    corner = record["corners"][0]
    figures = corner["nominal_figures"]
    parameters = {parameter["name"]: parameter for parameter in corner["parameters"]}
    assert len(parameters) == 8

    # compare each finite-difference term with the small-signal one
    sides = {"xdut.xm1": 0, "xdut.xrn": 0, "xdut.xm2": 1, "xdut.xrp": 1}
    for name, parameter in parameters.items():
        if parameter["quantity"] == "area":
            assert parameter["gradient"] == 0.0, name
            continue
        expected = small_signal_offset(figures, sides[parameter["path"]], parameter["quantity"])
        expected *= parameter["sigma"]
        print(f"{name}: gradient {parameter['gradient']:.5g} mV/sigma, "
              f"small-signal {expected:.5g} mV/sigma")
        assert parameter["gradient"] == pytest.approx(expected, rel=0.02), name

    # check the distance against the stored gradient
    norm = numpy.sqrt(sum(parameter["gradient"] ** 2 for parameter in parameters.values()))
    assert corner["norm"] == pytest.approx(norm, rel=1e-12)
    assert corner["beta"] == pytest.approx((5.0 - corner["nominal"]) / norm, rel=1e-12)
    assert record["worst_corner"] == "tt"
    assert {entry["name"] for entry in corner["largest"][:2]} == {"xdut.xm1 vth", "xdut.xm2 vth"}


def test_alter_forms_move_by_intended_fraction(root, pdk_root, work):
    bench = CASES / "wcd_alter_bench.spice"
    netlist, cells = load_bench(bench, [], root, pdk_root)
    kit = Kit(pdk_root)
    corner = load_corners(root / "signoff" / "homingwake.limits.toml", ["ss_cold"])[0]
    parameters = [parameter for device in netlist.walk()
                  for parameter in kit.parameters(device, corner)]
    assert len(parameters) == 7

    # run nominal, plus and minus one sigma for each parameter
    folder = work / "alter"
    runs = [Run(corner, "nominal", folder / "nominal")]
    for index, parameter in enumerate(parameters):
        for sign, label in ((1.0, "plus"), (-1.0, "minus")):
            runs.append(Run(corner, f"{index} {label}", folder / f"{index}_{label}",
                            perturbation(parameter, sign)))
    outcomes = run_all(runs, bench, cells, kit, root, pdk_root, "id_ua", 2, 600.0)
    nominal = outcomes[(corner.name, "nominal")].figures

    def moved(index, label):
        return outcomes[(corner.name, f"{index} {label}")].figures

    resistance = {("xr1", "body"): ["rbody_high_k"], ("xr1", "head"): ["rhead_high_k"],
                  ("xr2", "body"): ["rbody_xhigh_k"],
                  ("xr2", "head"): ["rhead_xhigh_k", "rtail_xhigh_k"],
                  ("xc1", "area"): ["cmim_ff"]}
    for index, parameter in enumerate(parameters):
        plus, minus = moved(index, "plus"), moved(index, "minus")
        if parameter.quantity == "vth":
            current, slope = (("id_ua", "gm_us") if parameter.path == "xm1"
                              else ("idp_ua", "gmp_us"))
            nominal_delvto, applied = outcomes[(corner.name, f"{index} plus")].readings[0]
            assert nominal_delvto != 0.0
            assert applied == pytest.approx(nominal_delvto + parameter.sigma, rel=1e-4)
            shift = (plus[current] - minus[current]) / (2 * parameter.sigma)
            print(f"{parameter.name}: d(id)/d(delvto) {shift:.5g} uA/V, gm {nominal[slope]:.5g} uS")
            # a higher nfet threshold lowers the current; the pfet's delvto lowers |Vth|
            sign = -1.0 if parameter.path == "xm1" else 1.0
            assert shift == pytest.approx(sign * nominal[slope], rel=0.01)
            continue
        for figure in resistance[(parameter.path, parameter.quantity)]:
            ratio = plus[figure] / nominal[figure] - 1.0
            print(f"{parameter.name}: {figure} moved {ratio:.5g}, sigma {parameter.sigma:.5g}")
            assert ratio == pytest.approx(parameter.sigma, rel=0.002)
        others = [name for key, names in resistance.items() if key[0] == parameter.path
                  and key[1] != parameter.quantity for name in names]
        for figure in others:
            assert plus[figure] == pytest.approx(nominal[figure], rel=1e-5)


def test_reset_bench_fails(work, capsys):
    code = main(["run", "--bench", str(CASES / "wcd_reset_bench.spice"), "--figure", "ia_ua",
                 "--min", "0", "--corners", "tt", "--cells", str(CASES / "wcd_pair.spice"),
                 "--work", str(work / "reset"), "--out", str(work / "reset.json")])
    assert code == 1
    assert "reset the circuit" in capsys.readouterr().err


def test_missing_figure_fails(work, capsys):
    code = main(["run", "--bench", str(CASES / "wcd_pair_bench.spice"), "--figure", "gain_db",
                 "--min", "0", "--corners", "tt", "--cells", str(CASES / "wcd_pair.spice"),
                 "--work", str(work / "missing"), "--out", str(work / "missing.json")])
    assert code == 1
    assert "did not print gain_db" in capsys.readouterr().err
