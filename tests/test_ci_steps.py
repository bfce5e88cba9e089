"""benches/ci_steps.sp at tt_27C_1v80 on the schematic, against the step's hand calculation."""
from pathlib import Path

import pytest

from sizer import bench, equations as eq, sim, spec

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["each_step_mv", "step_mv", "tci_off_mv", "step_ns", "spread_lsb", "vbias_mv", "vbn_mv", "vcas_mv",
         "steps_in_span", "below_ref_mv"]


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("ci_steps")
    return bench.run_bench(ROOT, "ci_steps", "tt_27C_1v80", work, ["sa_ci_cell"], names=NAMES)


def test_every_step_printed(tt_run):
    assert len(tt_run["each_step_mv"]) == 34
    assert len(tt_run["step_ns"]) == 34
    assert len(tt_run["tci_off_mv"]) == 34


def test_step_mv_is_the_mean_step_printed_once(tt_run):
    # signoff's sigma/mean statistic needs one value a sample; on the schematic every step starts
    # above V_ref
    steps = tt_run["each_step_mv"]
    assert tt_run["steps_in_span"] == [34]
    assert tt_run["step_mv"] == [pytest.approx(sum(steps) / len(steps), abs=2e-4)]


# C_ci by hand is the MIM plus M_ci's channel, n W L Cox: V_ci and Y both start a step at 0 and
# end it at V_ci at SW1-off, so the channel's charge and its depletion charge follow the whole
# swing (n, the spec file's slope factor). Junctions, overlaps and the C_az path are left out, so
# 10 % catches a factor of 2 or a swapped sign.
SLOPE_FACTOR = spec.load(ROOT / "spec" / "column_adc.toml").budget["slope_factor"]


def test_step_against_hand_calculation(tt_run):
    p = bench.bench_params((ROOT / "benches" / "ci_steps.sp").read_text())
    s = bench.sizes(ROOT, "sa_ci_cell")
    c_t = eq.mim_cap(p["cap_ct"], p["cap_ct"])
    c_ci = eq.mim_cap(p["cap_cci"], p["cap_cci"]) + SLOPE_FACTOR * eq.cgate(s["mci_w"], s["mci_l"])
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
    short = bench.stretched(text, 8)
    assert "let steps = 8" in short and "let steps = 34" not in short
    assert "tran 0.01n 610n 0 0.1n" in short
    assert short.count("from=200n to=600n") == 2
    assert bench.stretched(short, 34) == text


@pytest.mark.parametrize("text, steps", [("let steps = 8\ntran 0.01n 610n\n", 32),
                                         ("tran 0.01n 610n\nfrom=200n to=600n\n", 32),
                                         ("let steps = 8\nfrom=200n to=600n\n", 32),
                                         ("let steps = 8\ntran 0.01n 610n\nfrom=200n to=600n\n", 0),
                                         ("let steps = 8\ntran 0.01n 600n\nfrom=200n to=600n\n", 32),
                                         ("let steps = 8\nlet steps = 8\ntran 0.01n 610n\nfrom=200n to=600n\n", 32)])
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


# the bias generator's replicas are the cell's devices, and both cell decks agree
SHARED = ["vref", "vlsbc", "vxt", "ibn", "ibias", "cap_ct", "cap_cci"]


@pytest.mark.parametrize("deck", ["ci_steps", "ci_sigma"])
def test_replicas_have_the_cell_sizes(deck):
    p = bench.bench_params((ROOT / "benches" / f"{deck}.sp").read_text())
    s = bench.sizes(ROOT, "sa_ci_cell")
    assert len(bench.REPLICAS) == 6
    for replica, size in bench.REPLICAS.items():
        assert p[replica] == s[size], replica


def test_cell_decks_share_their_levels():
    steps = bench.bench_params((ROOT / "benches" / "ci_steps.sp").read_text())
    sigma = bench.bench_params((ROOT / "benches" / "ci_sigma.sp").read_text())
    for name in SHARED:
        assert steps[name] == sigma[name], name


def test_sigma_deck_banks_hold_100_replicas_each():
    text = (ROOT / "benches" / "ci_sigma.sp").read_text()
    bank10 = text[text.index(".subckt bank10"):text.index(".ends bank10")]
    bank100 = text[text.index(".subckt bank100"):text.index(".ends bank100")]
    assert sum(1 for line in bank10.splitlines() if line.startswith("XR")) == 10
    assert sum(1 for line in bank100.splitlines() if line.startswith("XG") and "bank10" in line) == 10
    for line in ("XRN VBNR VBNR VSS VSS bank100", "XRB VBIASR VBIASR VLSBC VSS bank100", "XRC VCASR VCASR VXT VSS bank100"):
        assert line in text
    assert "mult" not in text.lower()


def test_vcas_sits_a_gate_source_voltage_above_vxt(tt_run):
    assert 0.35e3 + 400 < tt_run["vcas_mv"][0] < 0.35e3 + 900


def _run_with(tmp_path, name, **params):
    text = (ROOT / "benches" / "ci_steps.sp").read_text()
    for key, value in params.items():
        text = bench.replace_once(text, f".param {key} = {bench.bench_params(text)[key]:g}\n",
                                  f".param {key} = {value}\n")
    deck = sim.assemble(text, [ROOT / "netlist" / "sa_ci_cell.spice"], *bench.parse_corner("tt_27C_1v80"))
    return sim.run(deck, tmp_path / name, name)


def test_steps_below_v_ref_leave_the_spread(tmp_path):
    # larger steps carry V_top below V_ref before the 34th step
    f = sim.parse_figures(_run_with(tmp_path, "deep", vlsbc=0.27), ["each_step_mv", "steps_in_span", "below_ref_mv",
                                                                    "spread_lsb", "step_mv"])
    vtops = [1.5 - sum(f["each_step_mv"][:k]) / 1000 for k in range(35)]
    inside = [s for s, top in zip(f["each_step_mv"], vtops) if top > 0.70]
    assert f["steps_in_span"] == [len(inside)] and len(inside) < 34
    assert f["below_ref_mv"][0] > 0
    assert f["spread_lsb"][0] == pytest.approx((max(inside) - min(inside)) / (eq.LSB * 1000), abs=2e-3)
    assert f["step_mv"][0] == pytest.approx(sum(inside) / len(inside), abs=2e-3)


def test_a_cut_step_voids_the_run(tmp_path):
    # with V_lsbc out of M_ci's reach the comparator never fires and CLK_CI cuts every step
    with pytest.raises(sim.SimError, match="t_off .*failed"):
        _run_with(tmp_path, "cut", vlsbc=0.40)


def test_max_step_of_the_optimiser_replaces_the_tran_line_alone():
    text = (ROOT / "benches" / "ci_steps.sp").read_text()
    faster = bench.with_max_step(text, "0.5n")
    assert "tran 0.01n 1910n 0 0.5n\n" in faster and "tran 0.01n 1910n 0 0.1n" not in faster
    assert faster.replace("0 0.5n\n", "0 0.1n\n") == text


@pytest.mark.parametrize("text", ["* deck\n.control\nop\n.endc\n", "tran 0.01n 10n 0 0.1n\ntran 0.01n 20n 0 0.1n\n",
                                  "tran 0.01n 10n\n"])
def test_max_step_of_a_garbled_deck_fails(text):
    with pytest.raises(sim.SimError):
        bench.with_max_step(text, "0.5n")
