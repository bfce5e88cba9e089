"""A sizing candidate through signoff on its own layout, beside the committed sizes: each in a
scratch copy of the project, drc, lvs, pex and the cell's rows at every corner and sample."""
from __future__ import annotations

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(HERE / "src"))

from sizer import aggregate, bench, optimise, passes, reports, samples, sim, spec as specfile  # noqa: E402

CELL = "sa_ci_cell"
DECKS = ("ci_steps", "ci_sigma")
CHECKS = ("drc", "lvs", "pex")
GUARD_S = 4 * 3600


def proposal(path: Path) -> tuple[dict[str, float], dict[str, float], str]:
    """Cell sizes, deck values and a line of provenance from a `sizer size` proposal."""
    data = tomllib.loads(Path(path).read_text())
    for key in (CELL, "bench", "run"):
        if key not in data:
            raise SystemExit(f"{path}: no [{key}] table")
    run = data["run"]
    where = f"study {run.get('study')}, trial {run.get('trial')}, sized on {run.get('extraction')}"
    return dict(data[CELL]), dict(data["bench"]), where


def describe(source: str) -> str:
    if source == "committed":
        return "the committed sizes and decks"
    return f"{source} ({proposal(Path(source))[2]})"


def prepare(label: str, source: str, folder: Path) -> tuple[Path, str]:
    tree = passes.scratch_tree(HERE, folder / "tree")
    if source == "committed":
        return tree, describe(source)
    sizes, deck_values, where = proposal(Path(source))
    passes.set_sizes(tree / "sizing" / "column_adc.sizes.toml", CELL, sizes)
    replicas = {replica: sizes[size] for replica, size in bench.REPLICAS.items()}
    for name in DECKS:
        passes.set_deck_params(tree / "benches" / f"{name}.sp", {**deck_values, **replicas})
    return tree, f"{source} ({where})"


def signoff(tree: Path, log: Path) -> dict:
    for command, what in ((["make", "netlists", "layout", f"PY={sys.executable}"], "layout"),
                          (["signoff", "run", "signoff/column_adc.toml", "--only", ",".join((*CHECKS, "spec"))],
                           "signoff")):
        try:
            passes.tool(command, tree, log, f"{what} in {tree}", GUARD_S)
        except passes.PassError as e:
            raise SystemExit(str(e)) from e
    return json.loads((tree / "build" / "signoff" / "column_adc" / "report.json").read_text())


def check_states(report: dict) -> dict[str, str]:
    out = {}
    for name in CHECKS:
        items = [i for i in report["checks"].get(name, {}).get("items", []) if i.get("name") == CELL]
        if len(items) != 1:
            raise SystemExit(f"report.json: {len(items)} items of {CELL} in {name}")
        out[name] = items[0]["status"]
    return out


def cell_rows(spec) -> list:
    """The cell's project rows and the optimiser's budget row of its VDDA current."""
    return [*(r for r in spec.rows if r.cell == CELL), optimise.budget_row(spec, CELL)]


def row_results(spec, tree: Path) -> dict[str, aggregate.Worst]:
    """Worst case of every row of the cell, from signoff's run logs."""
    run = tree / "build" / "signoff" / "column_adc" / "spec"
    out = {}
    for row in cell_rows(spec):
        try:
            out[row.name] = _row(spec, row, run)
        except sim.SimError as e:
            # a void run (a step that CLK_CI cut fails its measure) fails the row
            print(f"{row.name}: {e}", flush=True)
            out[row.name] = aggregate.Worst(row.name, "max", -math.inf, False, row.stretch)
    return out


def _row(spec, row, run: Path) -> aggregate.Worst:
    """Worst case of one row over its corners, or its statistic over the samples."""
    name = row.figure.split(".", 1)[1]
    folder = run / row.bench
    corners = [c.name for c in spec.corners_of(row)]
    if row.samples is None:
        figures = {}
        for c in corners:
            log = folder / c / "run.log"
            if not log.is_file():
                raise SystemExit(f"no run log {log}: the run of {row.bench} at {c} is missing or void")
            figures[c] = sim.parse_figures(log.read_text(), [name])[name]
        return aggregate.worst(row, figures, corners)
    else:
        values = {}
        for c in corners:
            logs = samples.sample_logs(folder, c)
            if len(logs) != row.samples:
                raise SystemExit(f"{folder}: {len(logs)} samples at {c}, the row takes {row.samples}")
            values[c] = samples.statistic(row.statistic, samples.per_sample(logs, name))
        return aggregate.worst(row, values, corners)


def _shown(w: aggregate.Worst) -> str:
    if w.value is None:
        return "void run"
    return f"{w.value:.4g} ({w.corner}), {w.margin:+.3f}"


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--candidate", action="append", required=True, metavar="LABEL=PROPOSAL",
                    help="a sizes proposal of `sizer size`, or LABEL=committed; the first is the reference")
    ap.add_argument("--out", required=True)
    ap.add_argument("--logs-only", action="store_true",
                    help="read the rows again from the scratch trees that an earlier run left, without running signoff")
    args = ap.parse_args()
    spec = specfile.load(HERE / "spec" / "column_adc.toml")
    binding = {r.name for r in cell_rows(spec) if not r.stretch}

    results = {}
    for item in args.candidate:
        label, _, source = item.partition("=")
        if not label or not source:
            raise SystemExit(f"--candidate {item}: LABEL=PROPOSAL")
        folder = HERE / "build" / "candidate" / label
        if args.logs_only:
            tree, where = folder / "tree", describe(source)
            report_path = tree / "build" / "signoff" / "column_adc" / "report.json"
            if not report_path.is_file():
                raise SystemExit(f"--logs-only: no {report_path}; run without it first")
            report = json.loads(report_path.read_text())
        else:
            tree, where = prepare(label, source, folder)
            log = folder / "signoff.log"
            log.write_text("")
            report = signoff(tree, log)
        rows = row_results(spec, tree)
        least = min((w for n, w in rows.items() if n in binding), key=lambda w: w.margin)
        results[label] = (where, check_states(report), rows, least, report["figures"].get(f"{CELL}.area_um2"))
        print(f"{label}: least margin {least.margin:+.3f} ({least.name} at {least.corner})", flush=True)

    labels = list(results)
    L = ["# Sizing candidates through signoff: generated by scripts/candidate_signoff.py; do not edit.", "",
         f"{reports.commit(HERE, (*reports.WATCHED, 'src', 'scripts'))}. Command: `python3 scripts/candidate_signoff.py "
         + " ".join(f"--candidate {c}" for c in args.candidate) + f" --out {args.out}`.", ""]
    for label in labels:
        L.append(f"- {label}: {results[label][0]}")
    L += ["", "Each was laid out in a scratch copy of the project (build/candidate/LABEL/tree) with its sizes in "
          "the sizes file and its bench values and replica sizes in both cell decks, then `make netlists layout` "
          "and `signoff run signoff/column_adc.toml --only drc,lvs,pex,spec` ran there"
          + (" (in an earlier run of this script; this one read its trees again)" if args.logs_only else "")
          + ". The rows below are recomputed from signoff's run logs with the sizer's aggregation; margins are "
          "normalised as the optimiser takes them. ci_cell_current is the optimiser's budget row, "
          "read from the ia_ua of signoff's ci_steps runs.", "",
          "| check | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    for name in CHECKS:
        L.append(f"| {name} | " + " | ".join(results[n][1][name] for n in labels) + " |")
    L.append("| area (um2) | " + " | ".join(f"{results[n][4]:.2f}" if results[n][4] else "-" for n in labels) + " |")
    L += ["", "| row | limit | " + " | ".join(f"{n}: worst (corner), margin" for n in labels) + " |",
          "|---|---|" + "---|" * len(labels)]
    for row in cell_rows(spec):
        limit = " ".join(f"{k} {v:g}" for k, v in (("min", row.min), ("max", row.max)) if v is not None)
        limit += f" {row.unit or ''}" + (" (stretch)" if row.stretch else "")
        cells = [_shown(results[n][2][row.name]) for n in labels]
        L.append(f"| {row.name} | {limit} | " + " | ".join(cells) + " |")
    L += ["", "| candidate | every binding row met | least margin (row, corner) |", "|---|---|---|"]
    for n in labels:
        rows, least = results[n][2], results[n][3]
        met = all(w.met for name, w in rows.items() if name in binding) and all(
            s == "pass" for s in results[n][1].values())
        L.append(f"| {n} | {'yes' if met else 'no'} | {least.margin:+.3f} ({least.name}, {least.corner}) |")
    reports.write(Path(args.out), L)
    return 0


if __name__ == "__main__":
    sys.exit(main())
