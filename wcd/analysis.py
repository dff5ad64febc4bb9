# Worst-case distance and geometric yield

import math

from wcd.expr import WcdError


def phi(x):
    """Standard normal distribution function."""
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def forward_gradient(nominal, plus, step):
    """Finite-difference sensitivities per sigma, one parameter at a time.

    Follows the linear performance model of "Analog Design Centering and
    Sizing", section 5.3, with each parameter in standard-normal units.
    """
    if step <= 0:
        raise WcdError("the step must be positive")
    return [(value - nominal) / step for value in plus]


def central_gradient(plus, minus, step):
    if step <= 0:
        raise WcdError("the step must be positive")
    if len(plus) != len(minus):
        raise WcdError("central differences need as many minus runs as plus runs")
    return [(high - low) / (2.0 * step) for high, low in zip(plus, minus)]


def worst_case_distance(nominal, bound, kind, gradient):
    """Signed worst-case distance of one bound, its yield partition and worst-case point.

    The performance standard deviation is the gradient norm, since every
    parameter has unit variance (section 5.3). The distance is positive when
    the nominal point meets the bound (section 6.3.7), the yield partition is
    Phi(beta) (section 6.3.8), and the worst-case point is the point of the
    bounding plane nearest to the nominal one.
    """
    for value in [nominal, bound, *gradient]:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WcdError(f"not a finite number: {value!r}")
    if kind not in ("min", "max"):
        raise WcdError(f"bound kind must be min or max, not {kind!r}")
    norm = math.sqrt(sum(term * term for term in gradient))
    if norm == 0:
        raise WcdError("the figure does not move with any mismatch parameter, "
                       "so it has no worst-case distance (print a continuous figure)")

    margin = nominal - bound if kind == "min" else bound - nominal
    beta = margin / norm

    # Move against the gradient for a lower bound and along it for an upper one.
    direction = -1.0 if kind == "min" else 1.0
    point = [direction * beta * term / norm for term in gradient]
    return {
        "norm": norm,
        "beta": beta,
        "yield_partition": phi(beta),
        "worst_case_point": point,
        "beta_gradient": beta_gradient(gradient, kind, norm),
    }


def beta_gradient(gradient, kind, norm):
    """Change of beta per sigma shift of each parameter's mean (section 7.2.1)."""
    sign = 1.0 if kind == "min" else -1.0
    return [sign * term / norm for term in gradient]


def largest_terms(names, gradient, count=3):
    """Names and shares of the largest gradient terms, largest first."""
    if len(names) != len(gradient):
        raise WcdError("names and gradient differ in length")
    total = sum(term * term for term in gradient)
    order = sorted(range(len(gradient)), key=lambda index: -abs(gradient[index]))
    return [(names[index], gradient[index], gradient[index] ** 2 / total if total else 0.0)
            for index in order[:count]]


def worst_corner(rows):
    """The row with the smallest beta; rows are dicts with 'corner' and 'beta'."""
    if not rows:
        raise WcdError("no corner to choose from")
    for row in rows:
        if not math.isfinite(row["beta"]):
            raise WcdError(f"corner {row['corner']} has no finite beta")
    return min(rows, key=lambda row: row["beta"])


def yield_estimate(passes, samples):
    """Monte Carlo yield and its standard error sqrt(Y(1-Y)/N) (section 6.1.3)."""
    if not isinstance(samples, int) or samples <= 0:
        raise WcdError("the sample count must be a positive integer")
    if not isinstance(passes, int) or not 0 <= passes <= samples:
        raise WcdError("the pass count must be an integer between 0 and the sample count")
    value = passes / samples
    return value, math.sqrt(value * (1.0 - value) / samples)
