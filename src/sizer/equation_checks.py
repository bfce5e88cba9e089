"""The equations against ngspice on the schematic sa_ci_cell, one point each.

tests/cases/ci_loop.sp runs four CI steps and a 16-code ramp step on C_R, and
tests/cases/reset_noise.sp the .noise of the V_ci node in the reset phase. The hand
side takes the V_ci node as the MIM plus M_ci's gate. Near the trip M_ci is saturated, so the
ramp sees 2/3 W L Cox. Over a whole step V_ci and Y both go from 0 to V_ci at SW1-off, so the
channel's charge follows the whole swing and, with the depletion charge, takes n W L Cox (n the
slope factor). In the reset phase M_ci conducts with no drain voltage, and V_ci's own node holds
half of that, the other half sitting on Y behind the channel. Overlap, junction and fringe
capacitances are left out.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench, equations as eq, sim, spec as specfile

CORNER = "tt_27C_1v80"
LOOP = ["mci_gm_id", "mci_gms_id", "mci_id_ua", "step_mv", "v_off_mv", "delay_ns",
        "stage1_ns", "slope_v_us", "ramp_step_mv", "n1_gm_id", "n2_gm_id"]
NOISE = ["vci_noise_uv", "tci_v"]
# I_ci 10 % either side of the bench's 0.3 uA, for the overshoot's sensitivity
IBIAS_LOW, IBIAS_HIGH = 0.27e-6, 0.33e-6


@dataclass(frozen=True)
class Comparison:
    name: str
    hand: float
    simulated: float
    unit: str
    tolerance: float

    @property
    def error(self) -> float:
        return self.hand / self.simulated - 1

    @property
    def agrees(self) -> bool:
        return abs(self.error) <= self.tolerance


def _run(root: Path, deck: str, work: Path, names: list[str], ibias: float | None = None) -> dict:
    text = (root / "tests" / "cases" / deck).read_text()
    if ibias is not None:
        text = bench.replace_once(text, ".param ibias = 0.3u", f".param ibias = {ibias:.6g}", deck)
    process, temp, vdd = bench.parse_corner(CORNER)
    full = sim.assemble(text, [root / "netlist" / "sa_ci_cell.spice"], process, temp, vdd)
    return sim.parse_figures(sim.run(full, work, work.name), names)


def run_cases(root: Path, work: Path) -> dict[str, dict[str, list[float]]]:
    """The four runs, in parallel, one ngspice thread each."""
    root, work = Path(root), Path(work)
    jobs = {
        "loop": ("ci_loop.sp", LOOP, None),
        "low": ("ci_loop.sp", LOOP, IBIAS_LOW),
        "high": ("ci_loop.sp", LOOP, IBIAS_HIGH),
        "noise": ("reset_noise.sp", NOISE, None),
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {k: pool.submit(_run, root, d, work / k, n, i) for k, (d, n, i) in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


def mean(values: list[float]) -> float:
    if not values:
        raise sim.SimError("no values to average")
    return sum(values) / len(values)


@dataclass(frozen=True)
class Deck:
    """The hand side's inputs from the deck's parameters and the committed sizes."""
    vlsbc: float
    ramp_lsb: float
    ramp_codes: float
    c_slope: float
    c_charge: float
    c_reset: float
    c_r: float
    c_t: float
    mci_w: float
    mci_l: float


def deck_inputs(root: Path) -> Deck:
    p = bench.bench_params((Path(root) / "tests" / "cases" / "ci_loop.sp").read_text())
    slope_factor = specfile.load(Path(root) / "spec" / "column_adc.toml").budget["slope_factor"]
    s = bench.sizes(root, "sa_ci_cell")
    c_ci = eq.mim_cap(p["cap_cci"], p["cap_cci"])
    c_r = eq.mim_cap(p["cap_cr"], p["cap_cr"])
    channel = slope_factor * eq.cgate(s["mci_w"], s["mci_l"])
    return Deck(vlsbc=p["vlsbc"], ramp_lsb=p["ramp_lsb"], ramp_codes=p["ramp_codes"],
                c_slope=c_ci + eq.cgs_sat(s["mci_w"], s["mci_l"]),
                c_charge=c_ci + channel, c_reset=c_ci + channel / 2,
                c_r=c_r, c_t=eq.mim_cap(p["cap_cl"], p["cap_cl"]) + c_r,
                mci_w=s["mci_w"], mci_l=s["mci_l"])


def overshoot_inputs(run: dict, deck: Deck) -> dict[str, float]:
    return dict(i_ci=run["mci_id_ua"][0] * 1e-6, c_ci=deck.c_slope,
                t_d=mean(run["delay_ns"]) * 1e-9, v_char=1 / run["mci_gms_id"][0])


def delay_exponent(runs: dict) -> float:
    """b in t_d ~ I_ci^-b, from the runs 10 % either side."""
    span = math.log(IBIAS_HIGH / IBIAS_LOW)
    return -math.log(mean(runs["high"]["delay_ns"]) / mean(runs["low"]["delay_ns"])) / span


def comparisons(runs: dict, deck: Deck) -> list[Comparison]:
    loop, noise = runs["loop"], runs["noise"]
    v_off = mean(loop["v_off_mv"]) / 1000
    v_os = v_off - deck.vlsbc
    step = mean(loop["step_mv"]) / 1000
    inputs = overshoot_inputs(loop, deck)
    out = [Comparison("V_os, V_ci at SW1-off less V_lsbc", eq.overshoot(**inputs), v_os, "mV", 0.15)]

    linear = {k: v for k, v in inputs.items() if k != "v_char"}
    out.append(Comparison("V_os held linear, (I_ci / C_ci) t_d", eq.overshoot_linear(**linear), v_os, "mV",
                          math.inf))

    out.append(Comparison("Q_ci = C_ci (V_lsbc + V_os), against C_T x step",
                          eq.unit_charge(deck.c_charge, deck.vlsbc, v_os), deck.c_t * step, "fC", 0.10))

    weight = step / (loop["ramp_step_mv"][0] / 1000 / deck.ramp_codes)
    out.append(Comparison("coarse step in fine codes, against the ramp step on C_R",
                          eq.coarse_weight(deck.c_charge, v_off, deck.c_r, deck.ramp_lsb), weight, "codes", 0.10))
    out.append(Comparison("the same without V_os (design review R3)",
                          eq.coarse_weight(deck.c_charge, deck.vlsbc, deck.c_r, deck.ramp_lsb), weight, "codes",
                          math.inf))

    v_n = noise["vci_noise_uv"][0] * 1e-6
    out.append(Comparison("kT/C of the V_ci node, against .noise", eq.ktc_noise(deck.c_reset, 27), v_n, "uV", 0.10))
    out.append(Comparison("reset noise per step on V_top, sqrt(kT C_ci) / C_T, V_ci's node referred by C_ci / C_T",
                          eq.reset_noise_per_step(deck.c_charge, deck.c_t, 27), v_n * deck.c_reset / deck.c_t,
                          "uV", math.inf))

    gm_id = loop["mci_gm_id"][0]
    span = math.log(IBIAS_HIGH / IBIAS_LOW)
    sensitivity = (mean(runs["high"]["v_off_mv"]) - mean(runs["low"]["v_off_mv"])) / 1000 / span
    hand = eq.overshoot_vth_gain(**inputs, gm_id=gm_id, delay_exponent=delay_exponent(runs)) / gm_id
    out.append(Comparison("dV_os / d ln I_ci, against runs at I_ci -10 % and +10 %", hand, sensitivity,
                          "mV", 0.15))
    return out


SCALE = {"mV": 1e3, "uV": 1e6, "fC": 1e15, "codes": 1.0}


def table(rows: list[Comparison]) -> list[str]:
    lines = ["| comparison | hand | ngspice | unit | hand / ngspice - 1 | tolerance |",
             "|---|---|---|---|---|---|"]
    for c in rows:
        k = SCALE[c.unit]
        tol = "printed only" if math.isinf(c.tolerance) else f"{c.tolerance:.0%}"
        lines.append(f"| {c.name} | {c.hand * k:.4g} | {c.simulated * k:.4g} | {c.unit} | {c.error:+.1%} | {tol} |")
    return lines
