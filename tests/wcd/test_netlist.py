# Netlist walker and mismatch sigmas

import math
import re
from pathlib import Path

import pytest

from wcd.expr import WcdError, evaluate, parse_number
from wcd.kit import Kit, load_corners
from wcd.netlist import load_bench

CASES = Path(__file__).resolve().parents[1] / "cases"


def kit_constant(pdk_root, filename, name):
    """A number from the kit, read directly from its text."""
    text = Path(pdk_root, "sky130A/libs.tech/combined/continuous", filename).read_text()
    match = re.search(rf"\b{name}\s*=\s*\{{?\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", text)
    assert match, f"{name} not found in the kit"
    return float(match.group(1))


@pytest.fixture
def walked(root, pdk_root):
    netlist, used = load_bench(CASES / "wcd_walk_bench.spice", [CASES / "wcd_walk_cells.spice"],
                               root, pdk_root)
    return {device.path: device for device in netlist.walk()}, used


def test_numbers_and_expressions():
    assert parse_number("2.5u") == pytest.approx(2.5e-6)
    assert parse_number("10Meg") == pytest.approx(1e7)
    assert parse_number("3mil") == pytest.approx(76.2e-6)
    assert parse_number("1.8V") == pytest.approx(1.8)
    assert parse_number("{w}") is None
    assert evaluate("{2*w^2 + sqrt(l)}", {"w": 3.0, "l": 4.0}.__getitem__) == pytest.approx(20.0)
    assert evaluate("agauss(1, 0.3, 3)", lambda name: 0.0, draw=2.0) == pytest.approx(1.2)
    with pytest.raises(WcdError):
        evaluate("{w ? 1 : 2}", lambda name: 1.0)
    with pytest.raises(WcdError):
        evaluate("{1/0}", lambda name: 1.0)


def test_paths_and_geometry(walked):
    devices, used = walked
    assert [path.name for path in used] == ["wcd_walk_cells.spice"]
    assert sorted(devices) == [
        "xp.xm1", "xp.xr1",
        "xtop.x1.xm1", "xtop.x1.xr1", "xtop.x2.xm1", "xtop.x2.xr1", "xtop.xc3", "xtop.xr4",
    ]
    assert devices["xtop.x1.xm1"].params["w"] == pytest.approx(6.0)
    assert devices["xtop.x1.xm1"].params["l"] == pytest.approx(0.5)
    assert devices["xtop.x1.xm1"].params["mult"] == pytest.approx(2.0)
    assert devices["xtop.x2.xm1"].params["w"] == pytest.approx(2.0)
    assert devices["xtop.x2.xr1"].params["l"] == pytest.approx(20.0)
    assert devices["xp.xm1"].params["w"] == pytest.approx(1.0)
    assert devices["xp.xr1"].params["l"] == pytest.approx(10.0)
    assert devices["xtop.xc3"].model == "sky130_fd_pr__cap_mim_m3_1"
    assert devices["xtop.xc3"].params["mult"] == pytest.approx(3.0)


def test_sigmas_follow_area(walked, root, pdk_root):
    devices, _ = walked
    kit = Kit(pdk_root)
    corner = load_corners(root / "signoff" / "homingwake.limits.toml", ["tt"])[0]

    def only(path):
        return {parameter.quantity: parameter for parameter in kit.parameters(devices[path], corner)}

    # check the pfet threshold
    pfet = kit_constant(pdk_root, "models_global.spice", "sw_mm_vth0_sky130_fd_pr__pfet_01v8")
    parameter = only("xtop.x1.xm1")["vth"]
    assert parameter.sigma == pytest.approx(pfet / math.sqrt(6.0 * 0.5 * 2.0), rel=1e-9)
    assert parameter.targets == [("@m.xtop.x1.xm1.msky130_fd_pr__pfet_01v8[delvto]", "add")]

    # check resistor bodies and heads
    xhigh = kit_constant(pdk_root, "models_global.spice", "sw_mm_sky130_fd_pr__res_xhigh_po")
    high = kit_constant(pdk_root, "models_global.spice", "sw_mm_sky130_fd_pr__res_high_po")
    head = kit_constant(pdk_root, "models_global.spice", "sw_mm_sky130_fd_pr__res_generic_po_head")
    assert only("xtop.x2.xr1")["body"].sigma == pytest.approx(xhigh / math.sqrt(0.35 * 20), rel=1e-9)
    assert only("xtop.x2.xr1")["head"].sigma == pytest.approx(head / math.sqrt(0.35), rel=1e-9)
    assert only("xtop.xr4")["body"].sigma == pytest.approx(high / math.sqrt(1 * 20 * 2), rel=1e-9)
    assert only("xtop.xr4")["head"].sigma == pytest.approx(head / math.sqrt(1 * 2), rel=1e-9)

    # check the MIM area on the kit's grown size
    cmim = kit_constant(pdk_root, "models_global.spice", "sw_mm_cmim")
    grow = kit_constant(pdk_root, "parameters_cap_nom.spice", "sw_cap_mim_dw") * 1e6
    expected = cmim / math.sqrt((5 + grow) * (4 + grow) * 3)
    assert only("xtop.xc3")["area"].sigma == pytest.approx(expected, rel=1e-9)


def test_nfet_sigma_scales_with_mult(root, pdk_root):
    kit = Kit(pdk_root)
    corner = load_corners(root / "signoff" / "homingwake.limits.toml", ["tt"])[0]

    class Single:
        path = "x1"
        model = "sky130_fd_pr__nfet_01v8"
        origin = "test"

        def __init__(self, mult):
            self.params = {"w": 4.0, "l": 2.0, "mult": mult}

    one = kit.parameters(Single(1.0), corner)[0].sigma
    four = kit.parameters(Single(4.0), corner)[0].sigma
    assert one / four == pytest.approx(2.0, rel=1e-9)

    # check the kit's geometry factor on the nfet term
    plain = kit_constant(pdk_root, "models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    assert 1.0 < one / (plain / math.sqrt(8.0)) < 1.2


def test_unknown_subckt_fails(tmp_path, root, pdk_root):
    bench = tmp_path / "bench.spice"
    bench.write_text("title\nx1 a b missing_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(WcdError, match="missing_cell"):
        load_bench(bench, [], root, pdk_root)


def test_m_on_own_subckt_fails(tmp_path, root, pdk_root):
    bench = tmp_path / "bench.spice"
    bench.write_text("title\nx1 a b 0 wcd_leaf m=2\n.control\nop\n.endc\n.end\n")
    netlist, _ = load_bench(bench, [CASES / "wcd_walk_cells.spice"], root, pdk_root)
    with pytest.raises(WcdError, match="m="):
        netlist.walk()


def test_metre_sizes_fail(tmp_path, root, pdk_root):
    bench = tmp_path / "bench.spice"
    bench.write_text("title\nx1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2u l=1u\n.end\n")
    netlist, _ = load_bench(bench, [], root, pdk_root)
    kit = Kit(pdk_root)
    corner = load_corners(root / "signoff" / "homingwake.limits.toml", ["tt"])[0]
    with pytest.raises(WcdError, match="microns"):
        kit.parameters(netlist.walk()[0], corner)


def test_device_without_rule_fails(tmp_path, root, pdk_root):
    bench = tmp_path / "bench.spice"
    bench.write_text("title\nx1 a 0 sky130_fd_pr__diode_pw2nd_05v5 area=1\n.end\n")
    netlist, _ = load_bench(bench, [], root, pdk_root)
    kit = Kit(pdk_root)
    corner = load_corners(root / "signoff" / "homingwake.limits.toml", ["tt"])[0]
    with pytest.raises(WcdError, match="no mismatch rule"):
        kit.parameters(netlist.walk()[0], corner)
