import math
from dataclasses import dataclass

import pytest

from sizer.aggregate import AggregateError, shortfall, worst, worst_all


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    samples: int | None = None
    statistic: str | None = None
    corners: list[str] | None = None
    cell: str | None = None
    source: str = "tests/test_aggregate.py"
    scale: float | None = None


STEP_TIME = Row("step_time", "step_timing.step_ns", max=50, unit="ns")
STEPS_TAKEN = Row("steps_taken", "staircase.steps", min=28)
DNL = Row("dnl", "dnl.dnl_lsb", min=-0.5, max=0.5, unit="LSB")
COARSE_TOP = Row("top_of_span_coarse_code", "coarse_top.n_ci", min=32, max=32)

CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ss_85C_1v62", "ff_0C_1v98", "ff_85C_1v98"]
FIRST, LAST = CORNERS[0], CORNERS[-1]


def at(corners, values):
    """Figures keyed in the reverse of the spec's order, one value a corner."""
    return {corner: [value] for corner, value in reversed(list(zip(corners, values)))}


# one-sided rows, the worst corner first and last

@pytest.mark.parametrize("values, expected", [
    ([48.0, 31.0, 35.5, 22.0, 20.5], FIRST),
    ([20.5, 31.0, 35.5, 22.0, 48.0], LAST),
])
def test_max_row_takes_greatest(values, expected):
    r = worst(STEP_TIME, at(CORNERS, values), CORNERS)
    assert r.corner == expected, f"{r.corner} is not the worst corner"
    assert r.greatest_corner == expected, f"{r.greatest_corner} is not the worst corner"
    assert (r.value, r.side, r.least) == (48.0, "max", None)


@pytest.mark.parametrize("values, expected", [
    ([28.5, 32.0, 31.0, 32.0, 32.0], FIRST),
    ([32.0, 32.0, 31.0, 32.0, 28.5], LAST),
])
def test_min_row_takes_least(values, expected):
    r = worst(STEPS_TAKEN, at(CORNERS, values), CORNERS)
    assert r.corner == expected, f"{r.corner} is not the worst corner"
    assert r.least_corner == expected, f"{r.least_corner} is not the worst corner"
    assert (r.value, r.side, r.greatest) == (28.5, "min", None)


@pytest.mark.parametrize("values, high, low", [
    ([0.42, 0.1, -0.05, 0.2, -0.31], FIRST, LAST),
    ([-0.31, 0.1, -0.05, 0.2, 0.42], LAST, FIRST),
])
def test_two_sided_row_takes_both(values, high, low):
    r = worst(DNL, at(CORNERS, values), CORNERS)
    assert r.greatest_corner == high, f"{r.greatest_corner} is not the worst corner"
    assert r.least_corner == low, f"{r.least_corner} is not the worst corner"
    assert (r.greatest, r.least) == (0.42, -0.31)
    assert r.side == "max"
    assert r.corner == high, f"{r.corner} is not the worst corner"


def test_tie_goes_to_first_corner():
    figures = {corner: [45.0] for corner in reversed(CORNERS)}
    r = worst(STEP_TIME, figures, CORNERS)
    assert r.corner == FIRST, f"{r.corner} is not the worst corner (a tie goes to the first listed)"


# several values under one name (R11)

def test_worst_of_eight_steps_counts():
    steps = [31.2, 31.4, 31.1, 31.3, 47.5, 31.2, 31.0, 31.3]
    figures = {"tt_27C_1v80": [30.0], "ss_85C_1v62": [45.0], "ff_0C_1v98": steps}
    r = worst(STEP_TIME, figures, ["tt_27C_1v80", "ss_85C_1v62", "ff_0C_1v98"])
    assert r.corner == "ff_0C_1v98", f"{r.corner} is not the worst corner"
    assert r.value == steps[4]


def test_dnl_low_and_high_printed_at_each_corner():
    corners = ["tt_27C_1v80", "ss_85C_1v62", "ff_0C_1v98"]
    figures = {"tt_27C_1v80": [-0.12, 0.2], "ss_85C_1v62": [-0.38, 0.15], "ff_0C_1v98": [-0.1, 0.31]}
    r = worst(DNL, figures, corners)
    assert r.greatest_corner == "ff_0C_1v98", f"{r.greatest_corner} is not the worst corner"
    assert r.least_corner == "ss_85C_1v62", f"{r.least_corner} is not the worst corner"
    assert (r.greatest, r.least, r.side) == (0.31, -0.38, "min")
    assert r.margin == pytest.approx((-0.38 + 0.5) / 0.5)


# margins at and just past each limit

@pytest.mark.parametrize("row, value, side", [
    (STEP_TIME, 50.0, "max"),
    (STEPS_TAKEN, 28.0, "min"),
    (DNL, 0.5, "max"),
    (DNL, -0.5, "min"),
])
def test_limit_itself_is_met(row, value, side):
    r = worst(row, {"tt_27C_1v80": [value]}, ["tt_27C_1v80"])
    assert (r.margin, r.met, r.side) == (0.0, True, side)


@pytest.mark.parametrize("row, value, side", [
    (STEP_TIME, 50.0 * (1 + 1e-9), "max"),
    (STEPS_TAKEN, 28.0 * (1 - 1e-9), "min"),
    (DNL, 0.5 + 1e-12, "max"),
    (DNL, -0.5 - 1e-12, "min"),
])
def test_just_past_limit_is_not_met(row, value, side):
    r = worst(row, {"tt_27C_1v80": [value]}, ["tt_27C_1v80"])
    assert r.margin < 0 and not r.met
    assert r.side == side
    assert shortfall(r) == -r.margin > 0


def test_margins_by_hand():
    one = ["ss_85C_1v62"]
    assert worst(STEP_TIME, {"ss_85C_1v62": [40.0]}, one).margin == pytest.approx(0.2)
    assert worst(STEPS_TAKEN, {"ss_85C_1v62": [30.0]}, one).margin == pytest.approx(2 / 28)
    late = worst(STEP_TIME, {"ss_85C_1v62": [55.0]}, one)
    assert late.margin == pytest.approx(-0.1)
    assert shortfall(late) == pytest.approx(0.1)
    assert shortfall(worst(STEP_TIME, {"ss_85C_1v62": [40.0]}, one)) == 0.0

    # two-sided: the nearer side over half the window
    r = worst(DNL, {"ss_85C_1v62": [-0.3, 0.4]}, one)
    assert (r.side, r.met) == ("max", True)
    assert r.margin == pytest.approx((0.5 - 0.4) / 0.5)


def test_zero_limit_and_zero_window():
    offset = Row("offset", "autozero.offset_mv", max=0, scale=2.0)
    assert worst(offset, {"tt_27C_1v80": [-0.25]}, ["tt_27C_1v80"]).margin == pytest.approx(0.125)
    exact = worst(COARSE_TOP, {"tt_27C_1v80": [32]}, ["tt_27C_1v80"])
    assert (exact.margin, exact.met) == (0.0, True)
    short = worst(COARSE_TOP, {"tt_27C_1v80": [31]}, ["tt_27C_1v80"])
    assert (short.side, short.met) == ("min", False)
    assert short.margin == pytest.approx(-1 / 32)


# errors name the row and the corner

GOOD = {"tt_27C_1v80": [30.0], "ss_85C_1v62": [41.0]}
PAIR = ["tt_27C_1v80", "ss_85C_1v62"]


@pytest.mark.parametrize("broken", [
    {"tt_27C_1v80": [30.0]},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": []},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": [41.0, math.nan]},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": [math.inf]},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": [-math.inf]},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": ["garbled"]},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": [None]},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": [True]},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": 41.0},
    {"tt_27C_1v80": [30.0], "ss_85C_1v62": "41.0"},
], ids=["missing", "empty", "nan", "inf", "-inf", "string", "none", "bool", "scalar", "text"])
def test_bad_figures_fail(broken):
    with pytest.raises(AggregateError) as error:
        worst(STEP_TIME, broken, PAIR)
    assert "step_time" in str(error.value) and "ss_85C_1v62" in str(error.value)


def test_unknown_corner_fails():
    figures = dict(GOOD, ff_85C_1v98=[20.0])
    with pytest.raises(AggregateError, match="unknown corner ff_85C_1v98") as error:
        worst(STEP_TIME, figures, PAIR)
    assert "step_time" in str(error.value)


@pytest.mark.parametrize("row, words", [
    (Row("no_limit", "ci_steps.step_ns"), "neither min nor max"),
    (Row("upside_down", "dnl.dnl_lsb", min=0.5, max=-0.5), "above max"),
    (Row("nan_limit", "dnl.dnl_lsb", max=math.nan), "not a finite number"),
])
def test_bad_row_fails(row, words):
    with pytest.raises(AggregateError, match=words) as error:
        worst(row, GOOD, PAIR)
    assert row.name in str(error.value)


def test_no_corner_fails():
    with pytest.raises(AggregateError, match="step_time: no corner"):
        worst(STEP_TIME, {}, [])


# several rows

def test_worst_all_by_name():
    rows = [STEP_TIME, DNL]
    figures = {"step_time": GOOD, "dnl": {"tt_27C_1v80": [-0.2, 0.1], "ss_85C_1v62": [-0.1, 0.3]}}
    results = worst_all(rows, figures, {"step_time": PAIR, "dnl": PAIR})
    assert list(results) == ["step_time", "dnl"]
    assert results["step_time"].corner == "ss_85C_1v62", f"{results['step_time'].corner} is not the worst corner"
    assert results["dnl"].least_corner == "tt_27C_1v80", f"{results['dnl'].least_corner} is not the worst corner"


@pytest.mark.parametrize("figures, corners, words", [
    ({"step_time": GOOD}, {"step_time": PAIR, "dnl": PAIR}, "dnl: no figures"),
    ({"step_time": GOOD, "dnl": GOOD}, {"step_time": PAIR}, "dnl: no corners"),
    ({"step_time": GOOD, "dnl": GOOD, "inl": GOOD}, {"step_time": PAIR, "dnl": PAIR}, "row inl, which is not a row"),
])
def test_worst_all_fails_on_gaps(figures, corners, words):
    with pytest.raises(AggregateError, match=words):
        worst_all([STEP_TIME, DNL], figures, corners)


def test_row_given_twice_fails():
    with pytest.raises(AggregateError, match="step_time is given twice"):
        worst_all([STEP_TIME, STEP_TIME], {"step_time": GOOD}, {"step_time": PAIR})


# a zero limit is scored by its scale (design review R19)

SPAN = Row("ci_step_span", "ci_steps.below_ref_mv", min=0, unit="mV", scale=25.0)
SPREAD = Row("ci_step_spread", "ci_steps.spread_lsb", max=0.30, unit="LSB")


def test_zero_limit_without_a_scale_fails():
    with pytest.raises(AggregateError, match="limit of 0 needs a scale"):
        worst(Row("ci_step_span", "ci_steps.below_ref_mv", min=0), {FIRST: [1.0]}, [FIRST])


@pytest.mark.parametrize("scale", [0.0, -25.0, math.nan])
def test_a_scale_that_is_no_size_fails(scale):
    with pytest.raises(AggregateError, match="scale"):
        worst(Row("ci_step_span", "ci_steps.below_ref_mv", min=0, scale=scale), {FIRST: [1.0]}, [FIRST])


def test_zero_limit_just_past_and_just_inside():
    assert worst(SPAN, {FIRST: [-0.01]}, [FIRST]).met is False
    assert worst(SPAN, {FIRST: [0.01]}, [FIRST]).margin == pytest.approx(0.01 / 25.0)


@pytest.mark.parametrize("order", [(SPAN, SPREAD), (SPREAD, SPAN)])
def test_a_small_span_miss_weighs_less_than_a_large_spread_miss(order):
    # a span 0.6 mV short of V_ref is 2.4 % of a step; a spread 47 % over its limit is 0.47
    figures = {"ci_step_span": {FIRST: [-0.6]}, "ci_step_spread": {FIRST: [0.441]}}
    results = worst_all(list(order), figures, {r.name: [FIRST] for r in order})
    assert shortfall(results["ci_step_span"]) == pytest.approx(0.024)
    assert shortfall(results["ci_step_spread"]) == pytest.approx(0.47)
    heaviest = max(results.values(), key=shortfall)
    assert heaviest.name == "ci_step_spread", f"{heaviest.name} is not the worst miss"
    assert min(results.values(), key=lambda w: w.margin).name == "ci_step_spread"
