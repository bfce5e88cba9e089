"""The block's equations, by hand. Units: F, V, um for sizes."""
from __future__ import annotations

import math
from dataclasses import dataclass

EPS0 = 8.8541878128e-12
# sky130_fd_pr__cap_mim_m3_1 (models_capacitors.spice): C = ca * (w + dw) * (l + dw),
# ca = 2 fF/um2, dw = 0.15 um; no perimeter term in the model.
MIM_CA = 2e-15  # F/um2
MIM_DW = 0.15  # um
# nfet_01v8 and pfet_01v8 models: epsrox = 3.9, toxe = 4.148 nm.
COX = 3.9 * EPS0 / 4.148e-9 * 1e-12  # F/um2 (8.32 fF/um2)
LSB = 0.8 / 1024  # V


def mim_cap(w_um: float, l_um: float) -> float:
    """Capacitance of one cap_mim_m3_1 of w x l um, in F."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError(f"MIM size {w_um} x {l_um} um is not positive")
    return MIM_CA * (w_um + MIM_DW) * (l_um + MIM_DW)


def cgs_sat(w_um: float, l_um: float) -> float:
    """Gate-source capacitance of a MOSFET in saturation, 2/3 W L Cox, in F."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError(f"MOS size {w_um} / {l_um} um is not positive")
    return 2.0 / 3.0 * w_um * l_um * COX


def cgate(w_um: float, l_um: float) -> float:
    """Whole gate capacitance W L Cox of a MOSFET in triode (a closed switch), in F."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError(f"MOS size {w_um} / {l_um} um is not positive")
    return w_um * l_um * COX


def step_on_vtop(c_ci: float, v_ci_off: float, c_t: float) -> float:
    """Coarse step on V_top: Q_ci / C_T = C_ci * (V_lsbc + V_os) / C_T.

    v_ci_off is V_ci when SW1 opens (V_lsbc + V_os); c_ci the capacitance on the V_ci node.
    """
    if c_t <= 0 or c_ci <= 0:
        raise ValueError("capacitances must be positive")
    return c_ci * v_ci_off / c_t


# nfet_01v8 threshold mismatch (models_fet.spice, models_global.spice): the kit draws
# sw_mm_vth0 / sqrt(l w) and scales it by its three geometry factors.
NFET_MM_VTH0 = 3.356e-3  # V um


def nfet_vth_sigma(w_um: float, l_um: float, repeats: int = 1) -> float:
    """Sigma of the threshold of one nfet_01v8 of w/l um, or of the mean of `repeats` of them."""
    if w_um <= 0 or l_um <= 0 or repeats < 1:
        raise ValueError(f"nfet {w_um}/{l_um} um x {repeats} is not a device")
    shape = (0.008 * 8 / l_um + 0.992) * (0.035 * 7 / w_um + 0.965) * (0.001 * 56 / (w_um * l_um) + 0.999)
    return NFET_MM_VTH0 * shape / math.sqrt(w_um * l_um * repeats)


# Noise
K_B = 1.380649e-23


def kelvin(temp_c: float) -> float:
    t = temp_c + 273.15
    if t <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return t


def ktc_noise(c: float, temp_c: float) -> float:
    """kT/C noise, V rms, of a capacitance c sampled through a switch."""
    if c <= 0:
        raise ValueError(f"capacitance {c} F is not positive")
    return math.sqrt(K_B * kelvin(temp_c) / c)


def reset_noise_per_step(c_ci: float, c_t: float, temp_c: float) -> float:
    """Error of one CI step on V_top from SW2's reset noise on C_ci: sqrt(kT C_ci) / C_T."""
    if c_t <= 0:
        raise ValueError(f"C_T {c_t} F is not positive")
    return ktc_noise(c_ci, temp_c) * c_ci / c_t


def threshold_noise(c_ci: float, c_az: float, v_n: float, temp_c: float) -> float:
    """Per-step noise of the CI comparator's threshold on V_ci: sqrt(kT/C_ci + kT/C_az + v_n^2)."""
    if v_n < 0:
        raise ValueError(f"comparator noise {v_n} V is negative")
    return math.sqrt(ktc_noise(c_ci, temp_c) ** 2 + ktc_noise(c_az, temp_c) ** 2 + v_n ** 2)


def autozero_noise(c_in: float, gm_in: float, gm_load: float, temp_c: float, gamma: float = 1.0) -> float:
    """Input-referred noise, V rms, that an auto-zeroed stage holds on its input capacitor: the
    switch's kT/C_in plus the stage's own thermal noise sampled in unity feedback, gamma kT/C_in for
    the input device and as much again times gm_load / gm_in for its load."""
    if gm_in <= 0 or gm_load < 0:
        raise ValueError(f"transconductances {gm_in}, {gm_load} S")
    return ktc_noise(c_in, temp_c) * math.sqrt(1 + gamma * (1 + gm_load / gm_in))


def stage_noise(gm_in: float, gm_load: float, f_3db: float, temp_c: float, gamma: float = 1.0) -> float:
    """Input-referred thermal noise, V rms, of a one-pole stage over its noise bandwidth (pi/2)
    f_3db: 4 k T gamma (gm_in + gm_load) / gm_in^2 for the input device and its load."""
    if gm_in <= 0 or gm_load < 0 or f_3db <= 0:
        raise ValueError(f"transconductances {gm_in}, {gm_load} S, bandwidth {f_3db} Hz")
    density = 4 * K_B * kelvin(temp_c) * gamma * (gm_in + gm_load) / gm_in ** 2
    return math.sqrt(density * math.pi / 2 * f_3db)


# The charge loop
def overshoot_linear(i_ci: float, c_ci: float, t_d: float) -> float:
    """First-order loop overshoot V_os = (I_ci / C_ci) t_d, with I_ci held over the loop delay."""
    if i_ci <= 0 or c_ci <= 0 or t_d < 0:
        raise ValueError(f"I_ci {i_ci} A, C_ci {c_ci} F, t_d {t_d} s: not a charging loop")
    return i_ci / c_ci * t_d


def overshoot(i_ci: float, c_ci: float, t_d: float, v_char: float) -> float:
    """Loop overshoot with M_ci's source on V_ci: I = I_ci exp(-(V_ci - V_lsbc) / v_char).

    v_char = I_D / (g_m + g_mb) of M_ci at V_ci = V_lsbc. Integrating C dV/dt = I over t_d gives
    v_char ln(1 + I_ci t_d / (C_ci v_char)), which falls to the linear form for a short delay.
    """
    if v_char <= 0:
        raise ValueError(f"v_char {v_char} V is not positive")
    return v_char * math.log1p(overshoot_linear(i_ci, c_ci, t_d) / v_char)


def unit_charge(c_ci: float, v_lsbc: float, v_os: float) -> float:
    """Q_ci = C_ci (V_lsbc + V_os), in C."""
    if c_ci <= 0 or v_lsbc + v_os <= 0:
        raise ValueError(f"C_ci {c_ci} F, V_lsbc + V_os {v_lsbc + v_os} V: no charge")
    return c_ci * (v_lsbc + v_os)


def coarse_weight(c_ci: float, dv_ci: float, c_r: float, v_ramp_lsb: float) -> float:
    """Coarse step in fine codes, C_ci dV_ci / (C_R V_ramp_lsb), with dV_ci = V_lsbc + V_os."""
    if c_r <= 0 or v_ramp_lsb <= 0:
        raise ValueError(f"C_R {c_r} F, ramp code {v_ramp_lsb} V: no fine code")
    return unit_charge(c_ci, dv_ci, 0.0) / (c_r * v_ramp_lsb)


def ramp_lsb(c_ci: float, dv_ci: float, c_r: float, codes: float = 32) -> float:
    """The ramp code that makes one coarse step `codes` fine codes."""
    if codes <= 0:
        raise ValueError(f"{codes} codes a step")
    return unit_charge(c_ci, dv_ci, 0.0) / (c_r * codes)


# Mismatch of the step (design review R13)
# cap_mim_m3_1 (models_capacitors.spice, models_global.spice): sigma(dC/C) = sw_mm_cmim over
# the square root of the modelled area, (w + 0.15) (l + 0.15) um2.
MIM_MM = 4.7e-3


def mim_sigma(w_um: float, l_um: float) -> float:
    """Relative sigma of one cap_mim_m3_1 of w x l um."""
    mim_cap(w_um, l_um)
    return MIM_MM / math.sqrt((w_um + MIM_DW) * (l_um + MIM_DW))


def overshoot_vth_gain(i_ci: float, c_ci: float, t_d: float, v_char: float, gm_id: float,
                       delay_exponent: float = 0.0) -> float:
    """|dV_os / dV_th| of M_ci, V/V.

    A threshold shift scales I_ci by exp(-gm_id dV_th). V_os = v_char ln(1 + x) then moves by
    v_char x / (1 + x) per unit of ln I_ci, less the part that a faster loop takes back: with
    t_d proportional to I_ci^-delay_exponent, x grows as I_ci^(1 - delay_exponent).
    delay_exponent = 0 holds the loop delay fixed, the safe side.
    """
    if gm_id <= 0 or not 0 <= delay_exponent < 1:
        raise ValueError(f"gm/I_D {gm_id} 1/V, delay exponent {delay_exponent}: out of range")
    x = overshoot_linear(i_ci, c_ci, t_d) / v_char
    return gm_id * v_char * x / (1 + x) * (1 - delay_exponent)


def switch_injection_offset(w_um: float, l_um: float, c_node: float, sigma_vth: float) -> float:
    """Sigma of the residual offset that a switch leaves on its node when it opens, V.

    Half of the channel charge W L Cox (V_gs - V_th) lands on the node, so its spread from column
    to column follows the switch's threshold: W L Cox sigma_vth / 2 over the node capacitance.
    """
    if w_um <= 0 or l_um <= 0 or c_node <= 0 or sigma_vth < 0:
        raise ValueError(f"switch {w_um}/{l_um} um, node {c_node} F, sigma {sigma_vth} V: no switch")
    return w_um * l_um * COX * sigma_vth / 2 / c_node


def delay_offset(slope: float, t_stage: float, gm_id: float, sigma_vth: float,
                 exponent: float = 1.0) -> float:
    """Sigma of V_ci at SW1-off from one comparator stage's current mismatch, V.

    A stage whose delay goes as I^-exponent (1 for a stage that slews its load with its sink
    current) moves it by exponent t_stage dI/I, with dI/I = gm_id sigma_vth, while V_ci climbs
    at `slope` (V/s at SW1-off).
    """
    if slope < 0 or t_stage < 0 or gm_id <= 0 or sigma_vth < 0 or exponent < 0:
        raise ValueError("slope, stage delay, gm/I_D, sigma and exponent must be positive")
    return slope * exponent * t_stage * gm_id * sigma_vth


def overshoot_slope(i_ci: float, c_ci: float, t_d: float, v_char: float) -> float:
    """dV_os / dt_d, the climb of V_ci at SW1-off: (I_ci / C_ci) / (1 + x), V/s."""
    x = overshoot_linear(i_ci, c_ci, t_d) / v_char
    return i_ci / c_ci / (1 + x)


def root_sum_square(terms: dict[str, float]) -> float:
    if not terms:
        raise ValueError("no terms")
    for name, value in terms.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"term {name} = {value} is not a sigma")
    return math.sqrt(sum(v * v for v in terms.values()))


@dataclass(frozen=True)
class LoopPoint:
    """Operating point of the charge loop at V_ci = V_lsbc, for the step's mismatch."""
    v_lsbc: float
    i_ci: float
    c_ci: float
    t_d: float
    v_char: float
    gm_id_mci: float
    stage_delays: tuple[float, float]
    sink_gm_id: tuple[float, float]
    delay_exponent: float = 0.0

    @property
    def v_os(self) -> float:
        return overshoot(self.i_ci, self.c_ci, self.t_d, self.v_char)

    @property
    def v_off(self) -> float:
        return self.v_lsbc + self.v_os


def step_mismatch(point: LoopPoint, sizes: dict[str, float], cci_um: float, ct_um: float,
                  bias_sigma: float) -> dict[str, float]:
    """Sigma / mean of the step by source (design review R13), from the kit's mismatch figures.

    Terms on V_ci at SW1-off are taken relative to V_lsbc + V_os. M_cas, P1 and P2 and the
    logic are not estimated.
    """
    v_off = point.v_off
    gain = overshoot_vth_gain(point.i_ci, point.c_ci, point.t_d, point.v_char, point.gm_id_mci,
                              point.delay_exponent)
    climb = overshoot_slope(point.i_ci, point.c_ci, point.t_d, point.v_char)
    terms = {"M_ci through V_os": gain * nfet_vth_sigma(sizes["mci_w"], sizes["mci_l"]) / v_off}
    for k, (delay, gm_id) in enumerate(zip(point.stage_delays, point.sink_gm_id), 1):
        sink = nfet_vth_sigma(sizes[f"n{k}_w"], sizes[f"n{k}_l"])
        terms[f"N{k} through the loop delay"] = delay_offset(climb, delay, gm_id, sink) / v_off
    for name, key, node in (("SW2 charge on V_ci", "sw2", point.c_ci),
                            ("SW1 charge on X", "sw1", point.c_ci),
                            ("SAZ charge on AZR", "saz", mim_cap(sizes["caz_w"], sizes["caz_l"]))):
        w, l = sizes[f"{key}_w"], sizes[f"{key}_l"]
        terms[name] = switch_injection_offset(w, l, node, nfet_vth_sigma(w, l)) / v_off
    terms["C_ci / C_T"] = math.hypot(mim_sigma(cci_um, cci_um), mim_sigma(ct_um, ct_um))
    terms["VBIAS line (one per chip)"] = gain * bias_sigma / v_off
    return terms
