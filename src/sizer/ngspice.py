"""Corner workers: one `ngspice -p` child a corner, which loads the kit's models and a deck
once and then evaluates any number of candidates, each applied by alterparam and reset.

A deck is split into its circuit, which the worker sources once, and its .control lines, which
it sends again for every candidate. The mismatch worker loads the tt_mm section instead and
draws sample k by `setseed base + k` then reset.
"""
from __future__ import annotations

import os
import queue
import re
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import sim

MARK = "@@sizer"
SEED_BASE = 1000
# A wall-clock guard against a hung run only: it fails the run loudly, it never passes one.
GUARD_S = 1800.0


class WorkerError(Exception):
    pass


def first_failure(tasks: list, jobs: int) -> list:
    """Run each task(stop) on `jobs` threads and return their results in order. The first
    failure sets `stop`, so that the others end after their current run, and is raised."""
    stop = threading.Event()
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(task, stop) for task in tasks]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [f for f in done if f.exception() is not None]
        if failed:
            stop.set()
            for future in futures:
                future.cancel()
            raise failed[0].exception()
    return [future.result() for future in futures]


@dataclass(frozen=True)
class Deck:
    name: str
    title: str
    circuit: str
    control: tuple[str, ...]


def split_deck(text: str, name: str) -> Deck:
    """Title, circuit and .control lines of a bench deck. A deck with no .control block, or
    more than one, fails."""
    lines = text.splitlines()
    if not lines:
        raise WorkerError(f"{name}: empty deck")
    circuit, control, inside, blocks = [], [], False, 0
    for number, line in enumerate(lines[1:], 2):
        word = line.strip().lower()
        if word == ".control":
            if inside:
                raise WorkerError(f"{name}:{number}: .control inside .control")
            inside, blocks = True, blocks + 1
        elif word == ".endc":
            if not inside:
                raise WorkerError(f"{name}:{number}: .endc without .control")
            inside = False
        elif inside:
            if word and not word.startswith("*"):
                control.append(line)
        elif word == ".end":
            break
        else:
            circuit.append(line)
    if inside:
        raise WorkerError(f"{name}: .control is never closed")
    if blocks != 1:
        raise WorkerError(f"{name}: {blocks} .control blocks, the workers need exactly one")
    return Deck(name, lines[0], "\n".join(circuit), tuple(control))


@dataclass(frozen=True)
class Point:
    """A corner as the workers need it."""
    name: str
    process: str
    temp: float
    vdd: float


def value_text(value: float) -> str:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise WorkerError(f"{value!r} is not a parameter value")
    return repr(float(value))


class Worker:
    """One ngspice child for one corner and one deck."""

    def __init__(self, point: Point, deck: Deck, netlists: list[Path], folder: Path,
                 defaults: dict[str, float], mismatch: bool = False, guard_s: float = GUARD_S):
        self.point, self.deck, self.netlists = point, deck, [Path(n) for n in netlists]
        self.folder, self.defaults = Path(folder), dict(defaults)
        self.mismatch, self.guard_s = mismatch, guard_s
        self.model_loads = 0
        self.evaluations = 0
        self._proc: subprocess.Popen | None = None
        self._lines: queue.Queue = queue.Queue()
        self._marks = 0
        self._waves = 0

    def __enter__(self) -> Worker:
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def where(self, label: str = "") -> str:
        kind = "mismatch worker" if self.mismatch else "worker"
        text = f"{kind} {self.point.name}, deck {self.deck.name}"
        return f"{text}, candidate {label}" if label else text

    # start: the models and the deck, once
    def start(self) -> None:
        if self._proc is not None:
            return
        self.folder.mkdir(parents=True, exist_ok=True)
        section = f"{self.point.process}_mm" if self.mismatch else self.point.process
        parts = [self.deck.title, sim.model_header(section)]
        for n in self.netlists:
            if not n.is_file():
                raise WorkerError(f"{self.where()}: netlist {n} missing")
            parts.append(f".include {n.resolve()}")
        parts += [f".temp {self.point.temp}", f".param vdd = {self.point.vdd}", self.deck.circuit, ".end"]
        (self.folder / "circuit.sp").write_text("\n".join(parts) + "\n")
        try:
            self._proc = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError as e:
            raise WorkerError(f"{self.where()}: ngspice is not on PATH") from e
        threading.Thread(target=self._read, daemon=True).start()
        out = self._send(["set num_threads=1", "source circuit.sp"], "load")
        self.model_loads += 1
        if "Circuit:" not in out:
            raise WorkerError(f"{self.where()}: the deck did not load; see {self.folder / 'worker.log'}")

    def _read(self) -> None:
        assert self._proc is not None and self._proc.stdout is not None
        for line in self._proc.stdout:
            self._lines.put(line.rstrip("\n"))
        self._lines.put(None)

    def _send(self, commands: list[str], label: str) -> str:
        """Send commands and return what ngspice printed until the marker after them."""
        assert self._proc is not None and self._proc.stdin is not None
        self._marks += 1
        mark = f"{MARK}{self._marks}"
        try:
            self._proc.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self._proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise WorkerError(f"{self.where(label)}: ngspice is gone ({e})") from e
        out: list[str] = []
        deadline = time.monotonic() + self.guard_s
        while True:
            try:
                line = self._lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.kill()
                raise WorkerError(f"{self.where(label)}: no answer in {self.guard_s:g} s (hung run, killed)") from None
            if line is None:
                self._log(out)
                raise WorkerError(f"{self.where(label)}: ngspice exited (code {self._proc.wait()}); "
                                  f"see {self.folder / 'worker.log'}")
            if line.strip() == mark:
                break
            out.append(line)
        self._log(out)
        bad = [line for line in out if sim.ERROR.search(line) and not line.startswith("ngspice ")]
        if bad:
            raise WorkerError(f"{self.where(label)}: ngspice reported: {bad[0].strip()}")
        return "\n".join(out)

    def _log(self, lines: list[str]) -> None:
        with open(self.folder / "worker.log", "a") as log:
            log.write("\n".join(lines) + "\n")

    # candidates
    # Each run drops the plots of the runs before it ("destroy all"): a worker that keeps them
    # grows by megabytes a candidate.
    def _apply(self, candidate: dict[str, float]) -> list[str]:
        unknown = sorted(set(candidate) - set(self.defaults))
        if unknown:
            raise WorkerError(f"{self.where()}: {', '.join(unknown)} is no parameter of this worker")
        values = {**self.defaults, **candidate}
        return [f"alterparam {k}={value_text(values[k])}" for k in sorted(values)]

    def evaluate(self, candidate: dict[str, float], names: list[str] | None = None,
                 label: str = "") -> dict[str, list[float]]:
        """Figures of one candidate: every value printed under each name, in order."""
        if self.mismatch:
            raise WorkerError(f"{self.where(label)}: the mismatch worker runs samples only")
        self.start()
        out = self._send(self._apply(candidate) + ["destroy all", "reset", *self.deck.control], label)
        self.evaluations += 1
        return self._figures(out, names, label)

    def waveforms(self, candidate: dict[str, float], vectors: list[str], label: str = "") -> dict:
        """Run one candidate and read the named vectors back with spicelib's RawRead, from a
        raw file that the worker writes: {vector: (time, values)}."""
        from spicelib import RawRead

        if not vectors:
            raise WorkerError(f"{self.where(label)}: no vector to write")
        self.start()
        self._waves += 1
        raw = self.folder / f"waves{self._waves}.raw"
        self._send(self._apply(candidate) + ["destroy all", "reset", *self.deck.control,
                                             f"write {raw.name} {' '.join(vectors)}"],
                   label)
        self.evaluations += 1
        if not raw.is_file():
            raise WorkerError(f"{self.where(label)}: ngspice wrote no {raw}")
        data = RawRead(raw, traces_to_read="*", dialect="ngspice", verbose=False)
        names = {name.lower(): name for name in data.get_trace_names()}
        out = {}
        for vector in vectors:
            found = names.get(vector.lower())
            if found is None:
                raise WorkerError(f"{self.where(label)}: {raw.name} holds no {vector} (it holds {sorted(names)})")
            out[vector] = (data.get_axis(), data.get_wave(found))
        return out

    def sample(self, k: int, candidate: dict[str, float] | None = None, names: list[str] | None = None,
               seed_base: int = SEED_BASE, label: str = "") -> dict[str, list[float]]:
        """Mismatch sample k: `setseed seed_base + k` then reset draws a set, the same for the same k."""
        if not self.mismatch:
            raise WorkerError(f"{self.where(label)}: samples need the mismatch worker")
        if k < 0:
            raise WorkerError(f"{self.where(label)}: sample {k}")
        self.start()
        commands = self._apply(candidate or {}) + [f"setseed {seed_base + k}", "destroy all", "reset",
                                                   *self.deck.control]
        out = self._send(commands, f"{label} sample {k}".strip())
        self.evaluations += 1
        return self._figures(out, names, f"{label} sample {k}".strip())

    def _figures(self, out: str, names: list[str] | None, label: str) -> dict[str, list[float]]:
        text = "\n".join(line for line in out.splitlines() if not line.startswith(("ngspice ", ">")))
        try:
            figures = sim.parse_figures(text, names)
        except sim.SimError as e:
            raise WorkerError(f"{self.where(label)}: {e}") from e
        if not figures:
            raise WorkerError(f"{self.where(label)}: no figure printed")
        return figures

    def close(self) -> None:
        if self._proc is None:
            return
        try:
            if self._proc.poll() is None and self._proc.stdin is not None:
                self._proc.stdin.write("quit\n")
                self._proc.stdin.flush()
            self._proc.wait(timeout=30)
        except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
            self.kill()
        self._proc = None

    def kill(self) -> None:
        if self._proc is not None and self._proc.poll() is None:
            self._proc.kill()
            self._proc.wait()


class CornerPool:
    """A worker for each corner and one mismatch worker, at most `active` simulating at once."""

    def __init__(self, points: list[Point], deck: Deck, netlists: list[Path], run_folder: Path,
                 defaults: dict[str, float], active: int | None = None, mismatch_point: Point | None = None,
                 guard_s: float = GUARD_S):
        names = [p.name for p in points]
        if len(set(names)) != len(names):
            raise WorkerError(f"corners given twice: {names}")
        self.points = list(points)
        self.active = max(1, active or os.cpu_count() or 1)
        self.workers = {p.name: Worker(p, deck, netlists, Path(run_folder) / p.name, defaults, guard_s=guard_s)
                        for p in points}
        self.mismatch = None
        if mismatch_point is not None:
            self.mismatch = Worker(mismatch_point, deck, netlists, Path(run_folder) / f"{mismatch_point.name}_mm",
                                   defaults, mismatch=True, guard_s=guard_s)

    def __enter__(self) -> CornerPool:
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    @property
    def model_loads(self) -> int:
        count = sum(w.model_loads for w in self.workers.values())
        return count + (self.mismatch.model_loads if self.mismatch else 0)

    def evaluate(self, candidate: dict[str, float], names: list[str] | None = None, label: str = "",
                 corners: list[str] | None = None) -> dict[str, dict[str, list[float]]]:
        """Figures of one candidate at every corner (or the named ones), by corner, in order."""
        chosen = corners or [p.name for p in self.points]
        missing = [c for c in chosen if c not in self.workers]
        if missing:
            raise WorkerError(f"no worker for corner {missing[0]}")
        with ThreadPoolExecutor(max_workers=min(self.active, len(chosen))) as pool:
            futures = {c: pool.submit(self.workers[c].evaluate, candidate, names, label) for c in chosen}
            return {c: futures[c].result() for c in chosen}

    def samples(self, count: int, candidate: dict[str, float] | None = None, names: list[str] | None = None,
                label: str = "") -> list[dict[str, list[float]]]:
        if self.mismatch is None:
            raise WorkerError("this pool has no mismatch worker")
        return [self.mismatch.sample(k, candidate, names, label=label) for k in range(count)]

    def close(self) -> None:
        for w in list(self.workers.values()) + ([self.mismatch] if self.mismatch else []):
            w.close()


PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE | re.MULTILINE)


def deck_params(text: str) -> list[str]:
    """Names of a deck's own .param lines, which a candidate may alter."""
    return PARAM.findall(text)


def draw_samples(point: Point, deck, nets: list[Path], folder: Path, defaults: dict[str, float],
                 names: list[str], count: int, jobs: int, label: str) -> list[dict[str, float]]:
    """Samples 0 to count - 1, one value of each name a sample, shared by k mod n over n
    mismatch workers in folder/worker0 onwards."""
    from functools import partial

    from . import sim

    def part(index: int, ks: list[int], stop) -> dict[int, dict[str, float]]:
        out = {}
        with Worker(point, deck, nets, Path(folder) / f"worker{index}", defaults, mismatch=True) as worker:
            for k in ks:
                if stop.is_set():
                    break
                found = worker.sample(k, names=names, label=label)
                for name in names:
                    if len(found[name]) != 1:
                        raise sim.SimError(f"{label} sample {k}: {name} printed {len(found[name])} times, not once")
                out[k] = {name: found[name][0] for name in names}
        return out

    parts = max(1, min(jobs, count))
    found: dict[int, dict[str, float]] = {}
    for out in first_failure([partial(part, j, list(range(j, count, parts))) for j in range(parts)], parts):
        found.update(out)
    if sorted(found) != list(range(count)):
        raise sim.SimError(f"{label}: samples {sorted(found)}, not 0 to {count - 1}")
    return [found[k] for k in range(count)]
