"""Sizing of a cell by Optuna's TPE over every corner and the Monte Carlo set, with a SciPy polish."""
from __future__ import annotations

import math
import os
import resource
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import aggregate, bench, netlists, sim
from . import samples as mc
from .spec import Row, Spec, Variable

ACCEPTED, MISSED, PRUNED, REJECTED = "accepted", "missed", "pruned", "rejected"
# score of a candidate that has no figure at all, so that the search steps away from it
PENALTY = 1e3

# Sizes in um land on the drawn grid before a candidate runs, so that the candidate scored is
# the one drawn (design review W20). The kit's generators draw a device from its centre and Magic
# puts each half on the 5 nm grid, so W and L come out in 0.01 um steps: LVS found a W of 0.425
# in the schematic drawn as 0.43.
GRID_UM = 0.01

# Sampled decks whose bias banks the optimiser runs frozen: one replica a line, without mismatch
# (runs/frozen_banks.md holds the comparison with the deck as signoff runs it)
FROZEN = ("ci_sigma",)
# The optimiser's maximum transient step of these decks, against their own 0.1 ns. Over 21 corners and 80
# samples it moved the row figures by at most 0.01 ns, 0.9 uV of mean step, 0.0026 LSB of spread
# and 5e-6 of sigma/mean, for 1.45 times less CPU (runs/transient_step.md). V_top itself drifts
# by up to 19 uV over 34 steps, so signoff's decks keep 0.1 ns.
MAX_STEP = {"ci_steps": "0.5n", "ci_sigma": "0.5n"}

# The cell's VDDA current against its share of row 4 in the budget sheet
BUDGET_ROWS = {"sa_ci_cell": ("ci_cell_current", "ci_steps.ia_ua", "vdda_ua_cell", "uA")}


class OptimiseError(Exception):
    pass


# The plan: rows, corners and variables of one cell

@dataclass(frozen=True)
class Plan:
    cell: str
    rows: tuple[Row, ...]
    corners: dict[str, tuple[str, ...]]
    variables: tuple[Variable, ...]
    start: dict[str, float]
    tolerance: float

    @property
    def binding(self) -> tuple[Row, ...]:
        return tuple(row for row in self.rows if not row.stretch)

    def snap(self, candidate: dict[str, float]) -> dict[str, float]:
        """The candidate with each size in um on the layout grid, kept inside its range."""
        out = dict(candidate)
        for v in self.variables:
            if v.unit != "um" or v.integer or v.name not in out:
                continue
            low, high = math.ceil(v.low / GRID_UM - 1e-9), math.floor(v.high / GRID_UM + 1e-9)
            steps = min(high, max(low, round(out[v.name] / GRID_UM)))
            out[v.name] = round(steps * GRID_UM, 6)
        return out

    def corner_jobs(self) -> list[tuple[str, str]]:
        """(bench, corner) of every corner row, in the spec's corner order."""
        jobs: list[tuple[str, str]] = []
        for row in self.rows:
            if row.samples is None:
                jobs += [(row.bench, c) for c in self.corners[row.name] if (row.bench, c) not in jobs]
        return jobs

    def sample_groups(self) -> list[tuple[str, str, int]]:
        """(bench, corner, count) of the sampled rows, one group a bench and corner."""
        counts: dict[tuple[str, str], int] = {}
        for row in self.rows:
            if row.samples is not None:
                for c in self.corners[row.name]:
                    counts[(row.bench, c)] = max(counts.get((row.bench, c), 0), row.samples)
        return [(b, c, n) for (b, c), n in counts.items()]


def budget_row(spec: Spec, cell: str) -> Row | None:
    if cell not in BUDGET_ROWS:
        return None
    name, figure, key, unit = BUDGET_ROWS[cell]
    return Row(name=name, figure=figure, min=None, max=float(spec.budget[key]), unit=unit, stretch=False,
               samples=None, statistic=None, corners=None, cell=cell, source=spec.path,
               about=f"The cell's VDDA current against the budget sheet's {key}.")


def make_plan(spec: Spec, cell: str, sizes: dict[str, float], deck_params: dict[str, dict[str, float]]) -> Plan:
    """Rows of `cell` (its project rows and its budget row) and the variables of the cell and of
    those rows' benches. The start point is the committed sizes and the decks' own values."""
    rows = [row for row in spec.rows if row.cell == cell]
    extra = budget_row(spec, cell)
    if extra is not None:
        rows.append(extra)
    if not rows:
        raise OptimiseError(f"cell {cell}: no row names it")
    for row in rows:
        if row.bench not in spec.benches:
            raise OptimiseError(f"row {row.name}: bench {row.bench} is not in the sign-off configuration")
        if row.bench not in deck_params:
            raise OptimiseError(f"row {row.name}: no deck benches/{row.bench}.sp")
    corners = {row.name: tuple(c.name for c in spec.corners_of(row)) for row in rows}

    benches = {row.bench for row in rows}
    variables = tuple(v for v in spec.variables if v.cell == cell or v.cell in benches)
    if not variables:
        raise OptimiseError(f"cell {cell}: no [[variable]] to size")
    start = {}
    for v in variables:
        if v.cell == cell:
            value = sizes.get(v.name)
        else:
            value = next((deck_params[b][v.name] for b in sorted(benches) if v.name in deck_params[b]), None)
        if value is None:
            raise OptimiseError(f"variable {v.name}: neither the sizes of {cell} nor a deck of its rows sets it")
        if not v.low <= value <= v.high:
            raise OptimiseError(f"variable {v.name}: the committed value {value:g} lies outside {v.low:g}..{v.high:g}")
        start[v.name] = value
    return Plan(cell, tuple(rows), corners, variables, start, float(spec.optimise["prune_tolerance"]))


def narrowed(plan: Plan, fraction: float) -> Plan:
    """The plan with each variable's range cut to the start times 1/(1 + fraction) .. (1 + fraction)
    on a log scale, or the start plus or minus `fraction` of itself, inside its own range. A
    search near a working point, where most of the full range does not work."""
    if not 0 < fraction < 1:
        raise OptimiseError(f"--around {fraction}: a fraction between 0 and 1")
    variables = []
    for v in plan.variables:
        x = plan.start[v.name]
        low, high = (x / (1 + fraction), x * (1 + fraction)) if v.log else (x - fraction * abs(x), x + fraction * abs(x))
        low, high = max(v.low, low), min(v.high, high)
        if v.integer:
            low, high = math.ceil(low), math.floor(high)
        if v.unit == "um" and high - low < GRID_UM:
            raise OptimiseError(f"variable {v.name}: {low:g}..{high:g} holds no step of the layout grid")
        variables.append(replace(v, low=low, high=high))
    return replace(plan, variables=tuple(variables))


def only(plan: Plan, names: list[str]) -> Plan:
    """The plan with these variables alone; the others keep their committed values."""
    known = {v.name for v in plan.variables}
    unknown = [n for n in names if n not in known]
    if unknown or not names:
        raise OptimiseError(f"--only {','.join(names)}: {unknown[0] if unknown else 'nothing'} is no variable "
                            f"of {plan.cell} (they are {', '.join(sorted(known))})")
    return replace(plan, variables=tuple(v for v in plan.variables if v.name in names),
                   start={n: plan.start[n] for n in names})


# Judging one candidate

@dataclass
class Verdict:
    state: str
    reason: str = ""
    worst: dict[str, aggregate.Worst] = field(default_factory=dict)
    corners_done: int = 0
    samples_done: int = 0
    corner_margins: dict[str, float] = field(default_factory=dict)
    current_width: float | None = None
    # every figure printed: {(bench, corner): figures} and {(bench, corner): {k: figures}}
    figures: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)

    def binding(self, plan: Plan) -> list[aggregate.Worst]:
        return [self.worst[row.name] for row in plan.binding if row.name in self.worst]

    def shortfall(self, plan: Plan) -> float:
        return sum(aggregate.shortfall(w) for w in self.binding(plan))

    def least(self, plan: Plan) -> aggregate.Worst | None:
        judged = self.binding(plan)
        return min(judged, key=lambda w: w.margin) if judged else None

    def score(self, plan: Plan) -> float:
        """Optuna's value: the sum of normalised shortfalls, or minus the least margin once
        every binding row is met."""
        if self.state == ACCEPTED:
            return -self.least(plan).margin
        return self.shortfall(plan)

    def key(self, plan: Plan) -> tuple:
        """Order of candidates, best first: accepted, then the least shortfall, the largest
        least margin, the smallest VDDA current times width."""
        least = self.least(plan)
        return (self.state != ACCEPTED, self.shortfall(plan), -(least.margin if least else -math.inf),
                self.current_width if self.current_width is not None else math.inf)


def _batches(items: list, size: int):
    for start in range(0, len(items), size):
        yield items[start:start + size]


def _statistic(row: Row, values: list[float]) -> list[float]:
    try:
        return mc.statistic(row.statistic, values)
    except sim.SimError as e:
        raise sim.SimError(f"row {row.name}: {e}") from e


def judge(plan: Plan, evaluator, candidate: dict[str, float], order: list[str] | tuple = (),
          report=None, width=None) -> Verdict:
    """Run `candidate` at every corner, worst first, then its samples. `report(step, value)`
    gets the largest normalised shortfall of a binding row so far and returns True to prune."""
    verdict = Verdict(PRUNED)
    figures: dict[tuple[str, str], dict[str, list[float]]] = verdict.figures
    drawn: dict[tuple[str, str], dict[int, dict[str, list[float]]]] = verdict.samples
    step = 0

    def rejected(reason: str) -> Verdict:
        verdict.state, verdict.reason = REJECTED, reason
        return verdict

    def pruned() -> bool:
        nonlocal step
        worst = max((aggregate.shortfall(w) for w in verdict.binding(plan)), default=0.0)
        step += 1
        if report is not None and report(step, worst):
            row = max(verdict.binding(plan), key=aggregate.shortfall)
            verdict.reason = f"{row.name} out by {-row.margin:.3f} at {row.corner}"
            return True
        return False

    # corners, worst first
    rank = {c: i for i, c in enumerate(order)}
    jobs = sorted(plan.corner_jobs(), key=lambda job: rank.get(job[1], len(rank)))
    for batch in _batches(jobs, max(1, evaluator.active)):
        results = evaluator.run([(b, c, None) for b, c in batch], candidate)
        for (b, c), got in zip(batch, results):
            if isinstance(got, str):
                return rejected(f"{b} at {c}: {got}")
            figures[(b, c)] = got
        verdict.corners_done += len(batch)
        try:
            for row in plan.rows:
                if row.samples is not None:
                    continue
                _, name = row.figure.split(".", 1)
                at = [c for c in plan.corners[row.name] if (row.bench, c) in figures]
                if at:
                    verdict.worst[row.name] = aggregate.worst(
                        row, {c: figures[(row.bench, c)].get(name, []) for c in at}, at)
        except aggregate.AggregateError as e:
            return rejected(str(e))
        if pruned():
            return verdict

    for row in plan.rows:
        short = [c for c in plan.corners[row.name] if row.samples is None and (row.bench, c) not in figures]
        if short:
            return rejected(f"row {row.name} was not run at {short[0]}")

    # margin of each corner over the corner rows, for the next candidate's order
    for row in plan.rows:
        if row.samples is None:
            _, name = row.figure.split(".", 1)
            for c in plan.corners[row.name]:
                w = aggregate.worst(row, {c: figures[(row.bench, c)][name]}, [c])
                verdict.corner_margins[c] = min(verdict.corner_margins.get(c, math.inf), w.margin)

    # Monte Carlo set, a group at a time
    for b, c, count in sorted(plan.sample_groups(), key=lambda g: rank.get(g[1], len(rank))):
        drawn[(b, c)] = {}
        for batch in _batches(list(range(count)), max(1, evaluator.active)):
            results = evaluator.run([(b, c, k) for k in batch], candidate)
            for k, got in zip(batch, results):
                if isinstance(got, str):
                    return rejected(f"{b} at {c}, sample {k}: {got}")
                drawn[(b, c)][k] = got
            verdict.samples_done += len(batch)
        for row in plan.rows:
            if row.samples is None or row.bench != b or c not in plan.corners[row.name]:
                continue
            _, name = row.figure.split(".", 1)
            values = []
            for k in range(row.samples):
                got = drawn[(b, c)][k].get(name)
                if got is None or len(got) != 1:
                    return rejected(f"row {row.name}: {name} printed {len(got or [])} times in sample {k}, not once")
                values.append(got[0])
            try:
                verdict.worst[row.name] = aggregate.worst(row, {c: _statistic(row, values)}, [c])
            except (sim.SimError, aggregate.AggregateError) as e:
                return rejected(f"row {row.name}: {e}")
        if pruned():
            return verdict

    # every row, every corner, every sample
    missing = [row.name for row in plan.rows if row.name not in verdict.worst]
    if missing:
        return rejected(f"row {missing[0]} has no figure")
    for row in plan.rows:
        short = [c for c in plan.corners[row.name]
                 if row.samples is not None and len(drawn.get((row.bench, c), {})) < row.samples]
        if short:
            return rejected(f"row {row.name} was not run at {short[0]}")
    current = BUDGET_ROWS.get(plan.cell)
    if current is not None and width is not None:
        sizes = {v.name: candidate.get(v.name, plan.start[v.name]) for v in plan.variables if v.cell == plan.cell}
        verdict.current_width = verdict.worst[current[0]].value * width(sizes)
    met = all(w.met for w in verdict.binding(plan))
    verdict.state = ACCEPTED if met else MISSED
    if not met:
        row = max(verdict.binding(plan), key=aggregate.shortfall)
        verdict.reason = f"{row.name} out by {-row.margin:.3f} at {row.corner}"
    return verdict


def describe(plan: Plan, verdict: Verdict) -> str:
    least = verdict.least(plan)
    text = f"{verdict.state}, {verdict.corners_done} corners and {verdict.samples_done} samples"
    if least is not None:
        text += f"; worst row {least.name} margin {least.margin:+.3f} at {least.corner}"
    if verdict.reason and verdict.state != ACCEPTED:
        text += f" ({verdict.reason})"
    return text


# ngspice workers for every (bench, corner) and the Monte Carlo groups

def deck_values(defaults: dict[str, float], candidate: dict[str, float]) -> dict[str, float]:
    """The candidate's values that a deck takes: its sizes and .params, and the bias
    generator's replicas, which copy the cell's sizes."""
    out = {k: v for k, v in candidate.items() if k in defaults}
    for replica, size in bench.REPLICAS.items():
        if replica in defaults and size in candidate:
            out[replica] = candidate[size]
    return out


class Workers:
    """Warm ngspice workers for a plan: one a (bench, corner) for the corner rows, and several
    mismatch workers a sampled group, which split its samples by k. Sample k is drawn by
    `setseed base + k`, so the split does not change the draws."""

    def __init__(self, spec: Spec, plan: Plan, folder: Path, active: int | None = None,
                 mismatch_workers: int | None = None, extraction: Path | None = None,
                 frozen: tuple[str, ...] = (), max_step: dict[str, str] | None = None):
        from . import annotate, ngspice

        root = spec.root
        self.active = max(1, active or os.cpu_count() or 1)
        self.folder = Path(folder)
        cell_sizes = bench.sizes(root, plan.cell)
        # the schematic, or the schematic carrying the last extraction's wiring and diffusion
        self.extraction = None
        if extraction is None:
            nets = netlists.write_parametric(root, [plan.cell], self.folder / "netlists")
        else:
            netlist, self.extraction = annotate.write(root, plan.cell, extraction, self.folder / "netlists")
            nets = [netlist]
        # a deck that holds other cells too (the noise bench holds both comparators) gets them at
        # their committed sizes
        texts = {name: (root / "benches" / f"{name}.sp").read_text() for name in sorted({row.bench for row in plan.rows})}
        sized = netlists.read_sizes(root / "sizing" / "column_adc.sizes.toml")
        others = sorted({c for text in texts.values() for c in bench.needed(root, text, list(sized))} - {plan.cell})
        if others:
            nets = nets + netlists.write_parametric(root, others, self.folder / "netlists")
        self.defaults: dict[str, dict[str, float]] = {}
        decks = {}
        for name in texts:
            text = texts[name]
            if name in frozen:
                text = bench.frozen_banks(text, f"benches/{name}.sp")
            if name in (max_step or {}):
                text = bench.with_max_step(text, max_step[name], f"benches/{name}.sp")
            decks[name] = ngspice.split_deck(text, f"benches/{name}.sp")
            self.defaults[name] = {**bench.bench_params(text), **cell_sizes}
        for v in plan.variables:
            if not any(v.name in d for d in self.defaults.values()):
                raise OptimiseError(f"variable {v.name} is no parameter of any deck of {plan.cell}")

        def point(name: str):
            corner = spec.corner(name)
            if corner.res or corner.cap or corner.params:
                raise OptimiseError(f"corner {name}: the workers take process, temperature and supply only")
            return ngspice.Point(name, corner.process, corner.temp, corner.vdd)

        self.workers = {}
        for b, c in plan.corner_jobs():
            self.workers[(b, c)] = ngspice.Worker(point(c), decks[b], nets, self.folder / b / c, self.defaults[b])
        self.mismatch = {}
        count = max(1, mismatch_workers or self.active)
        for b, c, _ in plan.sample_groups():
            self.mismatch[(b, c)] = [ngspice.Worker(point(c), decks[b], nets, self.folder / b / f"{c}_mm{i}",
                                                    self.defaults[b], mismatch=True) for i in range(count)]
        self.locks = {id(w): threading.Lock() for w in self.all()}
        self.pool = ThreadPoolExecutor(max_workers=self.active)

    def all(self) -> list:
        return list(self.workers.values()) + [w for group in self.mismatch.values() for w in group]

    @property
    def model_loads(self) -> int:
        return sum(w.model_loads for w in self.all())

    def params(self, name: str, candidate: dict[str, float]) -> dict[str, float]:
        return deck_values(self.defaults[name], candidate)

    def _one(self, job, candidate):
        from . import ngspice

        b, c, k = job
        worker = self.workers[(b, c)] if k is None else self.mismatch[(b, c)][k % len(self.mismatch[(b, c)])]
        with self.locks[id(worker)]:
            try:
                params = self.params(b, candidate)
                return worker.evaluate(params) if k is None else worker.sample(k, params)
            except ngspice.WorkerError as e:
                # a dead or killed child starts afresh on its next job
                if worker._proc is not None and worker._proc.poll() is not None:
                    worker.close()
                return str(e)

    def run(self, jobs, candidate):
        futures = [self.pool.submit(self._one, job, candidate) for job in jobs]
        return [f.result() for f in futures]

    def close(self) -> None:
        self.pool.shutdown(wait=True)
        for w in self.all():
            w.close()


# Optuna

def _pruner(tolerance: float):
    import optuna

    class ShortfallPruner(optuna.pruners.BasePruner):
        """Prunes a trial once a binding row is out by more than the tolerance."""

        def prune(self, study, trial) -> bool:
            step = trial.last_step
            return step is not None and trial.intermediate_values[step] > tolerance

    return ShortfallPruner()


def corner_order(trials, corners: list[str]) -> list[str]:
    """Corners by the least margin that earlier candidates had there, least first. Corners
    not yet judged follow in the spec's order."""
    seen: dict[str, float] = {}
    for trial in trials:
        for c, margin in trial.user_attrs.get("corner_margins", {}).items():
            seen[c] = min(seen.get(c, math.inf), margin)
    judged = sorted((c for c in corners if c in seen), key=lambda c: (seen[c], corners.index(c)))
    return judged + [c for c in corners if c not in seen]


def _attrs(plan: Plan, verdict: Verdict, source: str) -> dict:
    return {
        "source": source,
        "state": verdict.state,
        "reason": verdict.reason,
        "corners_done": verdict.corners_done,
        "samples_done": verdict.samples_done,
        "corner_margins": verdict.corner_margins,
        "current_width": verdict.current_width,
        "rows": {name: [w.value, w.corner, w.margin] for name, w in verdict.worst.items()},
        "key": list(verdict.key(plan)),
    }


def _suggest(trial, v: Variable) -> float:
    if v.integer:
        return trial.suggest_int(v.name, int(v.low), int(v.high), log=v.log)
    return trial.suggest_float(v.name, v.low, v.high, log=v.log)


def _distribution(v: Variable):
    import optuna

    if v.integer:
        return optuna.distributions.IntDistribution(int(v.low), int(v.high), log=v.log)
    return optuna.distributions.FloatDistribution(v.low, v.high, log=v.log)


@dataclass
class Outcome:
    best: dict[str, float] | None
    best_trial: int | None
    verdict_rows: dict
    trials: int
    states: dict[str, int]
    polished: int


def optimise(plan: Plan, evaluator, trials: int, storage: str | None, study_name: str, seed: int,
             worker: int = 0, polish_count: int = 0, width=None, say=print, starts=()) -> Outcome:
    """Run `trials` Optuna trials on one study, then polish the study's best candidate. The
    committed sizes, and each (candidate, source) of `starts`, are the study's first trials."""
    import optuna

    if trials < 0 or polish_count < 0:
        raise OptimiseError("trials and polish are counts")
    # each trial prints its own line; Optuna's warnings would repeat a rejection with a traceback
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    sampler = optuna.samplers.TPESampler(seed=seed + worker)
    study = _open_study(study_name, storage, sampler, _pruner(plan.tolerance))
    if worker == 0:
        sources = {t.user_attrs.get("source") for t in study.trials}
        for point, source in [(plan.start, "committed"), *starts]:
            if source not in sources:
                study.enqueue_trial(plan.snap(point), user_attrs={"source": source})
    corner_names = [c for _, c in plan.corner_jobs()]
    corner_names = list(dict.fromkeys(corner_names))

    def objective(trial):
        candidate = plan.snap({v.name: _suggest(trial, v) for v in plan.variables})
        trial.set_user_attr("candidate", candidate)
        order = corner_order(study.get_trials(deepcopy=False), corner_names)

        def report(step, value):
            trial.report(value, step)
            return trial.should_prune()

        verdict = judge(plan, evaluator, candidate, order, report, width)
        for key, value in _attrs(plan, verdict, trial.user_attrs.get("source", "tpe")).items():
            trial.set_user_attr(key, value)
        say(f"trial {trial.number}: {describe(plan, verdict)}")
        if verdict.state == PRUNED:
            raise optuna.TrialPruned(verdict.reason)
        if verdict.state == REJECTED:
            # TPE ignores failed trials, so a rejection goes to Optuna as a pruned trial with a
            # penalty, and the sampler learns to keep away from it
            trial.report(PENALTY, verdict.corners_done + verdict.samples_done + 1)
            raise optuna.TrialPruned(verdict.reason)
        return verdict.score(plan)

    study.optimize(objective, n_trials=trials)

    polished = 0
    best = best_trial(study)
    if best is not None and polish_count:
        start = {v.name: best.params[v.name] for v in plan.variables}
        order = corner_order(study.get_trials(deepcopy=False), corner_names)
        distributions = {v.name: _distribution(v) for v in plan.variables}

        def seen(candidate, verdict):
            nonlocal polished
            polished += 1
            attrs = _attrs(plan, verdict, "polish")
            if verdict.state in (ACCEPTED, MISSED):
                frozen = optuna.trial.create_trial(params=candidate, distributions=distributions,
                                                   value=verdict.score(plan), user_attrs=attrs)
            else:
                frozen = optuna.trial.create_trial(params=candidate, distributions=distributions,
                                                   state=optuna.trial.TrialState.FAIL, user_attrs=attrs)
            study.add_trial(frozen)
            say(f"polish {polished}: {describe(plan, verdict)}")

        polish(plan, evaluator, start, best.value, polish_count, order, width, seen)
        best = best_trial(study)

    states: dict[str, int] = {}
    for t in study.get_trials(deepcopy=False):
        state = t.user_attrs.get("state", t.state.name.lower())
        states[state] = states.get(state, 0) + 1
    if best is None:
        return Outcome(None, None, {}, len(study.trials), states, polished)
    return Outcome(plan.snap({v.name: best.params[v.name] for v in plan.variables}), best.number,
                   best.user_attrs["rows"], len(study.trials), states, polished)


def _open_study(name: str, storage: str | None, sampler, pruner, attempts: int = 3):
    """Create or load a study. Two processes that open a new database at the same moment race
    in Optuna's schema set-up, and the loser fails on a unique key: it tries again, a fixed
    number of times, and finds the schema in place."""
    import optuna
    from sqlalchemy.exc import IntegrityError, OperationalError

    for attempt in range(1, attempts + 1):
        try:
            return optuna.create_study(study_name=name, storage=storage, load_if_exists=True,
                                       direction="minimize", sampler=sampler, pruner=pruner)
        except (IntegrityError, OperationalError) as e:
            if attempt == attempts:
                raise OptimiseError(f"storage {storage}: {attempts} attempts to open study {name} failed: {e}") from e


def record_run(storage: str, study_name: str, worker: int, facts: dict) -> None:
    """Keep one process's counts and CPU time with the study, for the run's report."""
    import optuna

    study = optuna.load_study(study_name=study_name, storage=storage)
    runs = [k for k in study.user_attrs if k.startswith(f"run_{worker}_")]
    study.set_user_attr(f"run_{worker}_{len(runs)}", facts)


def best_trial(study):
    """The accepted trial that comes first by Verdict.key, or None."""
    import optuna

    # a trial of another process may be half written while it runs, so only finished ones count
    accepted = [t for t in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
                if t.user_attrs.get("state") == ACCEPTED]
    if not accepted:
        return None
    return min(accepted, key=lambda t: (tuple(t.user_attrs["key"]), t.number))


# SciPy polish

class _Spent(Exception):
    pass


def _to_unit(v: Variable, x: float) -> float:
    if v.log:
        return (math.log(x) - math.log(v.low)) / (math.log(v.high) - math.log(v.low))
    return (x - v.low) / (v.high - v.low)


def _from_unit(v: Variable, u: float) -> float:
    u = min(1.0, max(0.0, float(u)))
    if v.log:
        return math.exp(math.log(v.low) + u * (math.log(v.high) - math.log(v.low)))
    return v.low + u * (v.high - v.low)


def polish(plan: Plan, evaluator, start: dict[str, float], start_score: float, count: int,
           order=(), width=None, seen=None) -> list[tuple[dict, Verdict]]:
    """Powell over the continuous variables from `start`, `count` candidates at most, under the
    same acceptance rule. Returns (candidate, verdict) of each candidate run; the start itself
    is never run again. `seen(candidate, verdict)` hears of each one as it ends."""
    from scipy.optimize import minimize

    free = [v for v in plan.variables if not v.integer]
    points: list[tuple[dict, Verdict]] = []
    if not free or count <= 0:
        return points

    start = plan.snap(start)
    scored: dict[tuple, float] = {}

    def score(u) -> float:
        candidate = dict(start)
        candidate.update({v.name: _from_unit(v, x) for v, x in zip(free, u)})
        candidate = plan.snap(candidate)
        if all(math.isclose(candidate[k], start[k], rel_tol=1e-12) for k in start):
            return start_score
        # moves smaller than the grid land on a point already run
        key = tuple(sorted(candidate.items()))
        if key in scored:
            return scored[key]
        if len(points) >= count:
            raise _Spent
        verdict = judge(plan, evaluator, candidate, order,
                        lambda step, value: value > plan.tolerance, width)
        points.append((candidate, verdict))
        if seen is not None:
            seen(candidate, verdict)
        scored[key] = verdict.score(plan) if verdict.state in (ACCEPTED, MISSED) else PENALTY + verdict.shortfall(plan)
        return scored[key]

    # scipy's maxfev is not a hard limit inside a line search, so the count is kept here
    x0 = [_to_unit(v, start[v.name]) for v in free]
    try:
        minimize(score, x0, method="Powell", bounds=[(0.0, 1.0)] * len(free),
                 options={"maxfev": 10 * (count + 1), "xtol": 1e-3, "ftol": 1e-4})
    except _Spent:
        pass
    return points


# Sizes file of the best candidate

def _git(root: Path, *args: str) -> str:
    try:
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def commit_of(root: Path) -> str:
    commit = _git(root, "rev-parse", "--short", "HEAD")
    if _git(root, "status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return commit


def write_sizes(path: Path, root: Path, plan: Plan, outcome: Outcome, study_name: str, storage: str,
                seed: int, commit: str, extraction: str = "schematic alone", notes=()) -> Path:
    cell_sizes = dict(bench.sizes(root, plan.cell))
    deck = {}
    for v in plan.variables:
        if v.cell == plan.cell:
            cell_sizes[v.name] = outcome.best[v.name]
        else:
            deck[v.name] = outcome.best[v.name]
    lines = [
        "# Generated by `sizer size` (src/sizer/optimise.py): the best accepted candidate of one study.",
        "# A proposal only. sizing/column_adc.sizes.toml takes these values once `signoff sim` on the",
        "# extracted layout confirms them.",
        "",
        "[run]",
        f'study = "{study_name}"',
        f'storage = "{storage}"',
        f"trial = {outcome.best_trial}",
        f"trials = {outcome.trials}",
        f"seed = {seed}",
        f'commit = "{commit}"',
        f'extraction = "{extraction}"',
        "",
        f"[{plan.cell}]",
        *[f"{k} = {netlists.number(v)}" for k, v in cell_sizes.items()],
        "",
        "[bench]",
        *[f"{k} = {v!r}" for k, v in deck.items()],
        "",
    ]
    for name, (value, corner, margin) in outcome.verdict_rows.items():
        lines += [f"[rows.{name}]", f"value = {value!r}", f'corner = "{corner}"', f"margin = {margin!r}", ""]
    lines += [*notes, ""] if notes else []
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def cpu_seconds() -> float:
    """CPU time of this process and of its finished children (the closed ngspice workers)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

