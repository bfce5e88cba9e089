from pathlib import Path

import pytest

from conftest import load_script

ROOT = Path(__file__).resolve().parents[1]

tt = load_script("transient_tolerance")
LIMIT_V = 0.002 * 0.8 / 1024


def pair(name, first, second, place="tt_27C_1v80"):
    return {place: {name: list(first)}}, {place: {name: list(second)}}


# Just inside and just past each tolerance
@pytest.mark.parametrize("name, base, limit, relative", [
    ("step_ns", 24.5, 0.01, False),
    ("treset_ns", 2.6, 0.01, False),
    ("spread_lsb", 0.12, 0.002, False),
    ("each_step_mv", 25.0, LIMIT_V * 1e3, False),
    ("below_ref_mv", 93.5, LIMIT_V * 1e3, False),
    ("vtop_7", 1.3, LIMIT_V, False),
    ("vtop_at", 0.6, LIMIT_V, False),
    ("t_off", 2.4e-7, 0.01e-9, False),
    ("ia_ua", 5.9, 1e-3, True),
    ("vbias_mv", 953.0, 1e-3, True),
])
def test_edges(name, base, limit, relative):
    step = base * limit if relative else limit
    inside = tt.compare(*pair(name, [base], [base + 0.99 * step]))[name]
    past = tt.compare(*pair(name, [base], [base + 1.01 * step]))[name]
    assert inside.within
    assert not past.within
    assert inside.tolerance.relative == relative


def test_printed_difference_at_the_limit_is_within():
    assert tt.compare(*pair("treset_ns", [3.433], [3.443]))["treset_ns"].within
    assert not tt.compare(*pair("treset_ns", [3.433], [3.4431]))["treset_ns"].within


def test_counts_must_be_equal_exactly():
    assert tt.compare(*pair("steps_in_span", [31.0], [31.0]))["steps_in_span"].within
    assert not tt.compare(*pair("steps_in_span", [31.0], [30.0]))["steps_in_span"].within


# The largest difference is picked whichever side is larger
@pytest.mark.parametrize("first, second", [
    ([24.10, 24.20, 24.30], [24.101, 24.207, 24.302]),
    ([24.101, 24.207, 24.302], [24.10, 24.20, 24.30]),
])
def test_largest_in_both_orders(first, second):
    found = tt.compare(*pair("step_ns", first, second))["step_ns"]
    assert found.index == 1
    assert found.difference == pytest.approx(0.007)
    assert found.within


def test_largest_over_places():
    first = {("ci_steps", "tt_27C_1v80", None): {"step_ns": [24.0]},
             ("ci_sigma", "ss_85C_1v62", 17): {"step_ns": [30.0]}}
    second = {("ci_steps", "tt_27C_1v80", None): {"step_ns": [24.004]},
              ("ci_sigma", "ss_85C_1v62", 17): {"step_ns": [29.98]}}
    found = tt.compare(first, second)["step_ns"]
    assert found.place == ("ci_sigma", "ss_85C_1v62", 17)
    assert not found.within


# Missing figures and unequal counts fail
def test_missing_figure_fails_either_side():
    first = {"tt": {"step_ns": [24.0], "step_mv": [25.0]}}
    second = {"tt": {"step_ns": [24.0]}}
    with pytest.raises(tt.StepError, match="step_mv"):
        tt.compare(first, second)
    with pytest.raises(tt.StepError, match="step_mv"):
        tt.compare(second, first)


def test_missing_place_fails():
    with pytest.raises(tt.StepError, match="one setting only"):
        tt.compare({"tt": {"step_ns": [1.0]}, "ss": {"step_ns": [1.0]}}, {"tt": {"step_ns": [1.0]}})


def test_count_mismatch_fails():
    with pytest.raises(tt.StepError, match="printed 3 times against 2"):
        tt.compare(*pair("each_step_mv", [25.0, 25.0, 25.0], [25.0, 25.0]))


def test_unknown_figure_fails():
    with pytest.raises(tt.StepError, match="no tolerance"):
        tt.compare(*pair("gain_db", [40.0], [40.0]))


# The tran line
def test_tran_line_replaced_once():
    deck = "* title\n.control\ntran 0.01n 410n 0 0.1n\necho done\n.endc\n.end\n"
    assert "tran 0.01n 410n 0 0.5n\n" in tt.with_step(deck, "0.5n", "deck")
    with pytest.raises(tt.StepError, match="one tran line"):
        tt.with_step(deck.replace("echo done", "tran 0.01n 410n 0 0.1n"), "0.5n", "deck")
    with pytest.raises(tt.StepError, match="not 'tran"):
        tt.with_step(deck.replace("0 0.1n", "0 0.2n"), "0.5n", "deck")


def test_committed_decks_hold_one_tran_line():
    for name in tt.CONFIRM_BENCHES:
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        assert tt.with_step(text, tt.COMMITTED, name) == text
