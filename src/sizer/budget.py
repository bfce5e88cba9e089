"""First-cut sizing and the budget sheet, by hand from the spec file."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import bench, equations as eq

ROOM_C = 27.0
# M_ci runs in weak inversion: gm/I_D = 1 / (n U_T), and its current falls by e for every
# U_T that its source (V_ci) rises, so v_char = U_T.
Q_E = 1.602176634e-19


class BudgetError(Exception):
    pass


def thermal_voltage(temp_c: float) -> float:
    return eq.K_B * eq.kelvin(temp_c) / Q_E


def _need(table: dict, key: str, where: str) -> float:
    if key not in table:
        raise BudgetError(f"spec [{where}]: no '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"spec [{where}] {key} = {value!r} is not a number")
    return float(value)


@dataclass(frozen=True)
class FirstCut:
    lsb: float
    step: float
    c_t: float
    c_ci: float
    c_l: float
    dv_ci: float
    i_ci: float
    v_os: float
    v_lsbc: float
    ramp_lsb: float
    ramp_swing: float
    trim_step_lsbc: float
    trim_low: float
    trim_high: float
    c_az_min: float
    noise: dict[str, tuple[float, bool]]


def first_cut(spec) -> FirstCut:
    conv, bud, trim = spec.converter, spec.budget, spec.trim
    span = _need(conv, "span_v", "converter")
    lsb = span / 2 ** _need(conv, "bits", "converter")
    steps = _need(conv, "coarse_steps", "converter")
    fine = _need(conv, "fine_codes", "converter")
    step = span / steps
    codes_a_step = step / lsb
    hot = _need(bud, "temp_hot_c", "budget")

    # C_T from the sampling kT/C at room temperature
    v_sample = _need(bud, "sampling_noise_lsb", "budget") * lsb
    c_t = eq.K_B * eq.kelvin(ROOM_C) / v_sample ** 2

    # C_ci = C_R from the step and the voltage on C_ci when SW1 opens
    dv_ci = _need(bud, "dv_ci_v", "budget")
    c_ci = step * c_t / dv_ci
    c_l = c_t - c_ci

    # I_ci ends the charge within its share of the step time at the slowest point (V_ci = V_lsbc)
    t_charge = _need(bud, "charge_ns", "budget") * 1e-9
    i_ci = c_ci * dv_ci / t_charge
    t_d = _need(bud, "loop_delay_ns", "budget") * 1e-9
    v_os = eq.overshoot(i_ci, c_ci, t_d, thermal_voltage(ROOM_C))
    v_lsbc = dv_ci - v_os

    # the ramp: one coarse step is codes_a_step fine codes
    ramp_lsb = eq.ramp_lsb(c_ci, dv_ci, c_ci, codes_a_step)
    ramp_swing = fine * ramp_lsb

    # trim of V_lsbc, code start_code at the centre
    bits = _need(trim, "bits", "trim")
    start = _need(trim, "start_code", "trim")
    fraction = _need(trim, "step_fraction", "trim")
    trim_step = fraction * dv_ci
    trim_low, trim_high = -start * fraction, (2 ** bits - 1 - start) * fraction

    # per-step noise on V_ci: what kT/C_ci leaves of the budget goes to C_az and the comparator
    per_step = _need(bud, "step_noise_lsb", "budget") * lsb
    on_vci = per_step * c_t / c_ci
    v_n = _need(bud, "ci_comparator_noise_uv", "budget") * 1e-6
    left = on_vci ** 2 - eq.ktc_noise(c_ci, hot) ** 2 - v_n ** 2
    if left <= 0:
        raise BudgetError(f"kT/C_ci and the comparator's {v_n * 1e6:g} uV leave nothing for C_az "
                          f"within {on_vci * 1e3:.3f} mV a step")
    c_az_min = eq.K_B * eq.kelvin(hot) / left
    reset = eq.reset_noise_per_step(c_ci, c_t, hot)
    # (figure, on V_top): only V_top figures are read in LSB
    noise = {
        "sampling kT/C on C_T, 27 C": (eq.ktc_noise(c_t, ROOM_C), True),
        f"reset noise a step on V_top, {hot:g} C": (reset, True),
        f"reset noise over {steps:g} steps, {hot:g} C": (reset * math.sqrt(steps), True),
        "per-step budget on V_top": (per_step, True),
        "per-step budget on V_ci": (on_vci, False),
        f"kT/C_ci on V_ci, {hot:g} C": (eq.ktc_noise(c_ci, hot), False),
        "comparator's share on V_ci": (v_n, False),
        f"threshold noise on V_ci at C_az = {c_az_min * 1e15:.1f} fF":
            (eq.threshold_noise(c_ci, c_az_min, v_n, hot), False),
    }
    return FirstCut(lsb, step, c_t, c_ci, c_l, dv_ci, i_ci, v_os, v_lsbc, ramp_lsb, ramp_swing,
                    trim_step, trim_low, trim_high, c_az_min, noise)


def hand_point(spec, sizes: dict[str, float], params: dict[str, float], c_ci: float) -> eq.LoopPoint:
    """The committed cell's loop by hand: weak inversion for M_ci, the square law for the sinks,
    the loop delay split evenly over the two stages and held fixed."""
    bud = spec.budget
    u_t = thermal_voltage(ROOM_C)
    n = _need(bud, "slope_factor", "budget")
    t_d = _need(bud, "loop_delay_ns", "budget") * 1e-9
    k_n = _need(bud, "nfet_kp_ua", "budget") * 1e-6
    sinks = []
    for k, current in ((1, params["ibn"]), (2, 2 * params["ibn"])):
        v_ov = math.sqrt(2 * current / (k_n * sizes[f"n{k}_w"] / sizes[f"n{k}_l"]))
        sinks.append(2 / v_ov)
    return eq.LoopPoint(v_lsbc=params["vlsbc"], i_ci=params["ibias"], c_ci=c_ci, t_d=t_d, v_char=u_t,
                        gm_id_mci=1 / (n * u_t), stage_delays=(t_d / 2, t_d / 2),
                        sink_gm_id=(sinks[0], sinks[1]))


def committed_mismatch(spec, root: Path) -> tuple[eq.LoopPoint, dict[str, float]]:
    """Hand estimate of the step's sigma / mean for the committed sizes and the ci_steps bench."""
    root = Path(root)
    sizes = bench.sizes(root, "sa_ci_cell")
    params = bench.bench_params((root / "benches" / "ci_steps.sp").read_text())
    for key in ("vlsbc", "ibias", "ibn", "cap_cci", "cap_ct"):
        if key not in params:
            raise BudgetError(f"benches/ci_steps.sp: no .param {key}")
    c_ci = eq.mim_cap(params["cap_cci"], params["cap_cci"]) + eq.cgs_sat(sizes["mci_w"], sizes["mci_l"])
    point = hand_point(spec, sizes, params, c_ci)
    bias = eq.nfet_vth_sigma(sizes["mci_w"], sizes["mci_l"], int(_need(spec.budget, "bias_replicas", "budget")))
    return point, eq.step_mismatch(point, sizes, params["cap_cci"], params["cap_ct"], bias)


def sheet(spec, root: Path) -> list[str]:
    cut = first_cut(spec)
    bud = spec.budget
    missing = spec.missing_templates()
    lines = [f"Templates not written yet: {', '.join(missing)}", ""] if missing else []
    lines += ["First cut from the spec file", "",
             f"  LSB                      {cut.lsb * 1e3:8.5f} mV",
             f"  coarse step s            {cut.step * 1e3:8.3f} mV ({cut.step / cut.lsb:g} LSB)",
             f"  C_T = C_L + C_R          {cut.c_t * 1e15:8.1f} fF",
             f"  C_ci = C_R               {cut.c_ci * 1e15:8.1f} fF",
             f"  C_L                      {cut.c_l * 1e15:8.1f} fF",
             f"  V_lsbc + V_os            {cut.dv_ci * 1e3:8.1f} mV",
             f"  I_ci at V_ci = V_lsbc    {cut.i_ci * 1e6:8.3f} uA",
             f"  V_os                     {cut.v_os * 1e3:8.1f} mV",
             f"  V_lsbc                   {cut.v_lsbc * 1e3:8.1f} mV",
             f"  ramp code                {cut.ramp_lsb * 1e3:8.3f} mV",
             f"  ramp swing, 64 codes     {cut.ramp_swing:8.3f} V",
             f"  trim step on V_lsbc      {cut.trim_step_lsbc * 1e3:8.3f} mV "
             f"({spec.trim['step_fraction']:.1%} of s, {spec.trim['step_fraction'] * cut.step / cut.lsb:.3f} LSB)",
             f"  trim range               {cut.trim_low:+.1%} to {cut.trim_high:+.1%} of s",
             f"  C_az at least            {cut.c_az_min * 1e15:8.1f} fF", "",
             "Noise", ""]
    for name, (value, on_vtop) in cut.noise.items():
        in_lsb = f" ({value / cut.lsb:.3f} LSB)" if on_vtop else ""
        lines.append(f"  {name:48s} {value * 1e6:8.1f} uV{in_lsb}")

    point, terms = committed_mismatch(spec, root)
    total = eq.root_sum_square(terms)
    row = spec.row("ci_step_sigma")
    shares = {"M_ci through V_os": _need(bud, "mci_share", "budget")}
    lines += ["", "Step sigma / mean of the committed sa_ci_cell, by hand",
              f"(I_ci {point.i_ci * 1e6:.3g} uA, V_lsbc {point.v_lsbc * 1e3:.0f} mV, C_ci {point.c_ci * 1e15:.1f} fF, "
              f"t_d {point.t_d * 1e9:.3g} ns held fixed, V_os {point.v_os * 1e3:.1f} mV)", ""]
    for name, value in terms.items():
        share = f"  budget {shares[name]:.2%}" if name in shares else ""
        lines.append(f"  {name:32s} {value:7.3%}{share}")
    comparator = math.hypot(terms["N1 through the loop delay"], terms["N2 through the loop delay"])
    lines += [f"  {'comparator delay, N1 and N2':32s} {comparator:7.3%}  budget {_need(bud, 'comparator_share', 'budget'):.2%}",
              f"  {'root-sum-square':32s} {total:7.3%}  cell budget {_need(bud, 'step_sigma_cell', 'budget'):.2%}, "
              f"row {row.name} max {row.max:.2%}"]
    return lines
