# Distance, yield and ordering

import math

import pytest

from wcd import analysis
from wcd.expr import WcdError


def linear(point):
    return 10.0 + 3.0 * point[0] - 4.0 * point[1]


def gradient_of(function, step):
    nominal = function([0.0, 0.0])
    plus = [function([step, 0.0]), function([0.0, step])]
    return nominal, analysis.forward_gradient(nominal, plus, step)


def test_phi_known_values():
    assert analysis.phi(0.0) == pytest.approx(0.5, abs=1e-12)
    assert analysis.phi(1.0) == pytest.approx(0.8413447461, abs=1e-9)
    assert analysis.phi(-2.0) == pytest.approx(0.0227501319, abs=1e-9)


@pytest.mark.parametrize("step", [1.0, 0.5])
def test_lower_bound_distance(step):
    nominal, gradient = gradient_of(linear, step)
    result = analysis.worst_case_distance(nominal, 2.0, "min", gradient)

    # check the norm, distance and partition
    assert result["norm"] == pytest.approx(5.0, rel=1e-12)
    assert result["beta"] == pytest.approx(1.6, rel=1e-12)
    assert result["yield_partition"] == pytest.approx(0.9452007083, abs=1e-9)

    # check the worst-case point lies on the bound
    point = result["worst_case_point"]
    assert point == pytest.approx([-0.96, 1.28], rel=1e-12)
    assert linear(point) == pytest.approx(2.0, rel=1e-12)
    assert math.hypot(*point) == pytest.approx(1.6, rel=1e-12)


def test_upper_bound_distance():
    nominal, gradient = gradient_of(linear, 1.0)
    result = analysis.worst_case_distance(nominal, 20.0, "max", gradient)
    assert result["beta"] == pytest.approx(2.0, rel=1e-12)
    assert result["yield_partition"] == pytest.approx(0.9772498681, abs=1e-9)
    assert result["worst_case_point"] == pytest.approx([1.2, -1.6], rel=1e-12)
    assert linear(result["worst_case_point"]) == pytest.approx(20.0, rel=1e-12)


def test_violated_bounds_are_negative():
    nominal, gradient = gradient_of(linear, 1.0)
    lower = analysis.worst_case_distance(nominal, 12.0, "min", gradient)
    upper = analysis.worst_case_distance(nominal, 8.5, "max", gradient)
    assert lower["beta"] == pytest.approx(-0.4, rel=1e-12)
    assert upper["beta"] == pytest.approx(-0.3, rel=1e-12)
    assert lower["yield_partition"] == pytest.approx(0.3445782584, abs=1e-9)
    assert linear(lower["worst_case_point"]) == pytest.approx(12.0, rel=1e-12)


def test_beta_gradient_signs():
    nominal, gradient = gradient_of(linear, 1.0)
    lower = analysis.worst_case_distance(nominal, 2.0, "min", gradient)
    upper = analysis.worst_case_distance(nominal, 20.0, "max", gradient)
    assert lower["beta_gradient"] == pytest.approx([0.6, -0.8], rel=1e-12)
    assert upper["beta_gradient"] == pytest.approx([-0.6, 0.8], rel=1e-12)


def test_central_difference_removes_curvature():
    def curved(value):
        return 1.0 + 2.0 * value + 5.0 * value * value

    forward = analysis.forward_gradient(curved(0.0), [curved(1.0)], 1.0)
    central = analysis.central_gradient([curved(1.0)], [curved(-1.0)], 1.0)
    assert forward == pytest.approx([7.0])
    assert central == pytest.approx([2.0])


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_terms_in_both_orders(reverse):
    names = ["xa vth", "xb vth", "xc body", "xd area"]
    gradient = [0.1, 3.0, -5.0, 2.0]
    if reverse:
        names, gradient = names[::-1], gradient[::-1]
    largest = analysis.largest_terms(names, gradient)
    assert [name for name, _, _ in largest] == ["xc body", "xb vth", "xd area"]
    assert largest[0][1] == -5.0
    assert largest[0][2] == pytest.approx(25.0 / 38.01, rel=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_both_orders(reverse):
    rows = [{"corner": "tt", "beta": 2.5}, {"corner": "ss_cold", "beta": 0.7},
            {"corner": "ff_hot", "beta": 1.9}]
    if reverse:
        rows = rows[::-1]
    assert analysis.worst_corner(rows)["corner"] == "ss_cold"


def test_yield_estimate():
    value, error = analysis.yield_estimate(19, 20)
    assert value == pytest.approx(0.95)
    assert error == pytest.approx(math.sqrt(0.95 * 0.05 / 20), rel=1e-12)
    assert analysis.yield_estimate(20, 20) == (1.0, 0.0)


@pytest.mark.parametrize("passes, samples", [(21, 20), (-1, 20), (3, 0), (1.5, 4)])
def test_yield_estimate_rejects_bad_counts(passes, samples):
    with pytest.raises(WcdError):
        analysis.yield_estimate(passes, samples)


def test_bad_inputs_fail():
    with pytest.raises(WcdError, match="does not move"):
        analysis.worst_case_distance(1.0, 0.0, "min", [0.0, 0.0])
    with pytest.raises(WcdError):
        analysis.worst_case_distance(float("nan"), 0.0, "min", [1.0])
    with pytest.raises(WcdError):
        analysis.worst_case_distance(1.0, 0.0, "min", [1.0, float("inf")])
    with pytest.raises(WcdError):
        analysis.worst_case_distance(1.0, 0.0, "above", [1.0])
    with pytest.raises(WcdError):
        analysis.worst_corner([])
