"""benches/ci_steps.sp at tt_27C_1v80 on the schematic, against the step's hand calculation."""
from pathlib import Path

import pytest

from sizer import bench, equations as eq

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["each_step_mv", "step_mv", "tci_off_mv", "step_ns", "spread_lsb", "vbias_mv", "vbn_mv"]


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("ci_steps")
    return bench.run_bench(ROOT, "ci_steps", "tt_27C_1v80", work, ["sa_ci_cell"], names=NAMES)


def test_eight_steps_printed(tt_run):
    assert len(tt_run["each_step_mv"]) == 8
    assert len(tt_run["step_ns"]) == 8
    assert len(tt_run["tci_off_mv"]) == 8


def test_step_mv_is_the_mean_step_printed_once(tt_run):
    # signoff's sigma/mean statistic needs one value a sample
    steps = tt_run["each_step_mv"]
    assert tt_run["step_mv"] == [pytest.approx(sum(steps) / len(steps), abs=2e-4)]


# C_ci by hand is the MIM plus M_ci's C_gs in saturation. Junctions, the C_az path and the charge
# of X and Y are left out and make the simulated step some 5 % larger, so 10 % catches a factor
# of 2 or a swapped sign.
def test_step_against_hand_calculation(tt_run):
    p = bench.bench_params((ROOT / "benches" / "ci_steps.sp").read_text())
    s = bench.sizes(ROOT, "sa_ci_cell")
    c_t = eq.mim_cap(p["cap_ct"], p["cap_ct"])
    c_ci = eq.mim_cap(p["cap_cci"], p["cap_cci"]) + eq.cgs_sat(s["mci_w"], s["mci_l"])
    for step_mv, off_mv in zip(tt_run["each_step_mv"], tt_run["tci_off_mv"]):
        # V_ci when SW1 opens lies above V_lsbc by the overshoot V_os > 0
        assert off_mv / 1000 > p["vlsbc"]
        hand = eq.step_on_vtop(c_ci, off_mv / 1000, c_t) * 1000
        assert step_mv == pytest.approx(hand, rel=0.10), (step_mv, hand)


def test_spread_is_max_minus_min(tt_run):
    steps = tt_run["each_step_mv"]
    assert tt_run["spread_lsb"][0] == pytest.approx((max(steps) - min(steps)) / (eq.LSB * 1000), abs=2e-4)


def test_bias_lines_are_printed_once(tt_run):
    assert len(tt_run["vbias_mv"]) == len(tt_run["vbn_mv"]) == 1
    # VBIAS sits a gate-source voltage of M_ci's replica above VLSBC
    assert 0.205e3 + 500 < tt_run["vbias_mv"][0] < 0.205e3 + 900


def test_stretched_deck():
    text = (ROOT / "benches" / "ci_steps.sp").read_text()
    long = bench.stretched(text, 32)
    assert "let steps = 32" in long and "let steps = 8" not in long
    assert "tran 0.01n 1800n 0 0.1n" in long
    assert long.count("from=200n to=1800n") == 2


@pytest.mark.parametrize("text, steps", [("let steps = 8\ntran 0.01n 600n\n", 32),
                                         ("tran 0.01n 600n\nfrom=200n to=600n\n", 32),
                                         ("let steps = 8\nfrom=200n to=600n\n", 32),
                                         ("let steps = 8\ntran 0.01n 600n\nfrom=200n to=600n\n", 0)])
def test_stretch_of_a_garbled_deck_fails(text, steps):
    with pytest.raises(Exception):
        bench.stretched(text, steps)


def test_replace_once_fails_on_none_or_two():
    assert bench.replace_once("a b", "a", "c") == "c b"
    for text in ("b", "a a"):
        with pytest.raises(Exception, match="expected one"):
            bench.replace_once(text, "a", "c")


def test_bench_params_suffixes():
    assert bench.bench_params(".param ibias = 0.3u\n.param x = 2\n") == {"ibias": 0.3e-6, "x": 2.0}
    with pytest.raises(Exception, match="unknown suffix"):
        bench.bench_params(".param y = 3q\n")


@pytest.mark.parametrize("name", ["tt_27C", "xx_0C_1v62", "nokit_27C_1v80"])
def test_bad_corner_name_fails(name):
    with pytest.raises(Exception, match="not of the form"):
        bench.parse_corner(name)
