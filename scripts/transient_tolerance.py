"""Transient tolerances of ci_steps: each setting's steps against a tight reference, and its time. With
--confirm, both cell decks at every corner and sample with a longer maximum step against the committed one."""
from __future__ import annotations

import argparse
import hashlib
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from sizer import bench, ngspice, reports, samples, sim, spec  # noqa: E402
from sizer.equations import LSB  # noqa: E402

STEPS = 32
CORNERS = ["tt_27C_1v80", "ss_85C_1v62", "ff_85C_1v98"]
OPTIONS = ".options reltol=1e-4 chgtol=1e-17\n"
TRAN = "tran 0.01n 600n 0 0.1n\n"
BANK_N = "XRN VBNR VBNR VSS VSS replica100\n"
BANK_B = "XRB VBIASR VBIASR VLSBC VSS replica100\n"
ONE = "sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"

# name, maximum step, options (empty: ngspice's defaults)
SETTINGS = [
    ("reference", "0.002n", "reltol=1e-6 chgtol=1e-18"),
    ("previous", "0.01n", ""),
    ("chosen", "0.1n", "reltol=1e-4 chgtol=1e-17"),
    ("0.05n, reltol 1e-5", "0.05n", "reltol=1e-5"),
    ("0.05n, chgtol 1e-17", "0.05n", "reltol=1e-4 chgtol=1e-17"),
    ("0.2n, chgtol 1e-17", "0.2n", "reltol=1e-4 chgtol=1e-17"),
]


def single_replicas(text: str) -> str:
    """One replica device a bias line: the same bias as the banks where there is no mismatch."""
    text = bench.replace_once(text, BANK_N, "XRN VBNR VBNR VSS VSS " + ONE)
    text = bench.replace_once(text, BANK_B, "XRB VBIASR VBIASR VLSBC VSS " + ONE)
    text = bench.replace_once(text, "{100 * ibn}", "{ibn}")
    return bench.replace_once(text, "{100 * ibias}", "{ibias}")


def with_setting(text: str, step: str, options: str) -> str:
    text = bench.replace_once(text, OPTIONS, f".options {options}\n" if options else "")
    return bench.replace_once(text, TRAN, f"tran 0.01n 600n 0 {step}\n")


def run(text: str, corner: str, folder: Path) -> tuple[dict, float]:
    wall = time.time()
    deck = sim.assemble(text, [ROOT / "netlist" / "sa_ci_cell.spice"], *bench.parse_corner(corner))
    out = sim.run(deck, folder, name="ci_steps", timeout_s=3600)
    return sim.parse_figures(out, ["each_step_mv", "step_ns", "step_mv", "vbias_mv", "vbn_mv"]), time.time() - wall


# Confirmation of a longer maximum step on the cell decks
DEFAULT_NETLIST = "build/signoff/column_adc/netlists/sa_ci_cell.spice"
CONFIRM_WORK = ROOT / "build" / "study" / "transient_step" / "runs"
CONFIRM_BENCHES = ("ci_steps", "ci_sigma")
COMMITTED = "0.1n"
SAMPLES = 40
SAMPLED = ("tt_27C_1v80", "ss_85C_1v62")
STEP = re.compile(r"^\d+(\.\d+)?n$")
TRAN_LINE = re.compile(r"^tran 0\.01n (\d+n) 0 0\.1n$")
TOP = re.compile(r"^vtop_\d+$")


class StepError(Exception):
    pass


@dataclass(frozen=True)
class Tolerance:
    """Limit on the difference of a figure: in the figure's unit, or a fraction of the
    committed value when relative. Differences are shown in `shown`, `scale` times the unit."""
    limit: float
    unit: str
    shown: str
    scale: float = 1.0
    relative: bool = False

    def text(self) -> str:
        if self.relative:
            return f"{self.limit:.1%} relative"
        if self.limit == 0:
            return "equal"
        return f"{self.limit * self.scale:g} {self.shown}"


# 0.002 LSB on a voltage
VOLT_LIMIT = 0.002 * LSB
NS = Tolerance(0.01, "ns", "ns")
SECONDS = Tolerance(0.01e-9, "s", "ns", 1e9)
MILLIVOLTS = Tolerance(VOLT_LIMIT * 1e3, "mV", "uV", 1e3)
VOLTS = Tolerance(VOLT_LIMIT, "V", "uV", 1e6)
LEVELS = {"vbias_mv": "mV", "vbn_mv": "mV", "vcas_mv": "mV", "ia_ua": "uA", "id_ua": "uA",
          "vbias_level": "V", "vbn_level": "V", "vcas_level": "V", "ia_mean": "A", "id_mean": "A"}
# what the decks' meas lines print, in seconds and volts
TIMES = ("t_settled", "t_off")
VOLTAGES = ("vtop_at", "vci_end", "vci_off")
MEASURED = VOLTAGES + TIMES + ("vbias_level", "vbn_level", "vcas_level", "ia_mean", "id_mean")


def tolerance(name: str) -> Tolerance:
    """The tolerance of a printed figure. A name without one fails, so that a figure added to a
    deck is never compared against nothing."""
    if name in LEVELS:
        return Tolerance(1e-3, LEVELS[name], LEVELS[name], relative=True)
    if name == "spread_lsb":
        return Tolerance(0.002, "LSB", "LSB")
    if name == "steps_in_span":
        return Tolerance(0.0, "", "")
    if name.endswith("_ns"):
        return NS
    if name.endswith("_mv"):
        return MILLIVOLTS
    if TOP.match(name) or name in VOLTAGES:
        return VOLTS
    if name in TIMES:
        return SECONDS
    raise StepError(f"figure {name}: no tolerance is set for it")


@dataclass(frozen=True)
class Largest:
    name: str
    tolerance: Tolerance
    difference: float
    relative: float
    place: object
    index: int
    count: int
    first: float
    second: float

    @property
    def measure(self) -> float:
        return self.relative if self.tolerance.relative else self.difference

    # The values are printed decimals, so a difference exactly at the limit can come out a
    # rounding error above it in binary; allow 1e-9 of the limit for that.
    @property
    def within(self) -> bool:
        return self.measure <= self.tolerance.limit * (1 + 1e-9)


def relative_difference(first: float, second: float) -> float:
    if first == second:
        return 0.0
    return abs(first - second) / abs(first) if first else math.inf


def compare(first: dict, second: dict) -> dict[str, Largest]:
    """Largest difference of each figure name between two settings, over every place (a corner
    or a sample). Both map a place to its figures, every value under each name in order. A place,
    a name or a value missing from either side fails."""
    if set(first) != set(second):
        only = sorted(map(str, set(first) ^ set(second)))
        raise StepError(f"places run under one setting only: {', '.join(only)}")
    largest: dict[str, Largest] = {}
    for place in first:
        a, b = first[place], second[place]
        for name in sorted(set(a) ^ set(b)):
            side = "first" if name in a else "second"
            raise StepError(f"{place}: figure {name} printed under the {side} setting only")
        for name in a:
            if len(a[name]) != len(b[name]):
                raise StepError(f"{place}: figure {name} printed {len(a[name])} times against {len(b[name])}")
            if not a[name]:
                raise StepError(f"{place}: figure {name} has no value")
            rule = tolerance(name)
            for index, (x, y) in enumerate(zip(a[name], b[name])):
                found = Largest(name, rule, abs(x - y), relative_difference(x, y), place, index, len(a[name]), x, y)
                if name not in largest or found.measure > largest[name].measure:
                    largest[name] = found
    return largest


def step_sigma(figures: dict, where: str) -> samples.Summary:
    """step_mv over the samples of one corner, printed once a sample."""
    values = []
    for k, found in enumerate(figures):
        got = found.get("step_mv", [])
        if len(got) != 1:
            raise StepError(f"{where} sample {k}: step_mv printed {len(got)} times, not once")
        values.append(got[0])
    return samples.summary(values)


def with_step(text: str, step: str, where: str) -> str:
    """The deck with the maximum step of its transient replaced. The deck must hold one tran
    line, with the committed maximum step."""
    lines = [line for line in text.splitlines() if line.strip().lower().startswith("tran ")]
    if len(lines) != 1:
        raise StepError(f"{where}: expected one tran line, found {len(lines)}")
    m = TRAN_LINE.match(lines[0])
    if not m:
        raise StepError(f"{where}: '{lines[0]}' is not 'tran 0.01n T 0 {COMMITTED}'")
    return bench.replace_once(text, lines[0] + "\n", f"tran 0.01n {m.group(1)} 0 {step}\n", where)



def run_tasks(tasks: list, jobs: int) -> dict:
    """Run every task on `jobs` threads, each with its own worker; the first failure stops the
    rest after their current run and is raised."""
    out = {}
    for found in ngspice.first_failure(tasks, jobs):
        out.update(found)
    return out


def corner_task(name, point, deck, netlist, folder, defaults):
    def task(stop):
        if stop.is_set():
            return {}
        with ngspice.Worker(point, deck, [netlist], folder, defaults) as worker:
            found = worker.evaluate({})
        print(f"{deck.name}: {point.name} done", file=sys.stderr, flush=True)
        return {(name, point.name, None): found}
    return task


def sample_task(name, point, deck, netlist, folder, defaults, ks):
    def task(stop):
        out = {}
        with ngspice.Worker(point, deck, [netlist], folder, defaults, mismatch=True) as worker:
            for k in ks:
                if stop.is_set():
                    break
                out[name, point.name, k] = worker.sample(k)
        print(f"{deck.name}: {point.name} samples {' '.join(map(str, ks))} done", file=sys.stderr, flush=True)
        return out
    return task


def run_setting(step: str, texts: dict, points: dict, netlist: Path, jobs: int) -> tuple[dict, dict]:
    """Figures of both decks at one maximum step, and the CPU and wall time of each deck. The
    decks run one after the other so that the children's CPU can be told apart."""
    figures, timing = {}, {}
    for name in CONFIRM_BENCHES:
        where = f"benches/{name}.sp"
        text = with_step(texts[name], step, where)
        folder = CONFIRM_WORK / step / name
        folder.mkdir(parents=True)
        (folder / f"{name}.sp").write_text(text)
        deck = ngspice.split_deck(text, f"{where} at {step}")
        defaults = bench.bench_params(text)
        if name == "ci_steps":
            tasks = [corner_task(name, p, deck, netlist, folder / p.name, defaults) for p in points.values()]
            expected = {(name, c, None) for c in points}
        else:
            parts = min(jobs, SAMPLES)
            tasks = [sample_task(name, points[c], deck, netlist, folder / f"{c}_mm{j}", defaults,
                                 list(range(j, SAMPLES, parts)))
                     for c in SAMPLED for j in range(parts)]
            expected = {(name, c, k) for c in SAMPLED for k in range(SAMPLES)}
        cpu, wall = reports.children_cpu(), time.perf_counter()
        found = run_tasks(tasks, jobs)
        # every worker is closed here, so RUSAGE_CHILDREN holds all of its children
        timing[name] = (reports.children_cpu() - cpu, time.perf_counter() - wall, len(expected))
        if set(found) != expected:
            raise StepError(f"{name} at {step}: {len(found)} runs came back, {len(expected)} expected")
        figures.update(found)
    return figures, timing


def place_text(place, index: int = 0, count: int = 1) -> str:
    name, corner, k = place
    text = f"{name} {corner}" + (f" sample {k}" if k is not None else "")
    return text + (f", value {index + 1} of {count}" if count > 1 else "")


def difference_text(found: Largest) -> str:
    rule = found.tolerance
    if rule.relative:
        return f"{found.relative:.4%} ({found.difference:.3g} {rule.unit})"
    return f"{found.difference * rule.scale:.4g} {rule.shown}".strip()


def confirm(args) -> int:
    step = args.confirm
    jobs = 4 if args.jobs is None else args.jobs
    out = args.out or "runs/transient_step.md"
    if not STEP.match(step) or step == COMMITTED:
        raise StepError(f"--confirm {step}: a maximum step in ns other than {COMMITTED}, such as 0.5n")
    if jobs < 1:
        raise StepError(f"--jobs {jobs}: at least one")
    netlist = ROOT / (args.netlist or DEFAULT_NETLIST)
    if not netlist.is_file():
        raise StepError(f"netlist {netlist} missing")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]
    corners = spec.load(ROOT / "spec" / "column_adc.toml").corners
    points = {c.name: ngspice.Point(c.name, c.process, c.temp, c.vdd) for c in corners}
    missing = [c for c in SAMPLED if c not in points]
    if missing:
        raise StepError(f"spec/column_adc.toml has no corner {', '.join(missing)}")
    texts = {name: (ROOT / "benches" / f"{name}.sp").read_text() for name in CONFIRM_BENCHES}
    provenance = reports.commit(ROOT)
    load = os.getloadavg()[0]
    shutil.rmtree(CONFIRM_WORK, ignore_errors=True)

    figures, timing = {}, {}
    for setting in (COMMITTED, step):
        figures[setting], timing[setting] = run_setting(setting, texts, points, netlist, jobs)
    largest = compare(figures[COMMITTED], figures[step])
    spreads = {c: [step_sigma([figures[s]["ci_sigma", c, k] for k in range(SAMPLES)], f"ci_sigma {c} at {s}")
                   for s in (COMMITTED, step)] for c in SAMPLED}

    # Report
    label = os.path.relpath(netlist, ROOT)
    command = (f"python3 scripts/transient_tolerance.py --confirm {step} --jobs {jobs} --netlist {label} "
               f"--out {out}")
    off = [f.name for f in largest.values() if not f.within]
    values = {name: sum(len(found[name]) for found in figures[COMMITTED].values() if name in found)
              for name in largest}
    L = ["# Maximum transient step of the cell decks: generated by scripts/transient_tolerance.py; do not edit.", "",
         f"{provenance}. Command: `{command}`.", "",
         f"Netlist: {label} (sha256 {digest}). The machine has {os.cpu_count()} cores, at most {jobs} ngspice "
         f"children ran at once, one thread each, and the load average was {load:.1f} when the script started.", "",
         f"Both cell decks were run once as committed (`tran 0.01n T 0 {COMMITTED}`) and once with the maximum "
         f"step at {step}, everything else unchanged. benches/ci_steps.sp ran at the {len(points)} corners of "
         f"spec/column_adc.toml, one corner worker each. benches/ci_sigma.sp ran {SAMPLES} mismatch samples at "
         f"{' and at '.join(SAMPLED)}, sample k drawn by `setseed {ngspice.SEED_BASE} + k`, so both settings see "
         f"the same devices. Each corner's samples were shared by k over {min(jobs, SAMPLES)} mismatch workers.", "",
         "## Figures",
         "Every value that the decks print was compared between the two settings, in order. The table gives the "
         f"largest difference of each figure over all corners and samples. Voltages are held to 0.002 LSB "
         f"({VOLT_LIMIT * 1e6:g} uV), times to 0.01 ns, the spread to 0.002 LSB, and currents and bias levels to "
         f"0.1 % of the committed value. {', '.join(MEASURED[:-1])} and {MEASURED[-1]} are the decks' meas "
         "results, printed in volts, seconds and amperes.", "",
         "Note that a figure is known only to the digits that the decks print. Echo lines carry six "
         "significant digits, so a vtop_k above 1 V moves in steps of 10 uV. ngspice keeps a meas result at "
         "the seven digits it prints, and the decks form each_step_mv, step_mv, below_ref_mv and spread_lsb "
         "from the vtop_at results. A V_top level above 1 V is therefore known to 1 uV, a step to about "
         f"1 uV and the spread to {1e-6 / LSB:.5f} LSB, and a difference of one or two such units can be "
         "rounding alone.", "",
         f"| figure | values | tolerance | largest difference | where | committed | at {step} | verdict |",
         "|---|---|---|---|---|---|---|---|"]
    for f in largest.values():
        where = place_text(f.place, f.index, f.count) if f.difference else "-"
        L.append(f"| {f.name} | {values[f.name]} | {f.tolerance.text()} | {difference_text(f)} | {where} | "
                 f"{f.first:.7g} | {f.second:.7g} | {'within' if f.within else 'outside'} |")
    L += ["", "## Step sigma",
          f"sigma/mean of step_mv over the {SAMPLES} samples of ci_sigma at each corner.", "",
          f"| corner | mean step (mV) | sigma/mean at {COMMITTED} | sigma/mean at {step} | difference |",
          "|---|---|---|---|---|"]
    for corner, (a, b) in spreads.items():
        L.append(f"| {corner} | {a.mean:.5g} | {a.relative:.5g} | {b.relative:.5g} | "
                 f"{b.relative - a.relative:+.3g} |")
    L += ["", "## CPU",
          "CPU is the user and system time of the ngspice children of each deck and setting, read once all of "
          "its workers were closed. The decks and settings ran one after the other.", "",
          "| deck | max step | runs | CPU (s) | wall (s) |", "|---|---|---|---|---|"]
    for setting in (COMMITTED, step):
        for name in CONFIRM_BENCHES:
            cpu, wall, runs = timing[setting][name]
            L.append(f"| {name} | {setting} | {runs} | {cpu:.1f} | {wall:.1f} |")
    L += ["", f"| deck | CPU at {COMMITTED} over CPU at {step} |", "|---|---|"]
    for name in CONFIRM_BENCHES:
        L.append(f"| {name} | {timing[COMMITTED][name][0] / timing[step][name][0]:.2f} |")
    total = [sum(cpu for cpu, _, _ in timing[s].values()) for s in (COMMITTED, step)]
    L += [f"| both | {total[0] / total[1]:.2f} |", ""]
    if off:
        L.append(f"verdict: {len(off)} figures outside their tolerance ({', '.join(off)})")
    else:
        L.append("verdict: every figure within its tolerance")
    reports.write(ROOT / out, L)
    return 0


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--out")
    ap.add_argument("--confirm", metavar="STEP",
                    help="run the cell decks at every corner and sample with this maximum step against 0.1n")
    ap.add_argument("--netlist", help=f"sa_ci_cell netlist for --confirm (default {DEFAULT_NETLIST})")
    args = ap.parse_args()
    if args.confirm is not None:
        try:
            return confirm(args)
        except (StepError, ngspice.WorkerError, sim.SimError, spec.SpecError) as e:
            print(f"transient_tolerance: {e}", file=sys.stderr)
            return 1
    if args.netlist is not None:
        ap.error("--netlist goes with --confirm")
    args.jobs = 2 if args.jobs is None else args.jobs
    args.out = args.out or "runs/transient_tolerance.md"
    work = ROOT / "build" / "study" / "transient_tolerance"
    deck = (ROOT / "benches" / "ci_steps.sp").read_text()
    single = single_replicas(deck)
    jobs = [(c, s) for c in CORNERS for s in SETTINGS]

    def one(job):
        corner, (name, step, options) = job
        folder = work / f"{corner}_{SETTINGS.index(job[1])}"
        text = bench.stretched(with_setting(single, step, options), STEPS)
        return corner, name, *run(text, corner, folder)

    def bank(kind):
        text = deck if kind == "banks" else single_replicas(deck)
        return kind, *run(text, "tt_27C_1v80", work / f"eight_{kind}")

    with ThreadPoolExecutor(args.jobs) as ex:
        results = list(ex.map(one, jobs))
        banks = list(ex.map(bank, ["banks", "single"]))
    L = ["# Transient tolerances of ci_steps: generated by scripts/transient_tolerance.py; do not edit.", "",
         f"{reports.commit(ROOT)}. "
         f"Command: `python3 scripts/transient_tolerance.py --jobs {args.jobs}`.",
         f"Deck: benches/ci_steps.sp stretched to {STEPS} steps (V_top from V_ref + 0.8 V down to about V_ref), "
         "with one replica device a bias line, on netlist/sa_ci_cell.spice (schematic). Each setting is the "
         "transient's maximum step and the options in place of the deck's own. Errors are the largest "
         f"difference from the reference over the {STEPS} steps. Wall times are of one run while "
         f"{args.jobs} ran at once.", "",
         "| corner | setting | max step | options | step error (uV) | step time error (ns) | spread (LSB) "
         "| mean step (mV) | wall time (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        ref = next(r for r in results if r[0] == corner and r[1] == "reference")[2]
        for c, name, f, wall in (r for r in results if r[0] == corner):
            _, step, options = next(s for s in SETTINGS if s[0] == name)
            d_step = max(abs(a - b) for a, b in zip(f["each_step_mv"], ref["each_step_mv"])) * 1000
            d_time = max(abs(a - b) for a, b in zip(f["step_ns"], ref["step_ns"]))
            spread = (max(f["each_step_mv"]) - min(f["each_step_mv"])) / (LSB * 1000)
            L.append(f"| {c} | {name} | {step} | {options or 'defaults'} | {d_step:.1f} | {d_time:.4f} | "
                     f"{spread:.4f} | {f['step_mv'][0]:.4f} | {wall:.1f} |")
    L += ["", "## Banks of 100 replicas against one replica, 8 steps, tt_27C_1v80, the deck's own tolerances", "",
          "| bias lines | VBIAS (mV) | VBN (mV) | mean step (mV) | max step time (ns) | wall time (s) |",
          "|---|---|---|---|---|---|"]
    for kind, f, wall in banks:
        L.append(f"| {kind} | {f['vbias_mv'][0]:.3f} | {f['vbn_mv'][0]:.3f} | {f['step_mv'][0]:.4f} | "
                 f"{max(f['step_ns']):.3f} | {wall:.1f} |")
    reports.write(ROOT / args.out, L)
    return 0


if __name__ == "__main__":
    sys.exit(main())
