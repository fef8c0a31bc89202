# ============================================================================
# routh.py   Routh–Hurwitz verdict for a closed loop
# ============================================================================
import math
import numbers
from dataclasses import dataclass
from fractions import Fraction

import numpy

# A pivot is taken as zero when it is smaller than this fraction of the two
# products it is the difference of, so the verdict is undecided rather than a
# sign picked by rounding in the coefficients.
TOLERANCE = 1e-9

STATES = ("stable", "unstable", "undecided")

# Search for the least CL of the reduced criterion: a grid of two points a
# decade in F, then bisection in log CL to about 1e-7 relative
LOAD_LOW    = 1e-16
LOAD_HIGH   = 1e-8
LOAD_GRID   = 17
LOAD_STEPS  = 24

# Model parameters of Equation (11), in the order C1, gm1, gm8, gm10, CL
BOUND_PARAMETERS = ("c1", "gm1", "gm8", "gm10", "cl")


class RouthError(ValueError):
    pass


@dataclass(frozen=True)
class Verdict:
    """One of STATES, the first column of the Routh array and its sign
    changes, which are None when the array stopped on a zero pivot."""
    state: str
    column: tuple
    changes: int | None

    @property
    def stable(self):
        return self.state == "stable"


@dataclass(frozen=True)
class Bound:
    """The two least loads in F beside the candidate's own CL (load)."""
    equation_11: float
    model: float | None
    load: float
    transitions: int

    @property
    def equation_11_stable(self):
        return self.load > self.equation_11

    @property
    def model_stable(self):
        return self.model is not None and self.load > self.model


# ----------------------------------------------------------------------------
# Coefficients
# ----------------------------------------------------------------------------
def exact(coefficients, least=2):
    """The coefficients as fractions, highest power first, leading one made positive."""
    if isinstance(coefficients, (str, bytes)) or not hasattr(coefficients, "__iter__"):
        raise RouthError(f"coefficients {coefficients!r} are not a sequence of numbers")
    values = list(coefficients)
    if len(values) < least:
        raise RouthError(f"{len(values)} coefficients, at least {least} needed")
    for index, value in enumerate(values):
        if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Real):
            raise RouthError(f"coefficient {index} ({value!r}) is not a real number")
        if not math.isfinite(value):
            raise RouthError(f"coefficient {index} ({value!r}) is not finite")
    values = [as_fraction(value) for value in values]
    if values[0] == 0:
        raise RouthError("the leading coefficient is zero")
    if values[0] < 0:
        values = [-value for value in values]
    return values


def as_fraction(value):
    if isinstance(value, numbers.Rational):
        return Fraction(int(value.numerator), int(value.denominator))
    return Fraction(float(value))


def to_float(value):
    try:
        return float(value)
    except OverflowError:
        return math.copysign(math.inf, value)


# ----------------------------------------------------------------------------
# Full Hurwitz conditions
# ----------------------------------------------------------------------------
def hurwitz(coefficients):
    """Routh array of a polynomial given highest power first.

    The stable state needs every entry of the first column positive, which is
    the complete Hurwitz condition for any order. The sign changes in the first
    column count the roots in the right half plane. A pivot within TOLERANCE of
    zero stops the array with state undecided and no count, which covers roots
    on the imaginary axis and a root at the origin.
    """
    values = exact(coefficients)
    order = len(values) - 1
    width = order // 2 + 1
    upper = (values[0::2] + [Fraction(0)] * width)[:width]
    lower = (values[1::2] + [Fraction(0)] * width)[:width]
    column = [upper[0]]

    # The s^(n-1) coefficient is weighed against the largest root it could
    # come from, because it is an input and not a difference of products.
    bound = max(abs(to_float(values[k] / values[0])) ** (1.0 / k) for k in range(1, order + 1))
    if abs(lower[0]) <= TOLERANCE * values[0] * Fraction(bound):
        return Verdict("undecided", tuple(map(to_float, column + [lower[0]])), None)
    column.append(lower[0])

    # rows s^(n-2) down to s^0
    for _ in range(order - 1):
        row = []
        for j in range(width - 1):
            row.append((lower[0] * upper[j + 1] - upper[0] * lower[j + 1]) / lower[0])
        row.append(Fraction(0))
        products = abs(lower[0] * upper[1]) + abs(upper[0] * lower[1])
        if abs(row[0] * lower[0]) <= TOLERANCE * products:
            return Verdict("undecided", tuple(map(to_float, column + [row[0]])), None)
        column.append(row[0])
        upper, lower = lower, row

    changes = sum(1 for first, second in zip(column, column[1:]) if (first > 0) != (second > 0))
    stable = all(entry > 0 for entry in column)
    return Verdict("stable" if stable else "unstable", tuple(map(to_float, column)), changes)


# ----------------------------------------------------------------------------
# Reduced criterion of the paper
# ----------------------------------------------------------------------------
def reduced(coefficients):
    """a2 > a4·a1/a3 of "Improved Frequency Compensation Technique for Three-Stage
    Amplifiers" (Section 3), on coefficients given highest power first.

    a_k is the coefficient of s^k, so the index counts up from the constant
    term. Terms above s^4 are ignored, as in the paper's reduction to a
    fourth-order polynomial. The leading coefficient is made positive first.
    """
    values = exact(coefficients, least=5)
    a = values[::-1]
    if a[3] == 0:
        raise RouthError("a3 is zero, so a4·a1/a3 is undefined")
    return a[2] > a[4] * a[1] / a[3]


# ----------------------------------------------------------------------------
# CL bound of Equation (11)
# ----------------------------------------------------------------------------
def equation_11(c1, gm1, gm8, gm10):
    """Least CL of Equation (11) of the paper, C1·gm1·gm8/gm10² in F."""
    for name, value in (("c1", c1), ("gm1", gm1), ("gm8", gm8), ("gm10", gm10)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise RouthError(f"{name} {value!r} is not a positive number")
    return c1 * gm1 * gm8 / gm10 ** 2


def least_load(criterion, low=LOAD_LOW, high=LOAD_HIGH, grid=LOAD_GRID, steps=LOAD_STEPS):
    """Least CL on a log grid from low to high above which criterion(CL) holds
    up to high, narrowed by bisection, and the count of changes on the grid.

    None when the criterion fails at high. low itself when it holds on the
    whole grid, so the true bound is at or below low.
    """
    loads = numpy.geomspace(low, high, grid)
    holds = [bool(criterion(float(load))) for load in loads]
    transitions = sum(1 for first, second in zip(holds, holds[1:]) if first != second)
    if not holds[-1]:
        return None, transitions
    last = max((index for index, value in enumerate(holds) if not value), default=None)
    if last is None:
        return float(loads[0]), transitions
    failing, holding = math.log(loads[last]), math.log(loads[last + 1])
    for _ in range(steps):
        middle = (failing + holding) / 2
        if criterion(math.exp(middle)):
            holding = middle
        else:
            failing = middle
    return math.exp(holding), transitions


def cl_bound(topology, values):
    """Equation (11) of the paper and the same bound taken from the reduced
    criterion on the proposed model's own polynomial, or None for a topology
    other than proposed.

    The model's bound is the least CL above which the reduced criterion holds
    up to LOAD_HIGH, so with more than one change over CL it is the last one.
    Either bound is reported beside the full verdict and decides nothing,
    because a fourfold loss of gm10 still leaves Equation (11) under the 10 pF
    load of the block.
    """
    if topology != "proposed":
        return None
    from segnest.sizing import equations

    missing = [name for name in BOUND_PARAMETERS if name not in values]
    if missing:
        raise RouthError(f"proposed: no value of {', '.join(missing)} for the CL bound")
    c1, gm1, gm8, gm10, load = (values[name] for name in BOUND_PARAMETERS)
    bound = equation_11(c1, gm1, gm8, gm10)

    def criterion(trial):
        return reduced(equations.Model(topology, {**values, BOUND_PARAMETERS[-1]: trial}).characteristic())

    model, transitions = least_load(criterion)
    return Bound(bound, model, float(load), transitions)
