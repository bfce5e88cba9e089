"""CPU and wall time of the corner workers against one ngspice batch process a simulation."""
from __future__ import annotations

import argparse
import logging
import math
import os
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from spicelib import SimRunner  # noqa: E402
from spicelib.simulators.ngspice_simulator import NGspiceSimulator  # noqa: E402

from sizer import bench, ngspice, reports, sim, spec  # noqa: E402

BENCH = "benches/ci_steps.sp"
NETLIST = ROOT / "netlist" / "sa_ci_cell.spice"
WORK = ROOT / "build" / "study" / "worker_benchmark"
NOMINAL = ".param ibias = 0.3u"
DEFAULTS = {"ibias": 0.3e-6}
LOW, HIGH = 0.27e-6, 0.33e-6
FIGURES = ["step_mv", "spread_lsb", "step_ns"]
WATCHED = reports.WATCHED + ("src", "scripts")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.MULTILINE)
RESISTOR = '* one resistor\n.param ibias = 0.3u\nV1 a 0 1\nR1 a 0 {1 / ibias}\n.control\necho "loaded = 1"\n.endc\n.end\n'
RESETS = 4


class BenchmarkError(Exception):
    pass


class NoRawFile(logging.Filter):
    # ngspice writes no raw file when every analysis is in .control, and spicelib then logs an
    # error for a run that it still counts as a success. The figures come from the log, so the
    # message is dropped; failures are found below from the exit code, the log and the figures.
    def filter(self, record: logging.LogRecord) -> bool:
        return "Raw file or Log file were not found" not in record.getMessage()


def clocks() -> tuple[float, float, float]:
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return time.perf_counter(), children.ru_utime + children.ru_stime, own.ru_utime + own.ru_stime


def since(start: tuple[float, float, float]) -> dict[str, float]:
    end = clocks()
    return {"wall": end[0] - start[0], "cpu": end[1] - start[1], "own": end[2] - start[2]}


def candidates(count: int) -> list[float]:
    if count < 1:
        raise BenchmarkError(f"--candidates {count}: at least one")
    if count == 1:
        return [DEFAULTS["ibias"]]
    return [float(f"{LOW + (HIGH - LOW) * k / (count - 1):.6g}") for k in range(count)]


def points(chosen: str) -> list[ngspice.Point]:
    corners = spec.load(ROOT / "spec" / "column_adc.toml").corners
    if chosen != "all":
        names = [name.strip() for name in chosen.split(",") if name.strip()]
        known = {c.name: c for c in corners}
        unknown = [name for name in names if name not in known]
        if unknown or not names:
            raise BenchmarkError(f"--corners: no corner {', '.join(unknown) or '(none given)'} in the spec")
        corners = [known[name] for name in names]
    return [ngspice.Point(c.name, c.process, c.temp, c.vdd) for c in corners]


def nano(value: float) -> str:
    return f"{value * 1e9:g}".replace(".", "p") + "n"


# Way A: the corner workers
def by_workers(corners, values, jobs):
    folder = WORK / "workers"
    deck = ngspice.split_deck((ROOT / BENCH).read_text(), BENCH)
    figures = {}
    start = clocks()
    with ngspice.CornerPool(corners, deck, [NETLIST], folder, DEFAULTS, jobs) as pool:
        for value in values:
            found = pool.evaluate({"ibias": value}, FIGURES, label=f"ibias {nano(value)}")
            for corner, values_here in found.items():
                figures[value, corner] = values_here
        loads = pool.model_loads
    # The pool is closed here, so its children have been waited for and RUSAGE_CHILDREN holds them.
    timing = since(start)
    if loads != len(corners):
        raise BenchmarkError(f"the workers loaded the models {loads} times for {len(corners)} corners")
    return figures, loads, timing


# Way B: a full deck a simulation through spicelib's SimRunner
def by_batch(corners, values, jobs):
    folder = WORK / "batch"
    decks, runs = folder / "decks", folder / "runs"
    decks.mkdir(parents=True)
    runs.mkdir()
    text = (ROOT / BENCH).read_text()

    # spicelib adds `-D ngbehavior=kiltpsa` unless told otherwise; the project's decks run
    # with no compatibility mode, as the workers do.
    NGspiceSimulator.set_compatibility_mode(None)
    logging.getLogger("spicelib.RunTask").addFilter(NoRawFile())

    start = clocks()
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=jobs, timeout=ngspice.GUARD_S,
                       output_folder=runs, cwd=runs)
    netlists = {}
    for value in values:
        body = bench.replace_once(text, NOMINAL, f".param ibias = {ngspice.value_text(value)}", BENCH)
        for point in corners:
            name = f"ci_steps_{nano(value)}_{point.name}.sp"
            (decks / name).write_text(sim.assemble(body, [NETLIST], point.process, point.temp, point.vdd))
            if runner.run(decks / name, run_filename=name, exe_log=True) is None:
                raise BenchmarkError(f"SimRunner did not start {name}")
            netlists[value, point.name] = runs / name
    complete = runner.wait_completion()

    # SimRunner copies each deck into runs/ as NAME.sp and ngspice writes NAME.log there (-o);
    # a run that exits non-zero has its log renamed NAME.fail.
    failed = [f"{task.netlist_file.name} (exit {task.retcode}{', ' + task.exception_text if task.exception_text else ''})"
              for task in runner.completed_tasks if task.retcode != 0]
    if failed or not complete or runner.active_tasks or runner.okSim != len(netlists):
        raise BenchmarkError(f"SimRunner: {runner.okSim} of {len(netlists)} runs passed, failed: "
                             f"{', '.join(failed) or 'none named'}; see {runs}")
    figures, loads, analysis, elapsed = {}, 0, [], []
    for key, netlist in netlists.items():
        log, console = netlist.with_suffix(".log"), netlist.with_suffix(".exe.log")
        if not log.is_file():
            raise BenchmarkError(f"{log}: no log")
        out = log.read_text()
        lines = out.splitlines() + (console.read_text().splitlines() if console.is_file() else [])
        bad = [line for line in lines if sim.ERROR.search(line)]
        if bad:
            raise BenchmarkError(f"{log}: ngspice reported: {bad[0].strip()}")
        try:
            figures[key] = sim.parse_figures(out, FIGURES)
        except sim.SimError as e:
            raise BenchmarkError(f"{log}: {e}") from e
        loads += "Circuit:" in out
        for pattern, found in ((ANALYSIS, analysis), (ELAPSED, elapsed)):
            match = pattern.search(out)
            if not match:
                raise BenchmarkError(f"{log}: no '{pattern.pattern[1:20]}' line")
            found.append(float(match.group(1)))
    timing = since(start)
    if loads != len(netlists):
        raise BenchmarkError(f"{loads} of {len(netlists)} batch logs show a loaded circuit")
    return figures, loads, timing, sum(analysis) / len(analysis), sum(elapsed) / len(elapsed)


# Loads and resets alone: workers that print one figure and run no analysis
def overheads(corners, values, jobs):
    full = ngspice.split_deck((ROOT / BENCH).read_text(), BENCH)
    decks = {"one resistor": (ngspice.split_deck(RESISTOR, "one resistor"), []),
             "ci_steps": (ngspice.Deck(full.name, full.title, full.circuit, ('echo "loaded = 1"',)), [NETLIST])}

    def exercise(worker, resets):
        worker.start()
        for k in range(resets):
            worker.evaluate({"ibias": values[k % len(values)]}, ["loaded"], label=f"reset {k}")

    costs = {}
    for name, (deck, netlists) in decks.items():
        cpu = []
        for resets in (0, RESETS):
            folder = WORK / "overheads" / f"{name.replace(' ', '_')}_{resets}"
            start = clocks()
            with ngspice.CornerPool(corners, deck, netlists, folder, DEFAULTS, jobs) as pool:
                with ThreadPoolExecutor(jobs) as threads:
                    list(threads.map(lambda worker: exercise(worker, resets), pool.workers.values()))
            cpu.append(since(start)["cpu"] / len(corners))
        costs[name] = (cpu[0], (cpu[1] - cpu[0]) / RESETS)
    return costs


# Second simulation: both ways print the same figures
def last_digit(a: float, b: float) -> float:
    """One unit in the sixth significant digit, as ngspice's echo prints a number."""
    size = max(abs(a), abs(b))
    return 10.0 ** (math.floor(math.log10(size)) - 5) if size else 0.0


def compare(workers, batch):
    worst = {}
    for name in FIGURES:
        count, largest = 0, (0.0, 0.0, None)
        for key, found in workers.items():
            a, b = found[name], batch[key][name]
            if len(a) != len(b):
                raise BenchmarkError(f"{name} at {key}: {len(a)} values from the workers, {len(b)} from the batch run")
            for x, y in zip(a, b):
                unit = last_digit(x, y)
                digits = abs(x - y) / unit if unit else 0.0
                count += 1
                if digits > largest[0] or largest[2] is None:
                    largest = (digits, abs(x - y), key)
        worst[name] = (count, *largest)
    return worst


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    ap.add_argument("--out", default="runs/worker_benchmark.md")
    ap.add_argument("--candidates", type=int, default=3)
    ap.add_argument("--corners", default="all", help="comma-separated corner names, or all")
    args = ap.parse_args()
    if args.jobs < 1:
        raise BenchmarkError(f"--jobs {args.jobs}: at least one")

    corners = points(args.corners)
    values = candidates(args.candidates)
    provenance = reports.commit(ROOT, WATCHED)
    load = os.getloadavg()[0]
    for way in ("workers", "batch", "overheads"):
        shutil.rmtree(WORK / way, ignore_errors=True)

    workers, worker_loads, a = by_workers(corners, values, args.jobs)
    batch, batch_loads, b, analysis, elapsed = by_batch(corners, values, args.jobs)
    costs = overheads(corners, values, args.jobs)

    worst = compare(workers, batch)
    off = [name for name, (_, digits, *_) in worst.items() if digits > 1 + 1e-6]
    for name, (count, digits, difference, key) in worst.items():
        print(f"{name}: {count} values, largest difference {difference:.3g} ({digits:.2f} of the last digit) "
              f"at ibias {nano(key[0])}, {key[1]}")
    if off:
        raise BenchmarkError(f"the two ways differ by more than the last printed digit in {', '.join(off)}")

    # Report
    runs = len(corners) * len(values)
    command = [os.path.relpath(sys.executable, ROOT) if Path(sys.executable).is_relative_to(ROOT) else "python3",
               "scripts/worker_benchmark.py", f"--jobs {args.jobs}"]
    if args.out != "runs/worker_benchmark.md":
        command.append(f"--out {args.out}")
    if args.candidates != 3:
        command.append(f"--candidates {args.candidates}")
    if args.corners != "all":
        command.append(f"--corners {args.corners}")
    extra_loads = batch_loads - worker_loads
    load_cpu, reset_cpu = costs["ci_steps"]
    expected = extra_loads * load_cpu - runs * reset_cpu
    currents = ", ".join(f"{v * 1e6:g}" for v in values)

    L = ["# Corner workers against one ngspice process a simulation: generated by scripts/worker_benchmark.py; "
         "do not edit.", "",
         f"{provenance}. Command: `{' '.join(command)}`. The machine has {os.cpu_count()} cores, each way ran at "
         f"most {args.jobs} simulations at once, and the load average was {load:.1f} when the script started.", "",
         f"Deck: {BENCH} on netlist/sa_ci_cell.spice (schematic) at {len(corners)} corners of the spec, with "
         f"ibias at {currents} uA, so {runs} simulations each way. The workers are one CornerPool: an "
         "`ngspice -p` child a corner loads the models and the deck once, and each candidate is applied by "
         "alterparam and reset. The batch way writes a full deck for every simulation and runs it through "
         "spicelib's SimRunner (`ngspice -b`, no compatibility mode), so every run loads the models again. "
         "CPU is user plus system time of the ngspice children, read after they were waited for, and the "
         "script's own CPU is given apart.", "",
         "| way | simulations | model loads | wall (s) | CPU (s) | CPU a simulation (s) | script's CPU (s) |",
         "|---|---|---|---|---|---|---|"]
    for way, loads, t in (("corner workers", worker_loads, a), ("SimRunner, a process a simulation", batch_loads, b)):
        L.append(f"| {way} | {runs} | {loads} | {t['wall']:.1f} | {t['cpu']:.1f} | {t['cpu'] / runs:.2f} | "
                 f"{t['own']:.1f} |")
    L += ["", f"Batch over workers: CPU {b['cpu'] / a['cpu']:.3f}, wall {b['wall'] / a['wall']:.3f}.", "",
          "## Where the time goes",
          "Loads and resets were measured apart, with a worker at every corner that prints one figure and runs "
          f"no analysis. Each was started and closed, then started again and given {RESETS} candidates.", "",
          "| deck | load (s) | alterparam and reset (s) |", "|---|---|---|",
          f"| one resistor (the model section alone) | {costs['one resistor'][0]:.2f} | "
          f"{costs['one resistor'][1]:.3f} |",
          f"| ci_steps without its analyses | {load_cpu:.2f} | {reset_cpu:.3f} |", "",
          f"A batch run takes {elapsed:.1f} s by ngspice's own count, {analysis:.1f} s of it in the transient. "
          f"With this deck an alterparam and reset costs {reset_cpu / load_cpu:.0%} of a load, and the model "
          f"section alone is {costs['one resistor'][0] / load_cpu:.0%} of it. Note that ngspice loads the circuit again on reset (the "
          "worker's log says \"Reset re-loads circuit\"). From the table the batch way's CPU less the workers' "
          f"should be {extra_loads} loads less {runs} resets, {expected:+.0f} s. It was "
          f"{b['cpu'] - a['cpu']:+.0f} s, {(b['cpu'] - a['cpu']) / b['cpu']:+.1%} of the batch way's CPU. Every run "
          "spends most of its time in the transient, so the loads that the workers save are too small a part to "
          "measure on this deck. The pool runs "
          f"the {len(corners)} corners of one candidate before it starts the next, while SimRunner keeps all "
          f"{args.jobs} slots busy across candidates, which favours the batch way's wall time.", "",
          "## The figures of both ways",
          f"Both ways run the same deck with the same models, so every figure must agree within one unit of the "
          "last digit that ngspice prints (six significant digits).", "",
          "| figure | values compared | largest difference | in the last digit | at |", "|---|---|---|---|---|"]
    for name, (count, digits, difference, key) in worst.items():
        at = f"ibias {key[0] * 1e6:g} uA, {key[1]}" if difference else "-"
        L.append(f"| {name} | {count} | {difference:.3g} | {digits:.2f} | {at} |")
    reports.write(ROOT / args.out, L)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchmarkError, ngspice.WorkerError, sim.SimError, spec.SpecError) as e:
        print(f"worker_benchmark: {e}", file=sys.stderr)
        sys.exit(1)
