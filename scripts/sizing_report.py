"""Report of a sizing study: its trials and CPU time, then its best candidate against the
committed sizes, both run again at every corner and over the Monte Carlo sets."""
from __future__ import annotations

import argparse
import math
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(HERE / "src"))

from sizer import bench, netlists, optimise, reports, samples, spec as specfile  # noqa: E402

SHOWN = ["spread_lsb", "below_ref_mv", "step_ns", "ia_ua", "step_mv"]


def _value(v: float) -> str:
    return f"{v:.4g}"


def trial_table(plan, trials) -> list[str]:
    lines = ["| trial | from | state | corners | samples | least margin (row, corner) | note |",
             "|---|---|---|---|---|---|---|"]
    for t in trials:
        a = t.user_attrs
        rows = a.get("rows", {})
        binding = {r.name for r in plan.binding}
        judged = [(m, name, c) for name, (_, c, m) in rows.items() if name in binding]
        least = min(judged) if judged else None
        text = f"{least[0]:+.3f} ({least[1]}, {least[2]})" if least else ""
        note = a.get("reason", "") if a.get("state") != optimise.ACCEPTED else ""
        lines.append(f"| {t.number} | {a.get('source', 'tpe')} | {a.get('state', t.state.name.lower())} | "
                     f"{a.get('corners_done', '')} | {a.get('samples_done', '')} | {text} | {note} |")
    return lines


def corner_lines(verdicts: dict[str, optimise.Verdict], corners: list[str]) -> list[str]:
    names = list(verdicts)
    head = "| corner | " + " | ".join(f"{f} ({n})" for f in SHOWN[:-1] for n in names) + " |"
    lines = [head, "|---" * (1 + len(names) * (len(SHOWN) - 1)) + "|"]
    for c in corners:
        cells = []
        for f in SHOWN[:-1]:
            for n in names:
                got = verdicts[n].figures.get(("ci_steps", c), {}).get(f)
                cells.append(_value(max(got)) if got else "not run")
        lines.append(f"| {c} | " + " | ".join(cells) + " |")
    return lines


def sample_lines(plan, verdicts: dict[str, optimise.Verdict]) -> list[str]:
    lines = ["| row | corner | candidate | samples | mean | sigma | statistic |", "|---|---|---|---|---|---|---|"]
    for row in plan.rows:
        if row.samples is None:
            continue
        name = row.figure.split(".", 1)[1]
        for c in plan.corners[row.name]:
            for n, v in verdicts.items():
                drawn = v.samples.get((row.bench, c), {})
                if len(drawn) < 2:
                    lines.append(f"| {row.name} | {c} | {n} | {len(drawn)} | not run | | |")
                    continue
                values = [drawn[k][name][0] for k in sorted(drawn)]
                s = samples.summary(values)
                judged = " to ".join(f"{x:.4g}" for x in samples.statistic(row.statistic, values))
                lines.append(f"| {row.name} | {c} | {n} | {s.count} | {s.mean:.4f} | {s.sigma:.4f} | "
                             f"{row.statistic} {judged} |")
    return lines


def row_lines(plan, verdicts: dict[str, optimise.Verdict]) -> list[str]:
    names = list(verdicts)
    lines = ["| row | limit | " + " | ".join(f"{n}: worst (corner), margin" for n in names) + " |",
             "|---|---|" + "---|" * len(names)]
    for row in plan.rows:
        limit = " ".join(f"{k} {v:g}" for k, v in (("min", row.min), ("max", row.max)) if v is not None)
        limit += " (stretch)" if row.stretch else ""
        cells = []
        for n in names:
            w = verdicts[n].worst.get(row.name)
            cells.append(f"{w.value:.4g} ({w.corner}), {w.margin:+.3f}" if w else f"not run ({verdicts[n].state})")
        lines.append(f"| {row.name} | {limit} {row.unit or ''} | " + " | ".join(cells) + " |")
    return lines


# The first recorded run (runs/sizing-2026-12-22.md): candidates and full candidates per CPU-hour
FIRST_RUN = (4.6, 2.5)


def run_line(trials, runs) -> tuple[list[str], dict]:
    cpu = sum(r["cpu_s"] for r in runs)
    wall = sum(r["wall_s"] for r in runs)
    states = {}
    for t in trials:
        state = t.user_attrs.get("state", t.state.name.lower())
        states[state] = states.get(state, 0) + 1
    full = sum(1 for t in trials if t.user_attrs.get("samples_done", 0) > 0)
    cells = [str(len(trials)), ", ".join(f"{n} {s}" for s, n in sorted(states.items())), str(full),
             str(sum(r["polished"] for r in runs)), f"{cpu / 60:.1f} min", f"{wall / 60:.1f} min",
             f"{len(trials) / (cpu / 3600):.1f}", f"{full / (cpu / 3600):.1f}"]
    return cells, {"cpu": cpu, "wall": wall, "trials": len(trials), "full": full}


def passes_report(args) -> int:
    """Report of `sizer size --passes`: each pass, and the last best on the annotation it was sized
    on and on its own extraction."""
    import optuna
    import tomllib

    from sizer import annotate, layout

    spec = specfile.load(HERE / "spec" / "column_adc.toml")
    storage = args.storage or f"sqlite:///{HERE / 'build' / 'optuna' / args.study}.db"
    proposal = tomllib.loads((HERE / "build" / "sizing" / f"{args.study}.sizes.toml").read_text())
    passes = proposal["passes"]
    numbers = sorted(int(k[4:]) for k in passes if k.startswith("pass"))
    decks = {b: bench.bench_params((HERE / "benches" / f"{b}.sp").read_text()) for b in spec.benches}
    committed = netlists.read_sizes(HERE / "sizing" / "column_adc.sizes.toml")["sa_ci_cell"]
    plan = optimise.make_plan(spec, "sa_ci_cell", committed, decks)
    shown = storage.replace(f"sqlite:///{HERE}/", "sqlite:///")

    commit = reports.commit(HERE, (*reports.WATCHED, "src", "scripts"))
    L = [f"# Layout-aware sizing run of sa_ci_cell: study {args.study}", "",
         f"Generated by `python3 scripts/sizing_report.py --passes --study {args.study} --out {args.out}` at "
         f"{commit[0].lower()}{commit[1:]}, from the studies in {shown} and "
         f"build/sizing/{args.study}.sizes.toml.", "",
         (f"The run: `sizer size --passes {passes['count']} --trials {passes['trials']} --polish {passes['polish']}"
          + (f" --least-passes {passes['least']}" if passes.get("least", 1) != 1 else "")
          + (f" --around {passes['around']}" if passes.get("around") else "")
          + (f" --only {passes['only']}" if passes.get("only") else "") + "`, "
          if "count" in passes else "The run (its command line was not recorded in the proposal): ")
         + f"{len(numbers)} pass{'' if len(numbers) == 1 else 'es'} made. "
         + f"{passes['stopped'][0].upper()}{passes['stopped'][1:]}.", "",
         "## Passes", "",
         "| pass | sized on | trials | by state | full candidates | polish points | CPU | wall | candidates per CPU-hour "
         "| full candidates per CPU-hour |", "|---|---|---|---|---|---|---|---|---|---|"]
    totals = {"cpu": 0.0, "trials": 0, "full": 0, "wall": 0.0}
    tables = []
    for k in numbers:
        info = passes[f"pass{k}"]
        study = optuna.load_study(study_name=info["study"], storage=storage)
        trials = study.get_trials(deepcopy=False)
        runs = [v for key, v in sorted(study.user_attrs.items()) if key.startswith("run_")]
        cells, sums = run_line(trials, runs)
        for key in totals:
            totals[key] += sums[key]
        L.append(f"| {k} | {info['sized_on']} | " + " | ".join(cells) + " |")
        tables += ["", f"### Pass {k} (study {info['study']})", "", *trial_table(plan, trials)]
    L += ["", f"In all: {totals['trials']} candidates, {totals['full']} of them over every corner and sample, in "
          f"{totals['cpu'] / 60:.1f} CPU-minutes ({totals['wall'] / 60:.1f} minutes of wall time): "
          f"{totals['trials'] / (totals['cpu'] / 3600):.1f} candidates and "
          f"{totals['full'] / (totals['cpu'] / 3600):.1f} full candidates per CPU-hour, against "
          f"{FIRST_RUN[0]} and {FIRST_RUN[1]} in the first run (runs/sizing-2026-12-22.md), which ran ci_sigma "
          "with its banks and both decks at 0.1 ns on the bare schematic.", "",
          "CPU counts the sizer and its ngspice children as `sizer size` recorded it in each pass's study; it "
          "includes the pass's layout, extraction and check runs.", "",
          "## The annotation between passes", "",
          "Each pass's best, run at tt_27C_1v80 and ss_85C_1v62 on the annotation that it was sized on and on "
          "the one from its own layout. The passes stop when the step moves less than 1 % and the longest "
          "charge less than 0.5 ns.", "",
          "| pass | best trial | extraction of its layout | step at tt (mV), sized on -> own | longest charge at "
          "ss_85C_1v62 (ns), sized on -> own |", "|---|---|---|---|---|"]
    for k in numbers:
        info = passes[f"pass{k}"]
        (s0, s1), (c0, c1) = info["step_mv"], info["charge_ns"]
        L.append(f"| {k} | {info['best_trial']} | {info['extracted']} | {s0:.3f} -> {s1:.3f} ({abs(s1 - s0) / s0:.2%}) "
                 f"| {c0:.2f} -> {c1:.2f} ({abs(c1 - c0):.2f}) |")

    # the last best again, with every figure, on both annotations
    last = numbers[-1]
    sized_on = HERE / "build" / "signoff" / "column_adc" / "netlists" / "sa_ci_cell.spice" if last == 1 else \
        HERE / "build" / "passes" / args.study / f"pass{last - 1}" / "layout" / "sa_ci_cell.extracted.spice"
    own = HERE / "build" / "passes" / args.study / f"pass{last}" / "layout" / "sa_ci_cell.extracted.spice"
    for path, name in ((sized_on, passes[f"pass{last}"]["sized_on"]), (own, passes[f"pass{last}"]["extracted"])):
        if annotate.read(path, "sa_ci_cell").name != name:
            raise SystemExit(f"{path} is no longer the extraction {name}")
    # a run with --only leaves the other variables at their committed values
    sized = {**proposal["sa_ci_cell"], **proposal["bench"]}
    candidate = {v.name: sized.get(v.name, plan.start[v.name]) for v in plan.variables}

    def width(sizes):
        return layout.width_estimate({**committed, **sizes})

    verdicts = {}
    for label, path in (("sized on", sized_on), ("own layout", own)):
        workers = optimise.Workers(spec, plan, HERE / "build" / "runs" / f"report_{args.study}_{label.replace(' ', '_')}",
                                   args.jobs or None, extraction=path, frozen=optimise.FROZEN,
                                   max_step=optimise.MAX_STEP)
        try:
            verdicts[label] = optimise.judge(plan, workers, candidate, [], None, width)
        finally:
            workers.close()
    L += ["", f"## Best candidate: pass {last}, trial {proposal['run']['trial']}", "",
          "Run again here with the optimiser's decks (frozen banks, 0.5 ns), on the schematic annotated from the "
          f"extraction that the pass was sized on ({passes[f'pass{last}']['sized_on']}) and from the candidate's "
          f"own layout ({passes[f'pass{last}']['extracted']}). The schematic annotated from a layout's own "
          "extraction gives that extracted netlist's figures (tests/test_annotate.py); its Monte Carlo draws "
          "differ, because the extracted netlist lists its devices in another order.", "",
          "| variable | committed | best |", "|---|---|---|",
          *[f"| {v.name} | {plan.start[v.name]:.4g} | {candidate[v.name]:.4g} |" for v in plan.variables], "",
          f"Estimated layout width: committed {width({}):.2f} um, best "
          f"{width({k: candidate[k] for k in candidate if k in committed}):.2f} um.", "",
          *[f"On the {label} annotation the candidate was {v.state}" + (f": {v.reason}." if v.reason else ".")
            for label, v in verdicts.items()], "",
          *row_lines(plan, verdicts), "",
          "Per corner (the worst value over the steps where a figure is printed once a step):", "",
          *corner_lines(verdicts, [c for _, c in plan.corner_jobs()]), "",
          *sample_lines(plan, verdicts), "", "## Trials", *tables, ""]
    reports.write(Path(args.out), L)
    return 0


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--study", default="sa_ci_cell")
    ap.add_argument("--cell", default="sa_ci_cell")
    ap.add_argument("--storage", default="")
    ap.add_argument("--jobs", type=int, default=0)
    ap.add_argument("--passes", action="store_true", help="a run of `sizer size --passes`")
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    if args.passes:
        return passes_report(args)

    import optuna

    spec = specfile.load(HERE / "spec" / "column_adc.toml")
    storage = args.storage or f"sqlite:///{HERE / 'build' / 'optuna' / args.study}.db"
    study = optuna.load_study(study_name=args.study, storage=storage)
    decks = {b: bench.bench_params((HERE / "benches" / f"{b}.sp").read_text()) for b in spec.benches}
    committed = netlists.read_sizes(HERE / "sizing" / "column_adc.sizes.toml")[args.cell]
    plan = optimise.make_plan(spec, args.cell, committed, decks)
    best = optimise.best_trial(study)
    if best is None:
        raise SystemExit(f"study {args.study}: no accepted candidate")

    # the study's own figures
    trials = study.get_trials(deepcopy=False)
    runs = [v for k, v in sorted(study.user_attrs.items()) if k.startswith("run_")]
    cells, _ = run_line(trials, runs)

    # best and committed again, with every figure kept
    from sizer import cli, layout

    def width(sizes):
        return layout.width_estimate({**committed, **sizes})

    if args.cell not in cli.WIDTH_ESTIMATES:
        width = None
    workers = optimise.Workers(spec, plan, HERE / "build" / "runs" / f"report_{args.study}", args.jobs or None)
    try:
        candidate = plan.snap({v.name: best.params[v.name] for v in plan.variables})
        verdicts = {"committed": optimise.judge(plan, workers, dict(plan.start), [], None, width),
                    f"trial {best.number}": optimise.judge(plan, workers, candidate, [], None, width)}
    finally:
        workers.close()
    again = verdicts[f"trial {best.number}"]
    stored = best.user_attrs["rows"]
    differ = [name for name, (value, _, _) in stored.items()
              if not math.isclose(again.worst[name].value, value, rel_tol=1e-9)]

    # the report names the study's database from the project root, not by this machine's path
    shown = storage.replace(f"sqlite:///{HERE}/", "sqlite:///")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=HERE, capture_output=True,
                            text=True).stdout.strip()
    cell_option = f" --cell {args.cell}" if args.cell != "sa_ci_cell" else ""
    L = [f"# Sizing run of {args.cell}: study {args.study}", "",
         f"Generated by `python3 scripts/sizing_report.py --study {args.study}{cell_option} --out {args.out}` at commit "
         f"{commit}, from the study in {shown}.", "",
         "## The run", "",
         "| trials | by state | full candidates (all corners and samples) | polish points | CPU | wall | "
         "candidates per CPU-hour | full candidates per CPU-hour |",
         "|---|---|---|---|---|---|---|---|",
         "| " + " | ".join(cells) + " |", "",
         "CPU counts the sizer and its ngspice children, as each `sizer size` process recorded it in the study "
         f"({len(runs)} process runs, {', '.join(str(r['jobs']) + ' jobs' for r in runs)}; commits at their "
         f"start: {', '.join(r.get('commit', 'not recorded') for r in runs)}).", "",
         *trial_table(plan, trials), "",
         "## Best candidate against the committed sizes", "",
         f"Both were run again here on the schematic (parametric netlists), at every corner and over both "
         f"Monte Carlo sets. The rerun of trial {best.number} "
         + ("gave the figures that the study holds for it, to 1e-9." if not differ else
            f"differs from the study's figures in {', '.join(differ)}."), "",
         "| variable | committed | best |", "|---|---|---|",
         *[f"| {v.name} | {plan.start[v.name]:.4g} | {candidate[v.name]:.4g} |" for v in plan.variables], "",
         *([f"Estimated layout width: committed {width({}):.2f} um, best "
            f"{width({k: candidate[k] for k in candidate if k in committed}):.2f} um.", ""] if width else []),
         *row_lines(plan, verdicts), "",
         *(["Per corner (the worst value over the steps where a figure is printed once a step):", "",
            *corner_lines(verdicts, [c for _, c in plan.corner_jobs()]), ""] if args.cell == "sa_ci_cell" else []),
         *sample_lines(plan, verdicts), ""]
    Path(args.out).write_text("\n".join(L))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
