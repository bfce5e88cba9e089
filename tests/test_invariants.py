"""The optimiser's acceptance rule, pruning, order and seeds, on a stub that serves fixed figures
in place of ngspice."""
import math
import re
from pathlib import Path

import pytest

from sizer import aggregate, bench, optimise, spec as specfile
from sizer.optimise import ACCEPTED, MISSED, PRUNED, REJECTED

ROOT = Path(__file__).resolve().parent.parent
SPEC = specfile.load(ROOT / "spec" / "column_adc.toml")
CORNERS = [c.name for c in SPEC.corners]
TT = CORNERS[0]

# figures of a candidate that meets every row of sa_ci_cell everywhere
GOOD = {"spread_lsb": [0.15], "below_ref_mv": [12.0], "step_mv": [25.0], "step_ns": [30.0], "tcharge_ns": [25.0],
        "vci_reset_mv": [0.01], "ia_ua": [6.0], "ci_noise_uv": [300.0]}
STEPS = [25.0 + 0.1 * (-1) ** k for k in range(40)]   # sigma/mean 0.4 %


def plan():
    decks = {b: bench.bench_params((ROOT / "benches" / f"{b}.sp").read_text()) for b in ("ci_steps", "ci_sigma", "noise")}
    return optimise.make_plan(SPEC, "sa_ci_cell", bench.sizes(ROOT, "sa_ci_cell"), decks)


class Stub:
    """Serves GOOD at every corner and STEPS over the samples, with the given changes."""

    def __init__(self, corner=None, sample=None, active=4):
        self.active = active
        self.corner = corner or {}
        self.sample = sample or {}
        self.jobs = []

    def run(self, jobs, candidate):
        out = []
        for b, c, k in jobs:
            self.jobs.append((b, c, k))
            if k is None:
                got = self.corner.get(c, {})
                out.append(got if isinstance(got, str) else {**GOOD, **got})
            else:
                got = self.sample.get((c, k))
                out.append(got if got is not None else {"step_mv": [STEPS[k]]})
        return out


def judge(stub, order=(), report=None):
    return optimise.judge(plan(), stub, {}, order, report)


# acceptance

def test_plan_holds_every_row_of_the_cell_at_its_corners():
    p = plan()
    names = [row.name for row in p.rows]
    assert names == ["ci_step_spread", "ci_step_span", "ci_step_trim", "ci_step_time", "ci_reset_level", "ci_charge_time",
                     "ci_step_sigma",
                     "ci_step_sigma_slow",
                     "ci_step_sigma_cell_share", "ci_noise", "ci_cell_current"]
    assert p.corners["ci_step_spread"] == tuple(CORNERS)
    assert p.corners["ci_cell_current"] == tuple(CORNERS)
    assert p.corners["ci_step_sigma"] == (TT,)
    assert p.corners["ci_step_sigma_slow"] == ("ss_85C_1v62",)
    assert [r.name for r in p.binding] == [n for n in names if n not in ("ci_step_sigma_cell_share", "ci_noise")]


def test_candidate_meeting_every_row_is_accepted():
    stub = Stub()
    v = judge(stub)
    assert v.state == ACCEPTED, v.reason
    # ci_steps and the noise bench at every corner
    assert v.corners_done == 42 and v.samples_done == 80
    assert len([j for j in stub.jobs if j[2] is None]) == 42


def test_candidate_meeting_tt_but_missing_at_ss_is_not_accepted():
    v = judge(Stub(corner={"ss_0C_1v62": {"spread_lsb": [0.33]}}))
    assert v.state != ACCEPTED, "accepted a candidate that fails at ss"
    assert v.state == MISSED
    assert (v.worst["ci_step_spread"].corner, v.worst["ci_step_spread"].value) == ("ss_0C_1v62", 0.33)


def test_sampled_row_missed_at_ss_is_not_accepted():
    wide = {("ss_85C_1v62", k): {"step_mv": [25.0 + 0.4 * (-1) ** k]} for k in range(40)}
    v = judge(Stub(sample=wide))
    assert v.state == MISSED
    assert v.worst["ci_step_sigma_slow"].margin < 0 < v.worst["ci_step_sigma"].margin


@pytest.mark.parametrize("change", [
    {"ff_85C_1v98": {"spread_lsb": []}},
    {"ff_85C_1v98": {"spread_lsb": [math.nan]}},
    {"ff_85C_1v98": {"ia_ua": [math.inf]}},
    {"ss_0C_1v62": "ngspice reported: Error: no such vector t_off"},
])
def test_missing_nan_or_failed_corner_rejects(change):
    stub = Stub(corner=change)
    v = judge(stub)
    assert v.state == REJECTED
    assert v.samples_done == 0


def test_figure_absent_at_one_corner_rejects():
    class Absent(Stub):
        def run(self, jobs, candidate):
            out = super().run(jobs, candidate)
            return [{k: x for k, x in got.items() if not (c == "tt_0C_1v62" and k == "step_ns")}
                    for (b, c, s), got in zip(jobs, out)]
    v = judge(Absent())
    assert v.state == REJECTED and "tt_0C_1v62" in v.reason


@pytest.mark.parametrize("sample", [
    {(TT, 7): {}},
    {(TT, 7): {"step_mv": [25.0, 25.1]}},
    {(TT, 7): {"step_mv": [math.nan]}},
    {("ss_85C_1v62", 39): "worker ss_85C_1v62: no answer in 1800 s (hung run, killed)"},
])
def test_missing_or_garbled_sample_rejects(sample):
    assert judge(Stub(sample=sample)).state == REJECTED


def test_a_corner_that_no_job_ran_rejects():
    class Short(optimise.Plan):
        def corner_jobs(self):
            return [job for job in super().corner_jobs() if job[1] != "fs_85C_1v98"]

    p = plan()
    v = optimise.judge(Short(p.cell, p.rows, p.corners, p.variables, p.start, p.tolerance), Stub(), {})
    assert v.state == REJECTED and "fs_85C_1v98" in v.reason


# pruning and order

def test_corners_run_worst_first():
    order = ["ff_85C_1v98", "ss_0C_1v62", "fs_0C_1v62", "sf_85C_1v62"]
    stub = Stub()
    judge(stub, order)
    # each corner runs ci_steps and the noise bench
    assert [c for _, c, _ in stub.jobs[:8]] == [c for c in order for _ in range(2)]


def test_far_miss_is_pruned_early_and_never_accepted():
    stub = Stub(corner={"ss_0C_1v62": {"step_ns": [80.0]}})
    reports = []

    def report(step, value):
        reports.append(value)
        return value > 0.5

    v = judge(stub, ["ss_0C_1v62"], report)
    assert v.state == PRUNED
    assert v.corners_done == 4 and v.samples_done == 0
    assert reports == [pytest.approx(0.6)]


def test_near_miss_within_the_tolerance_runs_in_full():
    v = judge(Stub(corner={"ss_0C_1v62": {"step_ns": [60.0]}}), (), lambda step, value: value > 0.5)
    assert v.state == MISSED and v.samples_done == 80


def test_corner_order_follows_the_least_margin_in_both_orders():
    class T:
        def __init__(self, margins):
            self.user_attrs = {"corner_margins": margins}
    corners = ["a", "b", "c", "d"]
    assert optimise.corner_order([T({"a": 0.4, "b": 0.1})], corners) == ["b", "a", "c", "d"]
    assert optimise.corner_order([T({"a": 0.1, "b": 0.4})], corners) == ["a", "b", "c", "d"]
    assert optimise.corner_order([T({"c": 0.3}), T({"c": -0.2, "d": 0.0})], corners) == ["c", "d", "a", "b"]


# score

def _verdict(state, margins, current_width=1.0):
    p = plan()
    worst = {}
    for row in p.rows:
        m = margins.get(row.name, 0.9)
        worst[row.name] = aggregate.Worst(row.name, "max", m, m >= 0, row.stretch, 1.0, TT)
    return optimise.Verdict(state, worst=worst, current_width=current_width)


def test_score_ranks_feasible_by_the_least_margin_in_both_orders():
    p = plan()
    wide, narrow = _verdict(ACCEPTED, {"ci_step_time": 0.3}), _verdict(ACCEPTED, {"ci_step_time": 0.1})
    assert wide.key(p) < narrow.key(p)
    assert not narrow.key(p) < wide.key(p)
    assert wide.score(p) == pytest.approx(-0.3) and narrow.score(p) == pytest.approx(-0.1)


def test_equal_margins_go_to_the_smaller_current_times_width_in_both_orders():
    p = plan()
    small, large = _verdict(ACCEPTED, {}, 50.0), _verdict(ACCEPTED, {}, 60.0)
    assert small.key(p) < large.key(p)
    assert not large.key(p) < small.key(p)


def test_shortfalls_add_and_any_miss_ranks_below_every_accepted():
    p = plan()
    one = _verdict(MISSED, {"ci_step_time": -0.1})
    two = _verdict(MISSED, {"ci_step_time": -0.1, "ci_step_spread": -0.2})
    assert one.score(p) == pytest.approx(0.1) and two.score(p) == pytest.approx(0.3)
    assert one.key(p) < two.key(p)
    assert _verdict(ACCEPTED, {"ci_step_time": 0.0}).key(p) < one.key(p)
    stretch_only = _verdict(ACCEPTED, {"ci_step_sigma_cell_share": -0.5})
    assert stretch_only.shortfall(p) == 0


# Optuna on the stub

class Smooth(Stub):
    """Figures that follow the candidate, so that the sampler has something to find."""

    def run(self, jobs, candidate):
        self.jobs += jobs
        ibn = candidate.get("ibn", 3e-6)
        out = []
        for b, c, k in jobs:
            if k is None:
                out.append({**GOOD, "ia_ua": [2.0 * ibn * 1e6]})
            else:
                out.append({"step_mv": [STEPS[k]]})
        return out


def _run(tmp_path, name, seed=1, trials=5, polish=0, stub=None):
    storage = f"sqlite:///{tmp_path / name}.db"
    outcome = optimise.optimise(plan(), stub or Smooth(), trials, storage, name, seed, polish_count=polish,
                                say=lambda line: None)
    import optuna
    study = optuna.load_study(study_name=name, storage=storage)
    return outcome, study


def test_first_trial_is_the_committed_sizes_and_the_best_is_accepted(tmp_path):
    outcome, study = _run(tmp_path, "first")
    assert study.trials[0].params == pytest.approx(plan().start)
    assert outcome.trials == 5 and outcome.best is not None
    best = min((t for t in study.trials if t.user_attrs["state"] == ACCEPTED), key=lambda t: t.value)
    assert outcome.best_trial == best.number


def test_same_seed_chooses_the_same_candidates(tmp_path):
    _, one = _run(tmp_path, "one")
    _, two = _run(tmp_path, "two")
    assert [t.params for t in one.trials] == [t.params for t in two.trials]
    _, other = _run(tmp_path, "other", seed=2)
    assert [t.params for t in other.trials][1:] != [t.params for t in one.trials][1:]


def test_a_resumed_study_adds_trials(tmp_path):
    _run(tmp_path, "resume", trials=3)
    outcome, study = _run(tmp_path, "resume", trials=2)
    assert outcome.trials == 5 and len(study.trials) == 5
    assert sum(1 for t in study.trials if t.user_attrs.get("source") == "committed") == 1


def test_polish_never_returns_a_point_worse_than_its_start(tmp_path):
    class Worse(Smooth):
        """Every candidate but the committed sizes misses the step time."""

        def run(self, jobs, candidate):
            out = super().run(jobs, candidate)
            start = plan().start
            if any(not math.isclose(candidate[k], start[k], rel_tol=1e-9) for k in start):
                out = [{**got, "step_ns": [55.0]} if "step_ns" in got else got for got in out]
            return out

    outcome, study = _run(tmp_path, "polish", trials=1, polish=3, stub=Worse())
    polished = [t for t in study.trials if t.user_attrs["source"] == "polish"]
    assert outcome.polished == 3 and len(polished) == 3
    assert all(t.user_attrs["state"] == MISSED for t in polished)
    assert outcome.best_trial == 0


def test_polish_runs_its_count_and_keeps_the_best(tmp_path):
    outcome, study = _run(tmp_path, "better", trials=1, polish=4)
    start = study.trials[0]
    polished = [t for t in study.trials if t.user_attrs["source"] == "polish"]
    assert len(polished) == 4
    best = study.trials[outcome.best_trial]
    assert tuple(best.user_attrs["key"]) <= tuple(start.user_attrs["key"])


def test_rejected_trial_reaches_optuna_as_pruned_with_a_penalty(tmp_path):
    import optuna

    class Broken(Smooth):
        def run(self, jobs, candidate):
            return ["ngspice reported: Error: measure t_off when(WHEN) : out of interval"] * len(jobs)

    outcome, study = _run(tmp_path, "broken", trials=2, stub=Broken())
    assert outcome.best is None
    for t in study.trials:
        assert t.state == optuna.trial.TrialState.PRUNED
        assert t.user_attrs["state"] == REJECTED
        assert list(t.intermediate_values.values()) == [optimise.PENALTY]


# the optimiser's workers against a batch run (second simulation)

def test_workers_give_a_candidate_the_figures_of_a_batch_run(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    from sizer import netlists, sim

    p = plan()
    candidate = dict(p.start, mci_w=0.6, n1_l=2.5, ibias=0.4e-6, vlsbc=0.22)
    names = ["step_mv", "spread_lsb", "below_ref_mv", "step_ns", "ia_ua"]

    def optimiser():
        workers = optimise.Workers(SPEC, p, tmp_path / "workers", active=1)
        try:
            return workers.run([("ci_steps", TT, None)], candidate)[0]
        finally:
            workers.close()

    def batch():
        # numeric netlist and deck written out by hand: the replicas take M_ci's and N1's sizes
        sizes = dict(bench.sizes(ROOT, "sa_ci_cell"), mci_w=0.6, n1_l=2.5)
        text, _ = netlists.render((ROOT / "templates" / "sa_ci_cell.spice").read_text(), sizes)
        cell = tmp_path / "sa_ci_cell.spice"
        cell.write_text(text)
        deck = (ROOT / "benches" / "ci_steps.sp").read_text()
        for name, value in (("rep_ci_w", "0.6"), ("rep_n_l", "2.5"), ("ibias", "0.4u"), ("vlsbc", "0.22")):
            deck, n = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", deck, count=1, flags=re.M)
            assert n == 1, name
        return sim.parse_figures(sim.run(sim.assemble(deck, [cell], *bench.parse_corner(TT)), tmp_path / "batch"), names)

    with ThreadPoolExecutor(2) as pool:
        ours, theirs = pool.submit(optimiser), pool.submit(batch)
        ours, theirs = ours.result(), theirs.result()
    assert not isinstance(ours, str), ours
    for name in names:
        assert ours[name] == pytest.approx(theirs[name], rel=1e-6), name
    # the committed sizes step 21.80 mV here (runs/variable_extremes.md), so the candidate took effect
    assert abs(theirs["step_mv"][0] / 21.80 - 1) > 0.05


# candidates on the layout grid (design review W20)

def test_snap_puts_sizes_on_the_grid_and_leaves_levels_alone():
    p = plan()
    got = p.snap(dict(p.start, mci_w=0.437265, mcas_w=0.4449, caz_w=7.3981, vlsbc=0.23571, ibias=2.327e-7))
    assert (got["mci_w"], got["mcas_w"], got["caz_w"]) == (0.44, 0.44, 7.4)
    assert (got["vlsbc"], got["ibias"]) == (0.23571, 2.327e-7)


@pytest.mark.parametrize("value, expected", [(0.4201, 0.42), (0.4174, 0.42), (1.0024, 1.0), (1.0026, 1.0)])
def test_snap_keeps_a_size_inside_its_range_at_both_ends(value, expected):
    assert plan().snap({"mci_w": value})["mci_w"] == expected


def test_every_candidate_run_is_on_the_grid(tmp_path):
    class Recording(Smooth):
        seen = []

        def run(self, jobs, candidate):
            self.seen.append(dict(candidate))
            return super().run(jobs, candidate)

    stub = Recording()
    outcome, study = _run(tmp_path, "grid", trials=4, polish=4, stub=stub)
    sizes = [v.name for v in plan().variables if v.unit == "um"]
    assert stub.seen and sizes
    for candidate in stub.seen + [outcome.best]:
        for name in sizes:
            steps = candidate[name] / optimise.GRID_UM
            assert abs(steps - round(steps)) < 1e-6, f"{name} = {candidate[name]} is off the grid"
    # the polish never runs one grid point twice, nor its start again
    polished = [tuple(sorted(t.params.items())) for t in study.trials if t.user_attrs["source"] == "polish"]
    start = tuple(sorted(plan().snap(study.trials[outcome.best_trial].params).items()))
    assert len(polished) == len(set(polished)) and start not in polished


# a search near the committed point

def test_narrowed_ranges_sit_around_the_start_inside_the_full_range():
    p = plan()
    near = optimise.narrowed(p, 0.1)
    ranges = {v.name: (v.low, v.high) for v in near.variables}
    start = p.start
    assert ranges["mci_l"] == pytest.approx((start["mci_l"] / 1.1, start["mci_l"] * 1.1))       # log
    assert ranges["vlsbc"] == pytest.approx((start["vlsbc"] * 0.9, start["vlsbc"] * 1.1))       # linear
    assert start["mci_w"] / 1.1 < 0.42
    assert ranges["mci_w"] == pytest.approx((0.42, start["mci_w"] * 1.1))   # clipped at the full range's low end
    assert near.start == p.start and near.rows == p.rows


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.1])
def test_narrowing_by_no_fraction_fails(fraction):
    with pytest.raises(optimise.OptimiseError, match="fraction"):
        optimise.narrowed(plan(), fraction)


def test_a_range_narrower_than_the_grid_fails():
    with pytest.raises(optimise.OptimiseError, match="layout grid"):
        optimise.narrowed(plan(), 0.001)


def test_only_keeps_the_named_variables_and_their_start():
    p = optimise.only(plan(), ["ibias", "mci_l"])
    assert [v.name for v in p.variables] == ["mci_l", "ibias"]
    assert p.start == {"mci_l": plan().start["mci_l"], "ibias": plan().start["ibias"]}
    assert p.start["mci_l"] == 3.94 and p.start["ibias"] == pytest.approx(0.2939e-6)


@pytest.mark.parametrize("names", [[], ["nokit_w"]])
def test_only_of_no_variable_fails(names):
    with pytest.raises(optimise.OptimiseError, match="no variable"):
        optimise.only(plan(), names)
