"""dm_comparator's benches against hand figures and second simulations, and its rows in the
optimiser's acceptance rule."""
import math
from pathlib import Path

import pytest

from sizer import bench, equations as eq, ngspice, optimise, samples, sim, spec as specfile
from sizer.optimise import ACCEPTED, MISSED, REJECTED

ROOT = Path(__file__).resolve().parents[1]
SPEC = specfile.load(ROOT / "spec" / "column_adc.toml")
TT = SPEC.corners[0]
NETLISTS = [ROOT / "netlist" / "sa_ci_cell.spice", ROOT / "netlist" / "dm_comparator.spice"]
SIZES = bench.sizes(ROOT, "dm_comparator")


def run_deck(text: str, work: Path, corner=TT) -> dict[str, list[float]]:
    deck = sim.assemble(text, NETLISTS, corner.process, corner.temp, corner.vdd)
    return sim.parse_figures(sim.run(deck, work))


# Noise: the bench against kT/C_in and the stage's thermal noise, with the stage's gm and bandwidth
# from the same operating point. The hand figure leaves out the flicker noise above 59 kHz, the
# cascode and the bias devices, which add about 40 % at tt, so the band 0.8 to 1.9 still fails a
# noise twice or half as large.

SMALL_SIGNAL = """let gm_in = @m.xdm.xp1.msky130_fd_pr__pfet_01v8[gm]
let gm_load = @m.xdm.xn1.msky130_fd_pr__nfet_01v8[gm]
echo "gm_in = $&gm_in"
echo "gm_load = $&gm_load"
"""
BANDWIDTH = """let corner_gain = dm_gain / sqrt(2)
meas ac f_3db when vm(xdm.o1)=$&corner_gain fall=1
"""


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    text = (ROOT / "benches" / "noise.sp").read_text()
    text = bench.replace_once(text, "alter VCLK dc = $supply\nop\n", "alter VCLK dc = $supply\nop\n" + SMALL_SIGNAL)
    gain = "meas ac dm_gain find vm(xdm.o1) at=100e3\n"
    text = bench.replace_once(text, gain, gain + BANDWIDTH)
    return run_deck(text, tmp_path_factory.mktemp("noise"))


def test_noise_against_hand_figure(noise_run):
    f = {k: v[0] for k, v in noise_run.items()}
    c_in = eq.mim_cap(SIZES["dm_cin_w"], SIZES["dm_cin_l"])
    hand_az = eq.autozero_noise(c_in, f["gm_in"], f["gm_load"], TT.temp)
    hand_static = eq.stage_noise(f["gm_in"], f["gm_load"], f["f_3db"], TT.temp)
    for bench_uv, hand in [(f["dm_az_uv"], hand_az), (f["dm_static_uv"], hand_static),
                           (f["dm_noise_uv"], math.hypot(hand_az, hand_static))]:
        assert 0.8 < bench_uv / (hand * 1e6) < 1.9, (bench_uv, hand * 1e6)


def test_noise_total_is_the_sum_of_its_parts(noise_run):
    f = {k: v[0] for k, v in noise_run.items()}
    assert f["dm_noise_uv"] == pytest.approx(math.hypot(f["dm_az_uv"], f["dm_static_uv"]), rel=1e-4)
    assert f["dm_noise_lsb"] == pytest.approx(f["dm_noise_uv"] / 781.25, rel=1e-4)


# Trip difference at one mismatch sample: the bench's own bisection and ramp against a slow ramp
# of the static mode (twenty times slower, so that the stage's delay drops out) and a bisection
# of the dynamic decision that Python runs, one transient a level.

def autozero_with(control: str, text: str | None = None) -> ngspice.Deck:
    text = text or (ROOT / "benches" / "autozero.sp").read_text()
    head = text[:text.index(".control")]
    return ngspice.split_deck(head + ".control\nset num_threads=1\n" + control + ".endc\n.end\n", "autozero variant")


def sample_zero(deck: ngspice.Deck, folder: Path) -> dict[str, list[float]]:
    point = ngspice.Point(TT.name, TT.process, TT.temp, TT.vdd)
    defaults = bench.bench_params((ROOT / "benches" / "autozero.sp").read_text())
    with ngspice.Worker(point, deck, NETLISTS[1:], folder, defaults, mismatch=True) as worker:
        return worker.sample(0)


@pytest.fixture(scope="module")
def trips(tmp_path_factory):
    work = tmp_path_factory.mktemp("trips")
    text = (ROOT / "benches" / "autozero.sp").read_text()
    own = sample_zero(ngspice.split_deck(text, "benches/autozero.sp"), work / "bench")

    slow = text.replace("1320n {vref - 0.0125 + slope * 800n})", "16320n {vref - 0.0125 + slope / 20 * 16000n})")
    assert slow != text
    static = sample_zero(autozero_with("""tran 0.01n 16320n 0 2n
let vhalf = v(vdda)[0] / 2
meas tran t_static when v(comp)=$&vhalf fall=1 td=520n
meas tran v_static find v(vtop) at=$&t_static
let slow_mv = (v_static - v(vref)[0]) * 1000
echo "slow_static_mv = $&slow_mv"
""", slow), work / "slow")

    def yes(level_mv: float) -> bool:
        got = sample_zero(autozero_with(f"""alter VX dc = {level_mv / 1000!r}
tran 0.01n 465n 0 0.5n
meas tran comp_held find v(comp) at=460n
"""), work / f"level_{level_mv:+.4f}")
        return got["comp_held"][0] > TT.vdd / 2

    low, high = -20.0, 10.0
    assert yes(low) and not yes(high), "the dynamic trip lies outside -20..10 mV"
    for _ in range(10):
        middle = (low + high) / 2
        low, high = (middle, high) if yes(middle) else (low, middle)
    return own, static["slow_static_mv"][0], (low + high) / 2


def test_dynamic_trip_against_a_bisection_of_its_own(trips):
    own, _, dynamic = trips
    assert own["dynamic_offset_mv"][0] == pytest.approx(dynamic, abs=0.1)


def test_static_trip_on_the_ramp_lies_just_above_the_slow_ramp(trips):
    # a rising ramp trips late, by the stage's delay times its slope
    own, slow, _ = trips
    assert 0 < own["static_offset_mv"][0] - slow < 1.5


def test_trip_difference_against_second_simulation(trips):
    own, slow, dynamic = trips
    assert own["trip_difference_mv"][0] == pytest.approx(own["dynamic_offset_mv"][0] - own["static_offset_mv"][0],
                                                         abs=1e-3)
    assert own["trip_difference_mv"][0] == pytest.approx(dynamic - slow, abs=1.5)


# The cell's rows in the acceptance rule, on a stub that serves fixed figures in place of ngspice

GOOD = {"trip_difference_mv": [-3.9], "ia_ua": [4.5], "kick_dynamic_uv": [1.0], "kick_static_uv": [0.5],
        "dm_noise_uv": [450.0]}


def plan():
    decks = {b: bench.bench_params((ROOT / "benches" / f"{b}.sp").read_text()) for b in ("autozero", "kickback", "noise")}
    return optimise.make_plan(SPEC, "dm_comparator", SIZES, decks)


def spread(mean: float, band_end: float) -> list[float]:
    """40 values of the given mean whose mean - 3 sigma or mean + 3 sigma is band_end."""
    sigma = abs(band_end - mean) / 3
    half = sigma * math.sqrt(39 / 40)
    return [mean + half * (-1) ** k for k in range(40)]


class Stub:
    def __init__(self, corner=None, sample=None):
        self.active = 4
        self.corner = corner or {}
        self.sample = sample if sample is not None else spread(-3.9, -5.0)

    def run(self, jobs, candidate):
        out = []
        for b, c, k in jobs:
            if k is None:
                got = self.corner.get(c, {})
                out.append(got if isinstance(got, str) else {**GOOD, **got})
            else:
                value = self.sample[k]
                out.append(value if isinstance(value, (str, dict)) else {"trip_difference_mv": [value]})
        return out


def judge(stub):
    return optimise.judge(plan(), stub, {})


def test_plan_holds_the_cell_rows():
    p = plan()
    assert [row.name for row in p.rows] == ["trip_difference", "trip_difference_corners", "dm_current",
                                           "kick_dynamic", "kick_static", "dm_noise"]
    assert [row.name for row in p.binding] == ["trip_difference", "trip_difference_corners", "dm_current"]
    assert p.corners["trip_difference"] == (TT.name,)
    assert len(p.corners["dm_current"]) == 21


def test_spread_helper_puts_the_band_end_where_asked():
    values = spread(-3.9, -8.01)
    assert samples.statistic("3sigma", values)[0] == pytest.approx(-8.01)


def test_good_figures_are_accepted():
    v = judge(Stub())
    assert v.state == ACCEPTED, v.reason


@pytest.mark.parametrize("mean, end, state", [(-3.9, -8.01, MISSED), (-3.9, -7.99, ACCEPTED),
                                              (3.9, 8.01, MISSED), (3.9, 7.99, ACCEPTED)])
def test_trip_band_just_past_either_limit_misses(mean, end, state):
    v = judge(Stub(sample=spread(mean, end)))
    assert v.state == state, v.reason
    if state == MISSED:
        assert v.reason.startswith("trip_difference out")


def test_band_inside_the_limits_whose_sigma_alone_passes_still_misses():
    # mean -7 with 3 sigma of 1.5: 3 sigma alone is inside 8 mV, the band's end is not
    v = judge(Stub(sample=spread(-7.0, -8.5)))
    assert v.state == MISSED


@pytest.mark.parametrize("over, under", [("ff_85C_1v98", "ss_0C_1v62"), ("ss_0C_1v62", "ff_85C_1v98")])
def test_current_just_past_the_share_misses_in_either_order(over, under):
    v = judge(Stub(corner={over: {"ia_ua": [8.01]}, under: {"ia_ua": [7.99]}}))
    assert v.state == MISSED and v.worst["dm_current"].corner == over


@pytest.mark.parametrize("change", [
    {"tt_27C_1v80": {"trip_difference_mv": []}},
    {"ss_85C_1v62": {"trip_difference_mv": [float("nan")]}},
    {"ff_0C_1v98": "autozero: ngspice reported: trip_below_bracket failed"},
])
def test_missing_garbled_or_void_corner_figure_rejects(change):
    assert judge(Stub(corner=change)).state == REJECTED


@pytest.mark.parametrize("bad", ["void run", {"trip_difference_mv": []}, {"trip_difference_mv": [float("nan")]},
                                 {"trip_difference_mv": [-3.9, -3.8]}])
def test_missing_or_garbled_sample_rejects(bad):
    values = spread(-3.9, -5.0)
    values[7] = bad
    assert judge(Stub(sample=values)).state == REJECTED


def test_garbled_figure_in_a_log_fails_the_parser():
    with pytest.raises(sim.SimError):
        sim.parse_figures("trip_difference_mv = -3.9x\n", ["trip_difference_mv"])
