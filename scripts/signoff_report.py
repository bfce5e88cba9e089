"""Short report of one signoff run: checks, ci_steps per corner, and ci_sigma's mismatch samples."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(HERE / "src"))

from sizer import netlists, reports, samples, sim  # noqa: E402
from sizer.equations import nfet_vth_sigma  # noqa: E402

NAMES = ["each_step_mv", "step_mv", "spread_lsb", "steps_in_span", "below_ref_mv", "step_ns", "treset_ns",
         "tcharge_ns", "tci_off_mv", "ia_ua", "id_ua"]
STEPS = 34
SIGMA_STEPS = 4
MC_ROWS = {"tt_27C_1v80": "ci_step_sigma", "ss_85C_1v62": "ci_step_sigma_slow"}
REPLICAS = 100
CI_PHASE_NS = 35.0


def mean(values: list[float]) -> float:
    return sum(values) / len(values)


def corner_logs(bench: Path) -> list[tuple[str, Path]]:
    """(corner, run.log) of every nominal run of a bench in a signoff run."""
    logs = [(c.name, c / "run.log") for c in sorted(bench.iterdir())
            if "_sample_" not in c.name and (c / "run.log").is_file()]
    if not logs:
        raise SystemExit(f"{bench}: no run logs")
    return logs


def corner_table(logs: list[tuple[str, Path]]) -> list[str]:
    L = [f"The deck runs {STEPS} steps from V_ref + 0.8 V. Step and spread count the steps that start above "
         "V_ref; the worst step time and the means of V_ci and the currents take every step. Step time = V_ci "
         "reset time + CLK_CI rise to TCI fall.", "",
         "| corner | steps above V_ref | step (mV) | spread (LSB) | end below V_ref (mV) | worst step time (ns) "
         "| reset (ns) | V_ci at TCI fall (mV) | VDDA (uA) | VDDD (uA) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, log in logs:
        f = sim.parse_figures(log.read_text(), NAMES)
        if len(f["each_step_mv"]) != STEPS:
            raise SystemExit(f"{log}: {len(f['each_step_mv'])} steps, not {STEPS}")
        L.append(f"| {corner} | {f['steps_in_span'][0]:.0f} | {f['step_mv'][0]:.3f} | {f['spread_lsb'][0]:.4f} | "
                 f"{f['below_ref_mv'][0]:.1f} | {max(f['step_ns']):.2f} | {max(f['treset_ns']):.2f} | "
                 f"{mean(f['tci_off_mv']):.1f} | {f['ia_ua'][0]:.2f} | {f['id_ua'][0]:.2f} |")
    return L


def mismatch_table(bench: Path, corner: str, signoff_figure: float, sizes: dict[str, float]) -> list[str]:
    logs = samples.sample_logs(bench, corner)
    step = samples.summary(samples.per_sample(logs, "step_mv"))
    vbias = samples.summary(samples.per_sample(logs, "vbias_mv"))
    vbn = samples.summary(samples.per_sample(logs, "vbn_mv"))
    vcas = samples.summary(samples.per_sample(logs, "vcas_mv"))
    voff = samples.summary(samples.per_sample(logs, "tci_off_mv", mean))
    charge = samples.summary(samples.per_sample(logs, "tcharge_ns", max))
    hand = {line: nfet_vth_sigma(sizes[f"{dev}_w"], sizes[f"{dev}_l"], REPLICAS) * 1000
            for line, dev in (("VBIAS", "mci"), ("VBN", "n1"), ("VCAS", "mcas"))}
    tail = charge.mean + 4.5 * charge.sigma
    return ["", f"## ci_sigma under mismatch, {step.count} samples at {corner}", "",
            "Sigma is the sample standard deviation (n - 1), as signoff takes it. V_ci at SW1-off and the "
            f"step are means over the {SIGMA_STEPS} steps of a sample; the charge time is the longest of them. "
            f"Each bias line comes from a bank of {REPLICAS} replicas of its cell device; the hand sigma of a "
            f"bank is the kit's threshold sigma of one such device over sqrt({REPLICAS}).", "",
            "| figure | mean | sigma | sigma / mean | min | max | hand sigma |", "|---|---|---|---|---|---|---|",
            f"| step (mV) | {step.mean:.3f} | {step.sigma:.3f} | {step.relative:.2%} | {step.low:.3f} | {step.high:.3f} | - |",
            f"| V_ci at SW1-off (mV) | {voff.mean:.2f} | {voff.sigma:.2f} | - | {voff.low:.2f} | {voff.high:.2f} | - |",
            f"| VBIAS (mV) | {vbias.mean:.2f} | {vbias.sigma:.3f} | - | {vbias.low:.2f} | {vbias.high:.2f} | {hand['VBIAS']:.3f} |",
            f"| VBN (mV) | {vbn.mean:.2f} | {vbn.sigma:.3f} | - | {vbn.low:.2f} | {vbn.high:.2f} | {hand['VBN']:.3f} |",
            f"| VCAS (mV) | {vcas.mean:.2f} | {vcas.sigma:.3f} | - | {vcas.low:.2f} | {vcas.high:.2f} | {hand['VCAS']:.3f} |",
            f"| longest charge time (ns) | {charge.mean:.2f} | {charge.sigma:.2f} | - | {charge.low:.2f} | {charge.high:.2f} | - |",
            "", f"signoff's figure for {MC_ROWS[corner]}: {signoff_figure:.4%}; from the sample logs: "
            f"{step.relative:.4%}. Charge time, mean + 4.5 sigma: {tail:.2f} ns against the {CI_PHASE_NS:g} ns "
            "CI phase."]


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("output")
    ap.add_argument("--root", default=".")
    ap.add_argument("--command", default="bash .ci/run (signoff run signoff/column_adc.toml)")
    args = ap.parse_args()
    root = Path(args.root).resolve()
    run = root / "build" / "signoff" / "column_adc"
    report = json.loads((run / "report.json").read_text())
    L = ["# signoff run: generated by scripts/signoff_report.py; do not edit.", "",
         f"{reports.commit(root)}; command `{args.command}`.",
         f"Verdict: {report['verdict']}.", "",
         "Figures: " + ", ".join(f"{k} = {v:.5g}" for k, v in sorted(report["figures"].items())), "",
         "## Checks", "", "| check | status | items passed | passed items |", "|---|---|---|---|"]
    for name, check in report["checks"].items():
        items = check.get("items", [])
        passed = [i["name"] for i in items if i.get("status") == "pass"]
        L.append(f"| {name} | {check['status']} | {len(passed)} of {len(items)} | {', '.join(passed) or '-'} |")
    L += ["", "## ci_steps on the extracted sa_ci_cell, per corner", ""]
    L += corner_table(corner_logs(run / "spec" / "ci_steps"))
    sizes = netlists.read_sizes(root / "sizing" / "column_adc.sizes.toml")["sa_ci_cell"]
    for corner, row in MC_ROWS.items():
        figure = f"spec.{row}"
        if figure not in report["figures"]:
            raise SystemExit(f"{run}/report.json: no figure {figure}")
        L += mismatch_table(run / "spec" / "ci_sigma", corner, report["figures"][figure], sizes)
    reports.write(Path(args.output), L)
    return 0


if __name__ == "__main__":
    sys.exit(main())
