"""The sampling switch against design review R14: on-resistance over the span and V_top's settling."""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from sizer import netlists, reports, sim  # noqa: E402
from sizer.equations import LSB  # noqa: E402

DECK = ROOT / "studies" / "sample_switch.sp"
NETLIST = ROOT / "netlist" / "sample_hold.spice"
LIMITS = ROOT / "signoff" / "column_adc.limits.toml"
SIZES = ROOT / "sizing" / "column_adc.sizes.toml"
TEMPLATE = ROOT / "templates" / "sample_hold.spice"
FIGURES = ["c_top_ff", "vin_v", "r_ohm", "worst_vin_v", "masked_mv", "unmasked_mv", "idle_mv"]

LIMIT_LSB = 0.05
R14_OHM = 13e3
WIDTH_STEP = 0.42
# Search bounds, counted in width steps above the committed devices.
N_STEPS = 40
P_STEPS = 60


def corners() -> list[tuple[str, str, float, float]]:
    data = tomllib.loads(LIMITS.read_text())
    return [(c["name"], c["process"], float(c["temp"]), float(c["vdd"])) for c in data["corner"]]


def switch_widths(path: Path) -> tuple[float, float]:
    text = path.read_text()
    found = [re.search(rf"^{name}\s.*\sw=([\d.]+)", text, re.M) for name in ("XSN", "XSP")]
    if not all(found):
        raise SystemExit(f"{path}: no XSN or XSP line with a width")
    return float(found[0].group(1)), float(found[1].group(1))


def run_corner(corner, netlist: Path, work: Path) -> dict:
    name, process, temp, vdd = corner
    deck = sim.assemble(DECK.read_text(), [netlist], process, temp, vdd)
    figures = sim.parse_figures(sim.run(deck, work / name, name="sample_switch"), FIGURES)
    if len(figures["r_ohm"]) != 17:
        raise SystemExit(f"{name}: {len(figures['r_ohm'])} resistance points printed, not 17")
    r_max = max(figures["r_ohm"])
    return {"corner": name, "c_ff": figures["c_top_ff"][0], "r_max": r_max,
            "vin": figures["vin_v"][figures["r_ohm"].index(r_max)],
            "masked": figures["masked_mv"][0], "unmasked": figures["unmasked_mv"][0],
            "idle": figures["idle_mv"][0]}


def run_all(points, netlist: Path, work: Path, jobs: int) -> list[dict]:
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda c: run_corner(c, netlist, work), points))


def spoken(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def as_committed(*paths: Path) -> bool:
    diff = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *map(str, paths)], cwd=ROOT)
    return diff.returncode == 0


def lsb(mv: float) -> float:
    return mv / (LSB * 1000)


def corner_table(results: list[dict]) -> list[str]:
    lines = ["| corner | largest R (kOhm) | at VIN (V) | masked error (mV) | masked (LSB) | "
             "unmasked error (mV) | unmasked (LSB) |", "|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['corner']} | {r['r_max'] / 1e3:.2f} | {r['vin']:.2f} | {r['masked']:.3g} | "
                     f"{lsb(r['masked']):.3g} | {r['unmasked']:.3g} | {lsb(r['unmasked']):.3g} |")
    return lines


class Search:
    """Candidate switches on the width grid, each run at the corners in `watched`."""

    def __init__(self, base: tuple[float, float], points, work: Path, jobs: int):
        self.base, self.points, self.work, self.jobs = base, points, work, jobs
        self.sizes = netlists.read_sizes(SIZES)["sample_hold"]
        self.template = TEMPLATE.read_text()
        self.cache: dict[tuple[int, int, str], dict] = {}
        self.runs = 0

    def widths(self, n_step: int, p_step: int) -> tuple[float, float]:
        return (round(self.base[0] + n_step * WIDTH_STEP, 3), round(self.base[1] + p_step * WIDTH_STEP, 3))

    def netlist(self, n_step: int, p_step: int) -> Path:
        n_w, p_w = self.widths(n_step, p_step)
        # the dummies stay half the switch devices, as in the sizes file
        params = dict(self.sizes, sh_n_w=n_w, sh_p_w=p_w, sh_dn_w=n_w / 2, sh_dp_w=p_w / 2)
        text, _ = netlists.render(self.template, params, str(TEMPLATE))
        folder = self.work / f"n{n_step}_p{p_step}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sample_hold.spice").write_text(text)
        return folder / "sample_hold.spice"

    def results(self, n_step: int, p_step: int, points) -> list[dict]:
        todo = [c for c in points if (n_step, p_step, c[0]) not in self.cache]
        if todo:
            path = self.netlist(n_step, p_step)
            for r in run_all(todo, path, path.parent, self.jobs):
                self.cache[(n_step, p_step, r["corner"])] = r
            self.runs += len(todo)
        return [self.cache[(n_step, p_step, c[0])] for c in points]

    def passes(self, n_step: int, p_step: int, points) -> bool:
        return all(lsb(r["masked"]) < LIMIT_LSB for r in self.results(n_step, p_step, points))

    def front(self, points) -> list[tuple[int, int]]:
        """The smallest PMOS step for each NMOS step, walked as a staircase: a wider NMOS never
        needs a wider PMOS, so each row starts from the one before."""
        rows: list[tuple[int, int]] = []
        for n_step in range(N_STEPS + 1):
            if rows:
                p_step = rows[-1][1]
                while p_step > 0 and self.passes(n_step, p_step - 1, points):
                    p_step -= 1
            else:
                p_step = next((p for p in range(P_STEPS + 1) if self.passes(n_step, p, points)), None)
                if p_step is None:
                    continue
            rows.append((n_step, p_step))
            if p_step == 0:
                break
        return rows


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3])
    parser.add_argument("--out", default="runs/sample_switch.md")
    parser.add_argument("--work", default="build/study/sample_switch")
    args = parser.parse_args()
    work = ROOT / args.work
    points = corners()
    if len(points) != 21 or points[0][1] != "tt":
        raise SystemExit(f"{LIMITS}: expected 21 corners with tt first")

    # committed switch
    committed = run_all(points, NETLIST, work / "committed", args.jobs)
    n_w, p_w = switch_widths(NETLIST)
    state = "as committed" if as_committed(NETLIST, TEMPLATE) else "changed from the commit"
    worst_r = max(committed, key=lambda r: r["r_max"])
    worst_masked = max(committed, key=lambda r: r["masked"])
    worst_unmasked = max(committed, key=lambda r: r["unmasked"])
    over_r14 = [r["corner"] for r in committed if r["r_max"] > R14_OHM]
    failing = [c for c, r in zip(points, committed) if lsb(r["masked"]) >= LIMIT_LSB]
    caps = sorted({round(r["c_ff"], 2) for r in committed})
    idle = [r["idle"] for r in committed]

    lines = ["# Sample switch against R14: generated by studies/sample_switch.py; do not edit.", "",
             f"{reports.commit(ROOT)}.",
             f"Command: `{' '.join(['.venv/bin/python', 'studies/sample_switch.py', *sys.argv[1:]])}`.", "",
             "## Setup",
             f"The deck is studies/sample_switch.sp on netlist/sample_hold.spice (switch NMOS {n_w:g} um, "
             f"PMOS {p_w:g} um, L 0.15 um), which was {state} when the study ran. The deck was run once a "
             f"corner at the {len(points)} corners of "
             "signoff/column_adc.limits.toml with the kit's combined library. SAMPLE, VDDA and VDDD are held "
             "at vdd. The on-resistance is 1 mV over the current that flows when V_top is forced 1 mV below "
             "VIN, for VIN from 0.70 V to 1.50 V in 0.05 V steps.",
             "",
             f"For settling, V_top is a 14 x 14 um cap_mim_m3_1, which the deck's AC run puts at "
             f"{', '.join(f'{c:g}' for c in caps)} fF. VIN is held at the corner's worst input from the "
             "resistance sweep with the switch closed throughout, and 10 fC (0.5 uA for 20 ns) is drawn from "
             "V_top. The masked case draws from 125 ns, as in the last real sample-phase cycle, and the "
             "unmasked case from 165 ns, as the masked cycle would have. The error is VIN minus V_top at "
             "199.5 ns, and 1 LSB is 0.78125 mV.", "",
             "## Committed switch", ""]
    lines += corner_table(committed)
    lines += ["",
              f"The largest on-resistance is {worst_r['r_max'] / 1e3:.1f} kOhm at {worst_r['corner']} with VIN at "
              f"{worst_r['vin']:.2f} V"
              + (", in the dead zone between the NMOS and PMOS ranges. " if 0.7 < worst_r["vin"] < 1.5 else ". ")
              + (f"It exceeds R14's 13 kOhm at {len(over_r14)} of {len(points)} corners "
                 f"({spoken(over_r14)}), so the switch relies on the mask. " if over_r14 else
                 "Every corner stays within R14's 13 kOhm. ")
              + f"With the mask, the worst error is {worst_masked['masked']:.3g} mV "
              f"({lsb(worst_masked['masked']):.3g} LSB) at {worst_masked['corner']}, and without it "
              f"{worst_unmasked['unmasked']:.3g} mV ({lsb(worst_unmasked['unmasked']):.3g} LSB) at "
              f"{worst_unmasked['corner']}. "
              f"The same transient with no draw leaves {min(idle):.2g} to {max(idle):.2g} mV, the offset that "
              "leakage on V_top sets across the switch, and the errors near that size are this offset rather "
              "than settling."]

    if failing:
        search = Search((n_w, p_w), points, work / "search", args.jobs)
        watched = list(failing)
        for _ in range(len(points)):
            front = search.front(watched)
            if not front:
                raise SystemExit(f"no switch within {N_STEPS} NMOS and {P_STEPS} PMOS steps passes")
            chosen = min(front, key=lambda s: (sum(search.widths(*s)),
                                               max(r["masked"] for r in search.results(*s, watched))))
            full = search.results(*chosen, points)
            missed = [c for c, r in zip(points, full) if lsb(r["masked"]) >= LIMIT_LSB and c not in watched]
            if not missed:
                break
            watched += missed
        else:
            raise SystemExit("the search did not settle on a set of corners")
        chosen_n, chosen_p = search.widths(*chosen)
        names = spoken([c[0] for c in watched])
        lines += ["", "## Wider switch",
                  f"The masked error exceeds {LIMIT_LSB} LSB at {spoken([c[0] for c in failing])}. "
                  f"Widths were stepped by {WIDTH_STEP} um above the committed devices, with L at 0.15 um and "
                  f"the dummies kept at half the switch devices, and each candidate was run at {names}. "
                  "The table gives the narrowest PMOS that passes for each NMOS width.", "",
                  "| sh_n_w (um) | sh_p_w (um) | total (um) | worst masked error (LSB) |",
                  "|---|---|---|---|"]
        for n_step, p_step in front:
            width_n, width_p = search.widths(n_step, p_step)
            masked = max(r["masked"] for r in search.results(n_step, p_step, watched))
            lines.append(f"| {width_n:g} | {width_p:g} | {width_n + width_p:g} | {lsb(masked):.3g} |")
        worst_new = max(full, key=lambda r: r["masked"])
        worst_new_unmasked = max(full, key=lambda r: r["unmasked"])
        ties = [s for s in front if sum(search.widths(*s)) == sum(search.widths(*chosen))]
        lines += ["",
                  f"The smallest total width is sh_n_w = {chosen_n:g} um and sh_p_w = {chosen_p:g} um"
                  + (f", which has the most margin of the {len(ties)} pairs with that total. " if len(ties) > 1
                     else ". ")
                  + f"At all {len(points)} corners it leaves at most {lsb(worst_new['masked']):.3g} LSB with the "
                  f"mask ({worst_new['corner']}), as the table below gives. "
                  + (f"Without the mask it would still leave {lsb(worst_new_unmasked['unmasked']):.3g} LSB at "
                     f"{worst_new_unmasked['corner']}, so the mask is needed with either switch. "
                     if lsb(worst_new_unmasked["unmasked"]) >= LIMIT_LSB else "")
                  + "The margin is small by construction, and the input was swept on the 0.05 V grid only, so "
                  "an input between grid points can leave more. "
                  f"The search took {search.runs} corner runs, and the sizes file is unchanged.", ""]
        lines += corner_table(full)

    reports.write(ROOT / args.out, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
