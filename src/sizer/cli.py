"""Command line of the sizing tool."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import annotate, bench, budget, netlists, ngspice, passes, sim, spec as specfile

# Cells whose templates exist
BUILT_CELLS = ["sa_ci_cell", "dm_comparator", "sample_hold", "cap_array", "column_adc"]
# Cells whose layout width src/sizer/layout.py estimates
WIDTH_ESTIMATES = ["sa_ci_cell"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="sizer")
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("netlists", help="write netlist/*.spice and layout/params.tcl from the sizes file")
    n.add_argument("--root", default=".", help="project root (default: .)")
    b = sub.add_parser("budget", help="print the first cut and the budget sheet from the spec file")
    b.add_argument("--spec", default="spec/column_adc.toml", help="spec file (default: spec/column_adc.toml)")
    r = sub.add_parser("bench", help="run a bench deck at every corner through the corner workers")
    r.add_argument("name", help="a deck of benches/, without .sp")
    r.add_argument("--corners", default="all", help="comma-separated corner names (default: all 21)")
    r.add_argument("--netlist", choices=["schematic", "annotated", "extracted"], default="schematic",
                   help="annotated: the schematic with the wiring and diffusion of an extraction")
    r.add_argument("--extraction", default="",
                   help="extracted netlist to annotate from (default: signoff's last, under build/signoff/)")
    r.add_argument("--figures", default="", help="comma-separated figures to show besides the rows' own")
    r.add_argument("--jobs", type=int, default=0, help="workers simulating at once (default: nproc)")
    r.add_argument("--samples", type=int, default=0,
                   help="mismatch samples at the first tt corner, for the rows that take a statistic")
    r.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                   help="a size or a .param of the deck for this run (schematic only); repeat it")
    r.add_argument("--spec", default="spec/column_adc.toml")
    z = sub.add_parser("size", help="size a cell with Optuna over every corner and the Monte Carlo set")
    z.add_argument("--trials", type=int, required=True, help="Optuna trials of this process")
    z.add_argument("--cell", default="sa_ci_cell")
    z.add_argument("--study", default="", help="study name (default: the cell's)")
    z.add_argument("--storage", default="", help="Optuna storage URL (default: sqlite:///build/optuna/STUDY.db)")
    z.add_argument("--worker", type=int, default=0,
                   help="index of this process among those sharing the study; its sampler seed is the base plus it")
    z.add_argument("--polish", type=int, default=-1, help="polish candidates (default: the spec file's)")
    z.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: nproc)")
    z.add_argument("--mismatch-workers", type=int, default=0, help="mismatch workers a sampled corner (default: --jobs)")
    z.add_argument("--extraction", default="",
                   help="extracted netlist whose wiring and diffusion annotate the schematic "
                        "(default: signoff's last, under build/signoff/)")
    z.add_argument("--no-annotation", action="store_true", help="size the bare schematic")
    z.add_argument("--passes", type=int, default=0,
                   help="layout-aware passes: size, lay out, extract, annotate again, until the figures "
                        "settle or N passes (default: one sizing, no layout)")
    z.add_argument("--least-passes", type=int, default=1, metavar="N",
                   help="with --passes: the figures may stop the passes only from pass N on (default 1)")
    z.add_argument("--banks", action="store_true",
                   help="run the bias banks of the sampled decks as signoff does, not frozen")
    z.add_argument("--around", type=float, default=0.0,
                   help="search only within this fraction of the committed sizes and levels (for example 0.15)")
    z.add_argument("--only", default="",
                   help="comma-separated variables to size; the others keep their committed values")
    z.add_argument("--deck-step", action="store_true",
                   help="run each deck with its own maximum transient step, not the optimiser's longer one")
    z.add_argument("--spec", default="spec/column_adc.toml")
    args = ap.parse_args(argv)
    if args.cmd == "bench":
        return run_bench_command(args)
    if args.cmd == "size":
        return run_size_command(args)
    if args.cmd == "budget":
        try:
            spec = specfile.load(Path(args.spec))
            print("\n".join(budget.sheet(spec, spec.root)))
        except (specfile.SpecError, budget.BudgetError, netlists.NetlistError, ValueError) as e:
            print(f"sizer budget: {e}", file=sys.stderr)
            return 1
    if args.cmd == "netlists":
        try:
            for path in netlists.build(Path(args.root), BUILT_CELLS):
                print(f"wrote {path}")
        except netlists.NetlistError as e:
            print(f"sizer netlists: {e}", file=sys.stderr)
            return 1
    return 0


def run_bench_command(args) -> int:
    try:
        spec = specfile.load(Path(args.spec))
        if args.corners == "all":
            chosen = list(spec.corners)
        else:
            chosen = [spec.corner(name.strip()) for name in args.corners.split(",") if name.strip()]
        points = [ngspice.Point(c.name, c.process, c.temp, c.vdd) for c in chosen]
        rows = [row for row in spec.rows if row.bench == args.name]
        shown = list(dict.fromkeys(row.figure.split(".", 1)[1] for row in rows))
        shown += [f for f in args.figures.split(",") if f and f not in shown]
        if not shown:
            raise sim.SimError(f"no row judges bench {args.name}: name figures with --figures")
        candidate = {}
        for item in args.set:
            key, _, value = item.partition("=")
            try:
                candidate[key.strip()] = float(value)
            except ValueError:
                raise sim.SimError(f"--set {item}: not NAME=NUMBER") from None
        if candidate and args.netlist == "extracted":
            raise sim.SimError("--set needs the schematic or the annotated schematic: extracted netlists have fixed sizes")
        if args.extraction and args.netlist != "annotated":
            raise sim.SimError("--extraction goes with --netlist annotated")
        typical = next(c for c in spec.corners if c.process == "tt")
        deck_path = spec.root / "benches" / f"{args.name}.sp"
        cells = bench.needed(spec.root, deck_path.read_text(), BUILT_CELLS) if deck_path.is_file() else BUILT_CELLS
        figures, drawn, loads = bench.run_corners(
            spec.root, args.name, points, cells, args.netlist, args.jobs or None, samples=args.samples,
            mismatch_point=ngspice.Point(typical.name, typical.process, typical.temp, typical.vdd),
            candidate=candidate, extraction=Path(args.extraction) if args.extraction else None)
        print(f"bench {args.name}, {args.netlist} netlists, {len(points)} corners, {loads} model loads")
        print("\n".join(bench.corner_table(args.name, figures, shown, rows)))
        if drawn:
            print(f"\n{len(drawn)} mismatch samples at {typical.name}")
            print("\n".join(bench.mismatch_table(args.name, drawn, rows)))
    except (specfile.SpecError, sim.SimError, ngspice.WorkerError, netlists.NetlistError) as e:
        print(f"sizer bench: {e}", file=sys.stderr)
        return 1
    return 0


def run_size_command(args) -> int:
    from . import optimise

    workers = None
    try:
        spec = specfile.load(Path(args.spec))
        root = spec.root
        study = args.study or args.cell
        storage = args.storage
        if not storage:
            (root / "build" / "optuna").mkdir(parents=True, exist_ok=True)
            storage = f"sqlite:///{root / 'build' / 'optuna' / study}.db"
        decks = {b: bench.bench_params((root / "benches" / f"{b}.sp").read_text())
                 for b in spec.benches if (root / "benches" / f"{b}.sp").is_file()}
        sized = netlists.read_sizes(root / "sizing" / "column_adc.sizes.toml")
        if args.cell not in sized:
            raise optimise.OptimiseError(f"cell {args.cell}: sizing/column_adc.sizes.toml has no [{args.cell}]")
        committed = sized[args.cell]
        plan = optimise.make_plan(spec, args.cell, committed, decks)
        if args.only:
            plan = optimise.only(plan, [n.strip() for n in args.only.split(",") if n.strip()])
        if args.around:
            plan = optimise.narrowed(plan, args.around)
        width = None
        if args.cell in WIDTH_ESTIMATES:
            from . import layout

            def width(sizes):
                return layout.width_estimate({**committed, **sizes})
        polish = spec.optimise["polish_evaluations"] if args.polish < 0 else args.polish
        seed = spec.optimise["seed"]
        started, cpu = time.monotonic(), optimise.cpu_seconds()
        # the commit when the run starts: later commits do not change what it ran
        commit = optimise.commit_of(root)
        extraction = None
        if not args.no_annotation:
            extraction = Path(args.extraction) if args.extraction else annotate.default_extraction(root, args.cell)
        elif args.extraction or args.passes:
            raise optimise.OptimiseError("--no-annotation leaves no extraction for --extraction or --passes")
        if args.least_passes != 1 and not args.passes:
            raise optimise.OptimiseError(f"--least-passes {args.least_passes} without --passes")
        benches = {row.bench for row in plan.rows}
        frozen = () if args.banks else tuple(b for b in optimise.FROZEN if b in benches)
        max_step = {} if args.deck_step else {b: s for b, s in optimise.MAX_STEP.items() if b in benches}
        print(f"sizer size: study {study} in {storage}, cell {args.cell}, {len(plan.variables)} variables, "
              f"{len(plan.rows)} rows, seed {seed} + worker {args.worker}, "
              f"{'bare schematic' if extraction is None else f'annotated from {extraction}'}"
              f"{', banks of ' + ' '.join(frozen) + ' frozen' if frozen else ''}"
              f"{', maximum step ' + ', '.join(f'{s} in {b}' for b, s in max_step.items()) if max_step else ''}")
        if args.passes:
            return run_passes(args, spec, plan, committed, extraction, polish, storage, study, seed, frozen,
                              max_step, width, commit)
        workers = optimise.Workers(spec, plan, root / "build" / "runs" / f"size_{study}_{args.worker}",
                                   args.jobs or None, args.mismatch_workers or None, extraction, frozen, max_step)
        sized_on = workers.extraction.name if workers.extraction else "schematic alone"
        outcome = optimise.optimise(plan, workers, args.trials, storage, study, seed, args.worker, polish, width)
        loads, workers_active = workers.model_loads, workers.active
        workers.close()
        workers = None
        spent = optimise.cpu_seconds() - cpu
        optimise.record_run(storage, study, args.worker, {
            "trials": args.trials, "polished": outcome.polished, "cpu_s": spent, "loads": loads,
            "wall_s": time.monotonic() - started, "jobs": workers_active, "commit": commit,
            "sized_on": sized_on})
        print(f"trials in the study: {outcome.trials} ({', '.join(f'{n} {s}' for s, n in sorted(outcome.states.items()))}); "
              f"polished {outcome.polished}; model loads {loads}; "
              f"CPU {spent / 60:.1f} min, wall {(time.monotonic() - started) / 60:.1f} min")
        if outcome.best is None:
            print("sizer size: no accepted candidate yet", file=sys.stderr)
            return 1
        path = optimise.write_sizes(root / "build" / "sizing" / f"{study}.sizes.toml", root, plan, outcome,
                                    study, storage, seed + args.worker, commit, sized_on)
        print(f"best: trial {outcome.best_trial}; wrote {path}")
    except (specfile.SpecError, sim.SimError, ngspice.WorkerError, netlists.NetlistError,
            optimise.OptimiseError, annotate.AnnotateError, passes.PassError, ValueError) as e:
        print(f"sizer size: {e}", file=sys.stderr)
        return 1
    finally:
        if workers is not None:
            workers.close()
    return 0


def run_passes(args, spec, plan, committed, extraction, polish, storage, study, seed, frozen, max_step, width,
               commit) -> int:
    from . import optimise

    if args.worker:
        raise optimise.OptimiseError("--passes lays out each pass's best, so it runs as worker 0 alone")
    root = spec.root
    results, why = passes.run(spec, plan, committed, extraction, args.passes, args.trials, polish, storage, study,
                              seed, root / "build" / "passes" / study, args.jobs or None,
                              args.mismatch_workers or None, frozen, max_step, width, least=args.least_passes)
    print(why)
    last = results[-1]
    outcome = optimise.Outcome(last.best, last.best_trial, last.rows, last.trials, last.states, 0)
    notes = ["[passes]", f"count = {args.passes}", f"least = {args.least_passes}", f"trials = {args.trials}",
             f"polish = {polish}",
             f"around = {args.around}", f'only = "{args.only}"',
             f'stopped = "{why}"']
    for r in results:
        notes += [f"[passes.pass{r.number}]", f'study = "{r.study}"', f'sized_on = "{r.sized_on}"',
                  f'extracted = "{r.extracted_name}"', f"best_trial = {r.best_trial}",
                  f"step_mv = [{r.before.step_mv!r}, {r.after.step_mv!r}]",
                  f"charge_ns = [{r.before.charge_ns!r}, {r.after.charge_ns!r}]",
                  f"cpu_s = {r.cpu_s!r}", f"wall_s = {r.wall_s!r}"]
    path = optimise.write_sizes(root / "build" / "sizing" / f"{study}.sizes.toml", root, plan, outcome,
                                last.study, storage, seed, commit, last.sized_on, notes)
    print(f"best: pass {last.number}, trial {last.best_trial}; wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
