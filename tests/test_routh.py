# ============================================================================
# test_routh.py   Routh–Hurwitz verdict and CL bound
# ============================================================================
import math
from fractions import Fraction

import numpy
import pytest

from segnest.sizing import routh
from segnest.sizing.routh import RouthError

# Relative real part of the pair that sits just off the imaginary axis
EDGE = 1e-3

# Random polynomials held to numpy.roots
SEED        = 8191
POLYNOMIALS = 3000

# A root whose real part is within this fraction of its magnitude makes a polynomial near-marginal
MARGINAL = 1e-7


def pair(magnitude, relative_real):
    real = relative_real * magnitude
    imaginary = math.sqrt(magnitude ** 2 - real ** 2)
    return [complex(real, imaginary), complex(real, -imaginary)]


def polynomial(roots):
    return numpy.real(numpy.poly(roots))


# Well-damped roots that fill each order up to six, spread over three decades
OTHERS = {2: [], 3: [-40.0], 4: [*pair(300.0, -0.7)], 5: [-40.0, *pair(300.0, -0.7)],
          6: [-40.0, -2000.0, *pair(300.0, -0.7)]}


# ----------------------------------------------------------------------------
# Just stable and just unstable
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", range(2, 7))
def test_pair_just_inside_is_stable(order):
    verdict = routh.hurwitz(polynomial([*pair(1e3, -EDGE), *OTHERS[order]]))
    assert verdict.state == "stable"
    assert verdict.stable
    assert verdict.changes == 0
    assert len(verdict.column) == order + 1


@pytest.mark.parametrize("order", range(2, 7))
def test_pair_just_outside_is_unstable(order):
    verdict = routh.hurwitz(polynomial([*pair(1e3, EDGE), *OTHERS[order]]))
    assert verdict.state == "unstable"
    assert not verdict.stable
    assert verdict.changes == 2


@pytest.mark.parametrize("order", range(2, 7))
def test_real_root_just_right_of_origin_is_unstable(order):
    roots = [1e-3, -5.0, *OTHERS[order]][:order]
    verdict = routh.hurwitz(polynomial(roots))
    assert verdict.state == "unstable"
    assert verdict.changes == 1


@pytest.mark.parametrize("order", range(2, 7))
def test_negative_leading_coefficient_gives_the_same_verdict(order):
    for edge, state in ((-EDGE, "stable"), (EDGE, "unstable")):
        coefficients = polynomial([*pair(1e3, edge), *OTHERS[order]])
        assert routh.hurwitz(-coefficients).state == state


def test_third_order_limit_with_unequal_middle_terms_in_both_orders():
    # s^3 + a s^2 + b s + c is stable exactly when a·b > c
    for a, b in ((2.0, 3.0), (3.0, 2.0)):
        assert routh.hurwitz([1.0, a, b, 6.0 * (1 - 1e-6)]).state == "stable"
        assert routh.hurwitz([1.0, a, b, 6.0 * (1 + 1e-6)]).state == "unstable"


def test_fraction_and_integer_coefficients():
    assert routh.hurwitz([Fraction(1), 3, Fraction(3), 1]).state == "stable"
    assert routh.hurwitz(numpy.array([1, 3, 3, 1], dtype=numpy.int64)).state == "stable"


def test_all_coefficients_positive_is_not_enough():
    # (s + 10)(s^2 - s + 20) has only positive coefficients
    coefficients = polynomial([-10.0, *numpy.roots([1.0, -1.0, 20.0])])
    assert all(coefficients > 0)
    verdict = routh.hurwitz(coefficients)
    assert verdict.state == "unstable"
    assert verdict.changes == 2


def test_first_order():
    assert routh.hurwitz([2.0, 3.0]).state == "stable"
    assert routh.hurwitz([2.0, -3.0]).state == "unstable"


# ----------------------------------------------------------------------------
# Marginal and undecided
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", range(2, 7))
def test_pair_on_the_axis_is_undecided(order):
    verdict = routh.hurwitz(polynomial([1e3j, -1e3j, *OTHERS[order]]))
    assert verdict.state == "undecided"
    assert not verdict.stable
    assert verdict.changes is None


@pytest.mark.parametrize("coefficients", [[1.0, 0.0, 4.0], [1.0, 1.0, 1.0, 1.0], [1.0, 2.0, 0.0],
                                          [1.0, 3.0, 3.0, 1.0, 0.0], [1.0, 0.0, 2.0, 0.0, 1.0]])
def test_exact_zero_pivot_is_undecided(coefficients):
    assert routh.hurwitz(coefficients).state == "undecided"


def test_pivot_just_past_the_tolerance_both_ways():
    # s^3 + s^2 + s + c: the s^1 pivot is 1 - c against products of 1 and c
    inside = 1 - 0.5 * routh.TOLERANCE
    outside = 1 - 4 * routh.TOLERANCE
    assert routh.hurwitz([1.0, 1.0, 1.0, inside]).state == "undecided"
    assert routh.hurwitz([1.0, 1.0, 1.0, outside]).state == "stable"


def test_small_second_coefficient_is_weighed_against_the_largest_root_bound():
    # the bound is the largest |a(n-k)/a(n)|^(1/k), whichever k gives it
    small = 1e-12
    assert routh.hurwitz([1.0, small, 1.0]).state == "undecided"
    assert routh.hurwitz([1.0, small, 1e-30]).state == "stable"
    assert routh.hurwitz([1.0, small, 1.0, 1e-3]).state == "undecided"
    assert routh.hurwitz([1.0, small, 1e-3, 1.0]).state == "undecided"
    assert routh.hurwitz([1.0, small, 1e-30, 1e-43]).state == "stable"


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("coefficients", [[], [1.0], None, "1 2 3", b"\x01\x02", 3.0, [float("nan"), 1.0],
                                          [1.0, float("inf")], [1.0, "2"], [True, 1.0], [1.0, 1j],
                                          [1.0, None], [[1.0, 2.0], [3.0, 4.0]], [0.0, 1.0, 2.0],
                                          numpy.array([1.0, numpy.nan])])
def test_garbled_coefficients_fail(coefficients):
    with pytest.raises(RouthError):
        routh.hurwitz(coefficients)


def test_zero_leading_coefficient_fails_rather_than_dropping_the_order():
    with pytest.raises(RouthError, match="leading"):
        routh.hurwitz([0.0, 1.0, 1.0])


# ----------------------------------------------------------------------------
# Against numpy.roots
# ----------------------------------------------------------------------------
def random_polynomial(rng):
    order = int(rng.integers(2, 7))
    if rng.random() < 0.5:
        coefficients = 10 ** rng.uniform(-3, 3, order + 1)
        coefficients[1:][rng.random(order) < 0.1] *= -1
        return coefficients
    roots = []
    while len(roots) < order:
        magnitude = 10 ** rng.uniform(0, 4)
        if order - len(roots) >= 2 and rng.random() < 0.6:
            # a few pairs sit within 1e-8 of the axis on purpose
            relative = rng.choice([-1, 1]) * 1e-9 if rng.random() < 0.02 else rng.uniform(-1, 0.3)
            roots += pair(magnitude, relative)
        else:
            roots.append(magnitude * (1 if rng.random() < 0.2 else -1))
    return polynomial(roots)


def test_hurwitz_agrees_with_numpy_roots_on_a_random_sample():
    rng = numpy.random.default_rng(SEED)
    agreed, marginal, missed = 0, {state: 0 for state in routh.STATES}, []
    for index in range(POLYNOMIALS):
        coefficients = random_polynomial(rng)
        roots = numpy.roots(coefficients)
        worst = roots[numpy.argmax(roots.real)]
        verdict = routh.hurwitz(coefficients)
        if numpy.any(numpy.abs(roots.real) <= MARGINAL * numpy.abs(roots)):
            marginal[verdict.state] += 1
            continue
        right_half = int(numpy.sum(roots.real > 0))
        if verdict.state == ("stable" if worst.real < 0 else "unstable") and verdict.changes == right_half:
            agreed += 1
        else:
            missed.append((index, verdict.state, verdict.changes, right_half))
    near = ", ".join(f"{count} {state}" for state, count in marginal.items())
    print(f"hurwitz against numpy.roots: {agreed} agree, {len(missed)} differ, near-marginal {near}")
    assert not missed
    assert sum(marginal.values()) > 0
    assert agreed + sum(marginal.values()) == POLYNOMIALS


# ----------------------------------------------------------------------------
# Reduced criterion
# ----------------------------------------------------------------------------
def test_reduced_just_past_its_limit_both_ways():
    # a4 s^4 + a3 s^3 + a2 s^2 + a1 s + a0 with a4·a1/a3 = 2·6/3 = 4
    for a4, a1 in ((2.0, 6.0), (6.0, 2.0)):
        assert routh.reduced([a4, 3.0, 4.0 * (1 + 1e-12), a1, 1.0])
        assert not routh.reduced([a4, 3.0, 4.0 * (1 - 1e-12), a1, 1.0])
        assert not routh.reduced([a4, 3.0, 4.0, a1, 1.0])


def test_reduced_counts_the_index_from_the_constant_term():
    # reading the index from the leading term would give 1 > 4·2/10 and hold
    assert not routh.reduced([1.0, 2.0, 1.0, 10.0, 4.0])


def test_reduced_ignores_terms_above_the_fourth_power():
    fourth = [2.0, 3.0, 4.5, 6.0, 1.0]
    assert routh.reduced(fourth)
    assert routh.reduced([1e9, -1e9, *fourth])
    assert routh.hurwitz([1e9, -1e9, *fourth]).state == "unstable"


def test_reduced_is_not_the_full_condition():
    # holds while the s^1 pivot of the full array is negative: a3·a2·a1 < a4·a1² + a3²·a0
    coefficients = [1.0, 1.0, 3.0, 1.0, 5.0]
    assert routh.reduced(coefficients)
    assert routh.hurwitz(coefficients).state == "unstable"


def test_reduced_with_negative_leading_coefficient():
    assert routh.reduced([-2.0, -3.0, -4.5, -6.0, -1.0])


@pytest.mark.parametrize("coefficients", [[1.0, 2.0, 3.0, 4.0], [1.0, 2.0], [], [1.0, 2.0, "3", 4.0, 5.0],
                                          [0.0, 1.0, 2.0, 3.0, 4.0], [1.0, float("nan"), 1.0, 1.0, 1.0],
                                          [1.0, 0.0, 1.0, 1.0, 1.0]])
def test_reduced_fails_on_bad_input(coefficients):
    with pytest.raises(RouthError):
        routh.reduced(coefficients)


# ----------------------------------------------------------------------------
# Least load search
# ----------------------------------------------------------------------------
def test_least_load_finds_a_step():
    bound, transitions = routh.least_load(lambda load: load > 3.3e-12)
    assert bound == pytest.approx(3.3e-12, rel=1e-9)
    assert transitions == 1


def test_least_load_takes_the_last_change_in_both_orders():
    def window_then_step(load):
        return 1e-15 < load < 1e-14 or load > 2e-12

    def step_then_gap(load):
        return load > 1e-15 and not 1e-13 < load < 1.5e-12

    assert routh.least_load(window_then_step) == (pytest.approx(2e-12, rel=1e-6), 3)
    assert routh.least_load(step_then_gap) == (pytest.approx(1.5e-12, rel=1e-6), 3)


def test_least_load_at_the_ends_of_the_range():
    assert routh.least_load(lambda load: True) == (routh.LOAD_LOW, 0)
    assert routh.least_load(lambda load: False) == (None, 0)
    assert routh.least_load(lambda load: load < 1e-9)[0] is None


# ----------------------------------------------------------------------------
# Equation (11)
# ----------------------------------------------------------------------------
def test_equation_11_with_table_1():
    # gm1 = gm10 = 160 uA/V, gm8 = 800 uA/V, C1 = 50 fF
    assert routh.equation_11(50e-15, 160e-6, 800e-6, 160e-6) == pytest.approx(250e-15)


def test_equation_11_quarter_gm10_is_sixteen_times():
    full = routh.equation_11(50e-15, 160e-6, 800e-6, 160e-6)
    assert routh.equation_11(50e-15, 160e-6, 800e-6, 40e-6) == pytest.approx(16 * full)


@pytest.mark.parametrize("values", [(0.0, 1e-4, 1e-3, 1e-4), (5e-14, -1e-4, 1e-3, 1e-4),
                                    (5e-14, 1e-4, float("nan"), 1e-4), (5e-14, 1e-4, 1e-3, "1e-4")])
def test_equation_11_fails_on_bad_input(values):
    with pytest.raises(RouthError):
        routh.equation_11(*values)


# ----------------------------------------------------------------------------
# CL bound on the proposed model
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def proposed_values(tmp_path_factory):
    from segnest.sizing import equations
    return equations.tt_values("proposed", tmp_path_factory.mktemp("routh_tt"))


def reduced_at(values, load):
    from segnest.sizing import equations
    return routh.reduced(equations.Model("proposed", {**values, "cl": load}).characteristic())


@pytest.mark.parametrize("topology", ["nmc", "nmcnr", "rnmc"])
def test_only_the_proposed_scheme_has_a_cl_bound(topology):
    assert routh.cl_bound(topology, {}) is None


def test_cl_bound_of_equation_11_from_the_model_values(proposed_values):
    bound = routh.cl_bound("proposed", proposed_values)
    v = proposed_values
    assert bound.equation_11 == pytest.approx(v["c1"] * v["gm1"] * v["gm8"] / v["gm10"] ** 2)
    assert bound.load == v["cl"]
    assert bound.equation_11_stable == (v["cl"] > bound.equation_11)


def test_cl_bound_of_the_model_sits_on_the_reduced_criterion(proposed_values):
    # a tenth of gm10 puts the least CL of the reduced criterion inside the search range
    values = {**proposed_values, "gm10": proposed_values["gm10"] / 10}
    bound = routh.cl_bound("proposed", values)
    assert routh.LOAD_LOW < bound.model < routh.LOAD_HIGH
    assert reduced_at(values, bound.model * (1 + 1e-6))
    assert not reduced_at(values, bound.model * (1 - 1e-6))
    assert bound.model_stable == (values["cl"] > bound.model)


def test_cl_bound_without_a_parameter_fails(proposed_values):
    values = {key: value for key, value in proposed_values.items() if key != "gm10"}
    with pytest.raises(RouthError, match="gm10"):
        routh.cl_bound("proposed", values)
