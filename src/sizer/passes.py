"""Layout-aware sizing: size on the annotated schematic, lay out, extract, annotate again."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import annotate, bench, ngspice, optimise
from .netlists import number
from .spec import Spec

# What a layout and its extraction need from the project
COPIED = ("Makefile", "benches", "layout", "signoff", "sizing", "spec", "src", "templates")
CONFIG = "signoff/column_adc.toml"
# The deck, corners and moves that decide whether the annotation has settled
BENCH = {"sa_ci_cell": "ci_steps"}
TYPICAL, SLOW = "tt_27C_1v80", "ss_85C_1v62"
STEP_MOVE = 0.01
CHARGE_MOVE_NS = 0.5
# A wall-clock guard against a hung tool only
TOOL_GUARD_S = 900


class PassError(Exception):
    pass


def scratch_tree(root: Path, folder: Path) -> Path:
    """A fresh copy of the sources that `make netlists layout` and `signoff extract` read."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = Path(root) / name
        if not source.exists():
            raise PassError(f"{source}: missing, the layout needs it")
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            shutil.copy2(source, folder / name)
    return folder


def set_sizes(path: Path, cell: str, sizes: dict[str, float]) -> None:
    """Put new values on the `key = value` lines of [cell] in a sizes file, keeping its comments.
    Every key must stand there exactly once."""
    path = Path(path)
    lines = path.read_text().splitlines()
    inside, found = False, {}
    for i, line in enumerate(lines):
        header = re.match(r"^\s*\[([^\]]+)\]\s*$", line)
        if header:
            inside = header.group(1).strip() == cell
            continue
        m = re.match(r"^(\s*)(\w+)(\s*=\s*)([^#\s]+)(.*)$", line)
        if inside and m and m.group(2) in sizes:
            if m.group(2) in found:
                raise PassError(f"{path}: [{cell}] sets {m.group(2)} twice")
            found[m.group(2)] = i
            lines[i] = f"{m.group(1)}{m.group(2)}{m.group(3)}{number(sizes[m.group(2)])}{m.group(5)}"
    missing = sorted(set(sizes) - set(found))
    if missing:
        raise PassError(f"{path}: [{cell}] has no line for {', '.join(missing)}")
    path.write_text("\n".join(lines) + "\n")


def set_deck_params(path: Path, values: dict[str, float]) -> None:
    """Put new values on a deck's `.param name = value` lines; each name must stand there once."""
    path = Path(path)
    text = path.read_text()
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {re.escape(name)} = \S+$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise PassError(f"{path}: expected one '.param {name} = ...' line")
        text = pattern.sub(f".param {name} = {value!r}", text)
    path.write_text(text)


def tool(command: list[str], cwd: Path, log: Path, what: str, guard_s: float = TOOL_GUARD_S) -> None:
    """Run a tool in `cwd`, its output appended to `log`; a failure names the log."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=guard_s)
    except FileNotFoundError as e:
        raise PassError(f"{what}: {command[0]} is not on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise PassError(f"{what}: no end after {guard_s} s (hung, stopped)") from e
    with open(log, "a") as out:
        out.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}\n")
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise PassError(f"{what} failed (exit {done.returncode}); see {log}\n{tail}")


def lay_out(root: Path, cell: str, sizes: dict[str, float], folder: Path) -> Path:
    """Draw and extract `cell` with these sizes in a scratch copy of the project; return a copy
    of the extracted netlist, kept in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tree = scratch_tree(root, folder / "tree")
    set_sizes(tree / "sizing" / "column_adc.sizes.toml", cell, sizes)
    log = folder / "layout.log"
    log.write_text("")
    tool(["make", "netlists", "layout", f"PY={sys.executable}"], tree, log, f"layout of {cell}")
    tool(["signoff", "extract", CONFIG, cell], tree, log, f"extraction of {cell}")
    extracted = tree / "build" / "extracted" / f"{cell}.spice"
    if not extracted.is_file() or extracted.stat().st_size == 0:
        raise PassError(f"extraction of {cell}: signoff wrote no {extracted}; see {log}")
    kept = folder / f"{cell}.extracted.spice"
    shutil.copy2(extracted, kept)
    return kept


@dataclass
class KeyFigures:
    """The step at tt and the longest charge at the slow corner, of one candidate on one annotation."""
    step_mv: float
    charge_ns: float

    def moved(self, other: KeyFigures) -> tuple[float, float]:
        return abs(other.step_mv - self.step_mv) / abs(self.step_mv), abs(other.charge_ns - self.charge_ns)


def key_figures(spec: Spec, plan: optimise.Plan, candidate: dict[str, float], extraction: Path,
                folder: Path) -> KeyFigures:
    """Run the cell's deck for `candidate` at tt and at the slow corner on the schematic
    annotated from `extraction`."""
    name = BENCH[plan.cell]
    root = spec.root
    text = (root / "benches" / f"{name}.sp").read_text()
    deck = ngspice.split_deck(text, f"benches/{name}.sp")
    netlist, _ = annotate.write(root, plan.cell, extraction, Path(folder) / "netlists")
    defaults = {**bench.bench_params(text), **bench.sizes(root, plan.cell)}
    params = optimise.deck_values(defaults, candidate)
    got = {}
    for corner in (TYPICAL, SLOW):
        c = spec.corner(corner)
        point = ngspice.Point(c.name, c.process, c.temp, c.vdd)
        with ngspice.Worker(point, deck, [netlist], Path(folder) / corner, defaults) as worker:
            got[corner] = worker.evaluate(params, ["step_mv", "tcharge_ns"], label="pass check")
    if len(got[TYPICAL]["step_mv"]) != 1:
        raise PassError(f"{name} printed step_mv {len(got[TYPICAL]['step_mv'])} times at {TYPICAL}, not once")
    return KeyFigures(got[TYPICAL]["step_mv"][0], max(got[SLOW]["tcharge_ns"]))


@dataclass
class PassResult:
    number: int
    study: str
    sized_on: str
    best_trial: int
    best: dict[str, float]
    rows: dict
    before: KeyFigures
    after: KeyFigures
    extraction: Path
    extracted_name: str
    trials: int
    states: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    wall_s: float = 0.0

    @property
    def step_move(self) -> float:
        return self.before.moved(self.after)[0]

    @property
    def charge_move_ns(self) -> float:
        return self.before.moved(self.after)[1]

    @property
    def settled(self) -> bool:
        return self.step_move < STEP_MOVE and self.charge_move_ns < CHARGE_MOVE_NS


def cell_sizes(plan: optimise.Plan, committed: dict[str, float], candidate: dict[str, float]) -> dict[str, float]:
    return {**committed, **{v.name: candidate[v.name] for v in plan.variables if v.cell == plan.cell}}


def run(spec: Spec, plan: optimise.Plan, committed: dict[str, float], first: Path, count: int, trials: int,
        polish: int, storage: str, study: str, seed: int, folder: Path, jobs: int | None = None,
        mismatch_workers: int | None = None, frozen: tuple[str, ...] = (), max_step: dict[str, str] | None = None,
        width=None, say=print, least: int = 1) -> tuple[list[PassResult], str]:
    """Up to `count` passes, the first on the annotation of `first`; the figures may stop the
    loop only from pass `least` on. Returns the passes and why they stopped."""
    if count < 1:
        raise PassError(f"{count} passes: at least one")
    if not 1 <= least <= count:
        raise PassError(f"at least {least} passes of {count}: the least must lie from 1 to the count")
    folder = Path(folder)
    results: list[PassResult] = []
    extraction = Path(first)
    for number in range(1, count + 1):
        name = f"{study}_pass{number}"
        here = folder / f"pass{number}"
        cpu, started = optimise.cpu_seconds(), time.monotonic()
        workers = optimise.Workers(spec, plan, here / "runs", jobs, mismatch_workers, extraction=extraction,
                                   frozen=frozen, max_step=max_step)
        sized_on = workers.extraction.name
        say(f"pass {number}: study {name}, on the schematic annotated from {sized_on}")
        starts = [(results[-1].best, f"pass{number - 1} best")] if results else []
        try:
            outcome = optimise.optimise(plan, workers, trials, storage, name, seed, 0, polish, width, say, starts)
        finally:
            workers.close()
        if outcome.best is None:
            raise PassError(f"pass {number}: no accepted candidate in study {name}")

        laid = lay_out(spec.root, plan.cell, cell_sizes(plan, committed, outcome.best), here / "layout")
        new = annotate.read(laid, plan.cell)
        before = key_figures(spec, plan, outcome.best, extraction, here / "check_before")
        after = key_figures(spec, plan, outcome.best, laid, here / "check_after")
        result = PassResult(number, name, sized_on, outcome.best_trial, outcome.best, outcome.verdict_rows,
                            before, after, laid, new.name, outcome.trials, outcome.states,
                            optimise.cpu_seconds() - cpu, time.monotonic() - started)
        results.append(result)
        optimise.record_run(storage, name, 0, {
            "trials": trials, "polished": outcome.polished, "cpu_s": result.cpu_s, "wall_s": result.wall_s,
            "jobs": jobs or 0, "commit": optimise.commit_of(spec.root), "sized_on": sized_on,
            "extracted": new.name, "step_before": before.step_mv, "step_after": after.step_mv,
            "charge_before": before.charge_ns, "charge_after": after.charge_ns})
        say(f"pass {number}: best trial {outcome.best_trial}; step at {TYPICAL} {before.step_mv:.3f} -> "
            f"{after.step_mv:.3f} mV ({result.step_move:.2%}), longest charge at {SLOW} {before.charge_ns:.2f} -> "
            f"{after.charge_ns:.2f} ns on its own extraction {new.name}")
        if result.settled and number >= least:
            return results, (f"settled after pass {number}: the step moved {result.step_move:.2%} "
                             f"(< {STEP_MOVE:.0%}) and the charge {result.charge_move_ns:.2f} ns "
                             f"(< {CHARGE_MOVE_NS} ns)")
        extraction = laid
    last = results[-1]
    return results, (f"stopped after {count} pass{'' if count == 1 else 'es'}, the count: the last moved "
                     f"the step {last.step_move:.2%} and the charge {last.charge_move_ns:.2f} ns")
