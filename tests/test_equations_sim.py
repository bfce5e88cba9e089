"""The equations against ngspice on the schematic sa_ci_cell at tt_27C_1v80 (sizer.equation_checks).

Each tolerance is 10 to 15 %, so a factor of 2 or a swapped sign fails.
"""
from pathlib import Path

import pytest

from sizer import equation_checks as checks, equations as eq

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return checks.run_cases(ROOT, tmp_path_factory.mktemp("equations_sim"))


@pytest.fixture(scope="module")
def found(runs):
    return {c.name.split(",")[0]: c for c in checks.comparisons(runs, checks.deck_inputs(ROOT))}


@pytest.mark.parametrize("name", ["V_os", "Q_ci = C_ci (V_lsbc + V_os)", "coarse step in fine codes",
                                  "kT/C of the V_ci node", "dV_os / d ln I_ci"])
def test_equation_against_ngspice(found, name):
    c = found[name]
    assert c.agrees, f"{c.name}: hand {c.hand:.4g}, ngspice {c.simulated:.4g} ({c.error:+.1%})"


def test_linear_overshoot_lies_above(found):
    # M_ci's current falls as V_ci rises, so holding it over the delay overshoots further
    assert found["V_os held linear"].hand > found["V_os"].simulated


def test_weight_without_overshoot_is_out_of_tolerance(found):
    # design review R3: the weight on V_lsbc alone misses by more than the check allows
    c = found["the same without V_os (design review R3)"]
    assert c.hand < c.simulated and abs(c.error) > found["coarse step in fine codes"].tolerance


def test_reset_phase_has_sw1_open(runs):
    assert runs["noise"]["tci_v"][0] < 0.1


def test_delay_exponent_in_range(runs):
    assert 0 < checks.delay_exponent(runs) < 1


def test_comparison_error_and_sense():
    c = checks.Comparison("x", hand=1.1, simulated=1.0, unit="mV", tolerance=0.1)
    assert c.error == pytest.approx(0.1)
    assert not checks.Comparison("x", 1.1 + 1e-9, 1.0, "mV", 0.1).agrees
    assert checks.Comparison("x", 0.9 + 1e-9, 1.0, "mV", 0.1).agrees
    assert not checks.Comparison("x", -1.0, 1.0, "mV", 0.1).agrees


def test_ramp_code_for_32_codes():
    code = eq.ramp_lsb(40e-15, 0.25, 40e-15)
    assert code == pytest.approx(0.25 / 32)
    assert eq.coarse_weight(40e-15, 0.25, 40e-15, code) == pytest.approx(32)
