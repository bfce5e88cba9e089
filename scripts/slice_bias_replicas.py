"""step_timing's bias replicas at mult=100 against banks of 100 replicas, on the schematic slice."""
from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from sizer import bench, netlists, ngspice, reports, samples, sim  # noqa: E402

BENCH = "benches/step_timing.sp"
BANKS_FROM = "benches/ci_sigma.sp"
SIZES = "sizing/column_adc.sizes.toml"
CORNER = "tt_27C_1v80"
CELLS = ["sa_ci_cell", "dm_comparator", "sample_hold", "cap_array", "column_adc"]
COLUMN_CELL = "column_adc"
WORK = ROOT / "build" / "study" / "slice_bias_replicas"
WATCHED = ("src", "benches", "netlist", "templates", "sizing", "scripts")
LINES = ["vbn_mv", "vbias_mv", "vcas_mv"]
NETS = {"vbn_mv": "VBN", "vbias_mv": "VBIAS", "vcas_mv": "VCAS"}
FIGURES = LINES + ["step_mv"]
FORMS = ("mult", "bank", "single")
MULT = 100
LEVEL_MV = 0.1
SIGMA_SHARE = 0.20
RELATIVE_GAP = 0.0005
# two echo roundings of a line near 1 V, 10 uV each: the sample and its level
ROUNDING_MV = 0.02

REPLICA_MODEL = "sky130_fd_pr__nfet_01v8"
REPLICA = re.compile(rf"^(X\w+) (\S+) (\S+) (\S+) (\S+) {REPLICA_MODEL} (w=\{{\w+\}}) (l=\{{\w+\}}) mult={MULT}$",
                     re.IGNORECASE)
FEED = re.compile(r"^(I\w+) (\S+) (\S+) \{([^{}]+)\}$", re.IGNORECASE)
BANK_BLOCK = re.compile(r"^\.subckt bank10 .*?^\.ends bank100$", re.MULTILINE | re.DOTALL)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Replica:
    line: int
    name: str
    nodes: tuple[str, str, str, str]
    width: str
    length: str
    feed: int
    current: str


def statements(text: str) -> list[tuple[int, int, str]]:
    """Top-level statements of a deck outside .subckt and .control: first and last line index,
    with continuation lines joined."""
    out: list[tuple[int, int, str]] = []
    depth, control = 0, False
    for index, line in enumerate(text.splitlines()):
        word = line.strip().lower()
        if not word or word.startswith("*"):
            continue
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word.startswith(".subckt"):
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif depth:
            continue
        elif word.startswith("+") and out:
            first, _, joined = out[-1]
            out[-1] = (first, index, f"{joined} {line.strip()[1:].strip()}")
        else:
            out.append((index, index, line.strip()))
    return out


def replicas(text: str, where: str) -> tuple[int, list[Replica]]:
    """The column instance's last line index and the bias replicas, each with its feed."""
    found = statements(text)
    column = [(first, last) for first, last, statement in found if statement[0] in "xX"
              and COLUMN_CELL in [w.lower() for w in statement.split()[1:] if "=" not in w]]
    if len(column) != 1:
        raise sim.SimError(f"{where}: expected one {COLUMN_CELL} instance, found {len(column)}")
    if re.search(r"^\s*\.subckt\s+bank10", text, re.IGNORECASE | re.MULTILINE) or \
            any(w.lower() in ("bank10", "bank100") for _, _, statement in found for w in statement.split()):
        raise sim.SimError(f"{where}: the deck already holds a bank")

    out = []
    for first, last, statement in found:
        words = statement.split()
        if statement[0] not in "xX" or REPLICA_MODEL not in [w.lower() for w in words]:
            continue
        name = words[0]
        if first != last:
            raise sim.SimError(f"{where}:{first + 1}: replica {name} runs over {last - first + 1} lines")
        if not any(w.lower().startswith("mult=") for w in words):
            raise sim.SimError(f"{where}:{first + 1}: replica {name} carries no mult={MULT}")
        m = REPLICA.match(statement)
        if not m:
            raise sim.SimError(f"{where}:{first + 1}: '{statement}' is not "
                               f"'X d g s b {REPLICA_MODEL} w={{...}} l={{...}} mult={MULT}'")
        if first < column[0][0]:
            # the column must draw its devices first, so that every form gives it the same draws
            raise sim.SimError(f"{where}:{column[0][0] + 1}: the {COLUMN_CELL} instance comes after replica "
                               f"{name} on line {first + 1}")

        drain = m.group(2).lower()
        feeds = [(line, FEED.match(source)) for line, _, source in found
                 if source[0] in "iI" and len(source.split()) > 2 and source.split()[2].lower() == drain]
        if len(feeds) != 1:
            raise sim.SimError(f"{where}:{first + 1}: replica {name} has {len(feeds)} current sources into "
                               f"{m.group(2)}, not one")
        feed, source = feeds[0]
        if source is None:
            raise sim.SimError(f"{where}:{feed + 1}: the feed of {name} is not 'I n+ n- {{current}}'")
        if re.search(rf"\b{MULT}\s*\*", source.group(4)):
            raise sim.SimError(f"{where}:{feed + 1}: the feed of {name} already carries {MULT} times the current")
        out.append(Replica(first, name, tuple(m.group(2, 3, 4, 5)), m.group(6), m.group(7), feed,
                           source.group(4).strip()))

    if not out:
        raise sim.SimError(f"{where}: no {REPLICA_MODEL} replica with mult={MULT}")
    return column[0][1], out


def bank_cells(text: str, where: str = BANKS_FROM) -> str:
    """The bank10 and bank100 subcircuits of a deck, as they stand."""
    found = BANK_BLOCK.findall(text)
    if len(found) != 1:
        raise sim.SimError(f"{where}: expected one block from '.subckt bank10' to '.ends bank100', found {len(found)}")
    return found[0]


def bank_form(text: str, banks: str, where: str = BENCH) -> str:
    """The deck with each mult replica replaced by a bank100 of the same w and l at 100 times
    its current."""
    column, found = replicas(text, where)
    lines = text.splitlines()
    for replica in found:
        lines[replica.line] = " ".join((replica.name, *replica.nodes, "bank100", replica.width, replica.length))
        words = lines[replica.feed].split()
        current = replica.current if re.fullmatch(r"\w+", replica.current) else f"({replica.current})"
        lines[replica.feed] = " ".join(words[:3] + [f"{{{MULT} * {current}}}"])
    lines[column] += f"\n\n* bias banks of {BANKS_FROM}\n" + banks
    return "\n".join(lines) + "\n"


def single_form(text: str, where: str = BENCH) -> str:
    """The deck with each replica's mult removed: one plain replica a line."""
    _, found = replicas(text, where)
    lines = text.splitlines()
    for replica in found:
        lines[replica.line] = lines[replica.line].replace(f" mult={MULT}", "")
    return "\n".join(lines) + "\n"


def git(*words: str, strip: bool = True) -> str:
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout.strip() if strip else done.stdout



def nominal(form: str, text: str, nets: list[Path], defaults: dict[str, float], stop) -> dict[str, float]:
    point = ngspice.Point(CORNER, *bench.parse_corner(CORNER))
    deck = ngspice.split_deck(text, f"{BENCH} ({form})")
    with ngspice.CornerPool([point], deck, nets, WORK / form / "nominal", defaults, active=1) as pool:
        found = pool.evaluate({}, names=FIGURES, label=f"{form} nominal")[CORNER]
    for name in FIGURES:
        if len(found[name]) != 1:
            raise StudyError(f"{form} nominal: {name} printed {len(found[name])} times, not once")
    print(f"{form}: nominal done", file=sys.stderr, flush=True)
    return {name: found[name][0] for name in FIGURES}


def run_samples(form: str, text: str, nets: list[Path], defaults: dict[str, float], count: int,
                jobs: int) -> list[dict[str, float]]:
    point = ngspice.Point(CORNER, *bench.parse_corner(CORNER))
    deck = ngspice.split_deck(text, f"{BENCH} ({form})")
    return ngspice.draw_samples(point, deck, nets, WORK / form, defaults, FIGURES, count, jobs, form)


def listed(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + f" and {words[-1]}"


def report(args, provenance: str, commit: str, levels: dict, results: dict, cpu: dict) -> tuple[list[str], bool]:
    count = args.samples
    parts = min(args.jobs, count)
    sigma = {form: {name: samples.summary([s[name] for s in results[form]]) for name in FIGURES}
             for form in FORMS}
    step = {form: sigma[form]["step_mv"] for form in FORMS}
    level_gap = max(abs(levels[form][name] - levels["bank"][name]) for form in FORMS for name in LINES)
    shares = {name: sigma["mult"][name].sigma / sigma["bank"][name].sigma for name in LINES}
    relative_gap = abs(step["mult"].relative - step["bank"].relative)
    differences = [m["step_mv"] - b["step_mv"] for m, b in zip(results["mult"], results["bank"])]
    rms = math.sqrt(sum(d * d for d in differences) / len(differences))
    largest = max(differences, key=abs)
    tenth = max(abs((mult[name] - levels["mult"][name]) - (single[name] - levels["single"][name]) / 10)
                for mult, single in zip(results["mult"], results["single"]) for name in LINES)
    outside = [NETS[name] for name in LINES if abs(shares[name] - 1) > SIGMA_SHARE]
    levels_agree = level_gap <= LEVEL_MV
    sigmas_agree = not outside
    steps_agree = relative_gap <= RELATIVE_GAP
    stands_in = levels_agree and sigmas_agree and steps_agree

    command = "python3 scripts/slice_bias_replicas.py"
    if args.jobs != 3:
        command += f" --jobs {args.jobs}"
    if count != 20:
        command += f" --samples {count}"
    if args.out != "runs/slice_bias_replicas.md":
        command += f" --out {args.out}"
    L = ["# Bias replicas of the slice, mult=100 against banks: generated by scripts/slice_bias_replicas.py; "
         "do not edit.", "",
         f"{provenance}. Command: `{command}`.",
         f"Deck: {BENCH} at {CORNER} on the schematic netlists of column_adc and its four cells (parametric, "
         f"from templates/ and {SIZES}). The decks, templates and sizes were read from commit {commit}, not "
         "from the working tree. Each form takes "
         f"{count} mismatch samples, sample k drawn by `setseed {ngspice.SEED_BASE} + k` for k = 0 to {count - 1}, "
         f"over {parts} mismatch workers that share the samples by k mod {parts}, and one run without mismatch.", "",
         "The mult form is the deck as committed. Each bias line (VBN, VBIAS, VCAS) comes from one replica with "
         "mult=100 fed with one replica's current. The kit's models divide the mismatch term by sqrt(l w mult) "
         "but do not pass mult on, so the line should have the level of one replica and the mismatch of a bank "
         "of 100. The bank form puts a bank100 instance of the same w and l in place of each replica, with the "
         f"bank10 and bank100 subcircuits of {BANKS_FROM} (100 repeated instances), and feeds it with 100 times "
         "the current. The single form drops the mult, so each line comes from one plain replica and carries the "
         "mismatch of one column device. XCOL is placed ahead of the bias generator in every form, so the same k "
         "draws the same column devices and the forms differ by the bias lines alone.", "",
         "## Levels without mismatch", "",
         "| line | mult (mV) | bank (mV) | single (mV) |", "|---|---|---|---|"]
    for name in LINES:
        L.append(f"| {name} | " + " | ".join(f"{levels[form][name]:.3f}" for form in FORMS) + " |")
    same = "The three forms print the same levels" if level_gap == 0 else \
        f"The levels of the three forms lie within {level_gap:.3f} mV of the bank form's"
    L += ["", f"{same}, and they must agree within {LEVEL_MV} mV.", "",
          "## Bias lines under mismatch", "",
          "Sigma of each line over the samples. The single form's sigma over 10 is the mismatch that a shared "
          "line may carry, a tenth of one column device's.", "",
          "| line | mult (mV) | bank (mV) | mult / bank | single (mV) | single / 10 (mV) |",
          "|---|---|---|---|---|---|"]
    for name in LINES:
        L.append(f"| {name} | {sigma['mult'][name].sigma:.4f} | {sigma['bank'][name].sigma:.4f} | "
                 f"{shares[name]:.2f} | {sigma['single'][name].sigma:.4f} | {sigma['single'][name].sigma / 10:.4f} |")
    drawn = (" That is the echo's rounding, so the mult replica draws the same number as the single one, "
             "scaled by 1/sqrt(100), while the bank draws 100 others.") if tenth <= ROUNDING_MV else ""
    L += ["", "Sample by sample, every mult line departs from its level by a tenth of the single line's "
          f"departure within {tenth:.4f} mV.{drawn} "
          "ngspice echoes the lines with six significant digits, so a level near 1 V is known to 1 uV or "
          f"10 uV. Note that a sigma over {count} samples is itself known to about "
          f"{1 / math.sqrt(2 * (count - 1)):.0%} (one standard error), and the bank form draws other numbers for "
          "its lines than the mult form, so their ratio scatters by more than that.", "",
          "## Step", "",
          "| form | mean (mV) | sigma (mV) | sigma/mean | CPU (s) | CPU a sample (s) |", "|---|---|---|---|---|---|"]
    for form in FORMS:
        figure = step[form]
        L.append(f"| {form} | {figure.mean:.4f} | {figure.sigma:.4f} | {figure.relative:.4%} | {cpu[form]:.1f} | "
                 f"{cpu[form] / count:.2f} |")
    L += ["", f"Sample by sample, the mult form's step departs from the bank form's by {rms:.4f} mV rms and by "
          f"{largest:+.4f} mV at most.", "",
          "CPU is user plus system time of the form's ngspice children over its samples, read after its "
          f"workers were closed, so it holds {parts} model loads besides both transients of every sample. The "
          "forms ran one after the other.", "",
          "## Verdict", ""]
    shown = listed([f"{shares[name]:.2f}" for name in LINES])
    tenths = listed([f"{sigma['mult'][name].sigma / (sigma['single'][name].sigma / 10):.2f}" for name in LINES])
    L.append(f"With mult=100 the sigmas of VBN, VBIAS and VCAS are {shown} times the bank form's "
             + (f"(each within {SIGMA_SHARE:.0%})" if sigmas_agree else
                f"({listed(outside)} outside {SIGMA_SHARE:.0%})")
             + f" and {tenths} times a tenth of the single replica's. "
             f"The step's sigma/mean is {step['mult'].relative:.4%} with mult=100 and {step['bank'].relative:.4%} "
             f"with the banks, {relative_gap:.4%} apart "
             + (f"({RELATIVE_GAP:.2%} allowed)" if steps_agree else f"(more than the {RELATIVE_GAP:.2%} allowed)")
             + (", and the levels without mismatch are the same to the digits printed. " if level_gap == 0 else
                f", and the levels without mismatch agree within {level_gap:.3f} mV. ")
             + (f"On these {count} samples at {CORNER} on the schematic, mult=100 stands in for the bank of 100."
                if stands_in else
                f"By these limits, the {count} samples at {CORNER} on the schematic do not show that mult=100 "
                "stands in for the bank of 100."))
    return L, stands_in


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--samples", type=int, default=20)
    ap.add_argument("--out", default="runs/slice_bias_replicas.md")
    args = ap.parse_args()
    if args.jobs < 1 or args.samples < 2:
        raise StudyError(f"--jobs {args.jobs}, --samples {args.samples}: at least one job and two samples")

    # The tree is shared with work in progress on the sizes, so the decks, templates and sizes
    # are read from HEAD as one set and the report names that commit.
    provenance = reports.commit(ROOT, WATCHED)
    commit = git("rev-parse", "HEAD")
    tree = WORK / "tree"
    if WORK.exists():
        shutil.rmtree(WORK)
    for path in [BENCH, BANKS_FROM, SIZES, *(f"templates/{cell}.spice" for cell in CELLS)]:
        (tree / path).parent.mkdir(parents=True, exist_ok=True)
        (tree / path).write_text(git("show", f"{commit}:{path}", strip=False))
    text = (tree / BENCH).read_text()
    forms = {"mult": text, "bank": bank_form(text, bank_cells((tree / BANKS_FROM).read_text())),
             "single": single_form(text)}
    nets = netlists.write_parametric(tree, CELLS, WORK / "netlists")
    defaults = bench.bench_params(text)
    for cell in CELLS:
        defaults.update(bench.sizes(tree, cell))
    for form, deck in forms.items():
        (WORK / form).mkdir(parents=True)
        (WORK / form / "step_timing.sp").write_text(deck)

    # levels without mismatch, one worker a form
    found = ngspice.first_failure([partial(nominal, form, deck, nets, defaults) for form, deck in forms.items()],
                                  min(args.jobs, len(forms)))
    levels = dict(zip(forms, found))

    # samples, one form after the other
    results, cpu = {}, {}
    for form, deck in forms.items():
        start = reports.children_cpu()
        results[form] = run_samples(form, deck, nets, defaults, args.samples, args.jobs)
        cpu[form] = reports.children_cpu() - start

    lines, stands_in = report(args, provenance, git("rev-parse", "--short", commit), levels, results, cpu)
    reports.write(ROOT / args.out, lines)
    return 0 if stands_in else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, ngspice.WorkerError, netlists.NetlistError, sim.SimError, OSError, RuntimeError) as e:
        print(f"slice_bias_replicas: {e}", file=sys.stderr)
        sys.exit(2)
