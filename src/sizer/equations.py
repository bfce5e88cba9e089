"""The block's equations, by hand. Units: F, V, um for sizes."""
from __future__ import annotations

import math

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
