"""One short ngspice run of benches/ci_steps.sp at tt, 27 C, 1.80 V on the schematic, and the
first hand-calculation check: each step on V_top against C_ci * (V_lsbc + V_os) / C_T, with
V_lsbc + V_os read as V_ci when TCI falls in the same run.

C_ci here is the capacitance on the V_ci node by hand: the MIM (2 fF/um2 * (w + 0.15)^2) plus
M_ci's gate-source capacitance in saturation, 2/3 W L Cox. The other parasitics (junctions, the
C_az path, the charge of nodes X and Y) are left out; they make the simulated step some 5 %
larger. A tolerance of 10 % catches a factor of 2 and a swapped sign.
"""
from pathlib import Path

import pytest

from sizer import bench, equations as eq

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["step_mv", "tci_off_mv", "step_ns", "spread_lsb"]


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("ci_steps")
    return bench.run_bench(ROOT, "ci_steps", "tt_27C_1v80", work, ["sa_ci_cell"], names=NAMES)


def test_eight_steps_printed(tt_run):
    assert len(tt_run["step_mv"]) == 8
    assert len(tt_run["step_ns"]) == 8
    assert len(tt_run["tci_off_mv"]) == 8


def test_step_against_hand_calculation(tt_run):
    p = bench.bench_params((ROOT / "benches" / "ci_steps.sp").read_text())
    s = bench.sizes(ROOT, "sa_ci_cell")
    c_t = eq.mim_cap(p["cap_ct"], p["cap_ct"])
    c_ci = eq.mim_cap(p["cap_cci"], p["cap_cci"]) + eq.cgs_sat(s["mci_w"], s["mci_l"])
    for step_mv, off_mv in zip(tt_run["step_mv"], tt_run["tci_off_mv"]):
        # V_ci when SW1 opens lies above V_lsbc by the overshoot V_os > 0
        assert off_mv / 1000 > p["vlsbc"]
        hand = eq.step_on_vtop(c_ci, off_mv / 1000, c_t) * 1000
        assert step_mv == pytest.approx(hand, rel=0.10), (step_mv, hand)


def test_spread_is_max_minus_min(tt_run):
    st = tt_run["step_mv"]
    assert tt_run["spread_lsb"][0] == pytest.approx((max(st) - min(st)) / (eq.LSB * 1000), abs=2e-4)


def test_bench_params_suffixes():
    assert bench.bench_params(".param ibias = 0.3u\n.param x = 2\n") == {"ibias": 0.3e-6, "x": 2.0}
    with pytest.raises(Exception, match="unknown suffix"):
        bench.bench_params(".param y = 3q\n")


@pytest.mark.parametrize("name", ["tt_27C", "xx_0C_1v62", "nokit_27C_1v80"])
def test_bad_corner_name_fails(name):
    with pytest.raises(Exception, match="not of the form"):
        bench.parse_corner(name)
