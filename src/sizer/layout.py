"""Width of the sa_ci_cell layout, from the sizes, by the x plan of layout/sa_ci_cell.tcl."""
from __future__ import annotations

import math

# Lengths the x plan reads. MOSFET widths only set heights, so they are not needed here.
KEYS = ("lg_l", "caz_w", "p2_l", "p1_l", "saz_l", "sl_l", "sc_l", "n2_l", "n1_l",
        "mcas_l", "sw1_l", "mci_l", "sw2_l")

# sky130A.tcl device generators, one finger, no guard ring (um)
NFET_EXTRA = 0.58           # diffusion 0.29 past the gate on each side
PFET_EXTRA = 0.94           # and its n-well 0.18 past that
NFET_CONTACT = 0.145        # box edge to drain or source contact centre
PFET_CONTACT = 0.325
MIM_EXTRA = 1.86            # m3 0.2 round the cap, end contact 1.66 past its right side
MIM_CAPM = 0.2              # box left to capm left
NSDM = 0.125                # n+ implant past the diffusion, in the GDS only

# met2 clearances: a via1 (0.26 wide) or via2 (0.28) to a 0.14 um line, or via1 to via1
VIA1_TO_LINE = 0.13 + 0.14 + 0.07
VIA2_TO_LINE = 0.14 + 0.14 + 0.07
VIA1_TO_VIA1 = 0.13 + 0.14 + 0.13

# fixed points of the script
XT = 0.35                   # TCI spine
CX1 = XT + 0.65             # logic column 1
RING = 0.29
XI0 = XT + 0.4 + RING       # p-ring, inner left
XMIM = XI0 + 0.35           # C_az box, left


class LayoutError(ValueError):
    pass


def _checked(sizes: dict[str, float]) -> dict[str, float]:
    missing = [key for key in KEYS if key not in sizes]
    if missing:
        raise LayoutError(f"sa_ci_cell sizes lack {', '.join(missing)}")
    for key, value in sizes.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"sa_ci_cell.{key} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise LayoutError(f"sa_ci_cell.{key} = {value!r} is not a finite positive size")
    return {key: float(sizes[key]) for key in KEYS}


def _drawn(length: float) -> float:
    # The generators draw from the device centre and Magic rounds each half up to the 5 nm grid.
    return math.floor(length * 100 + 0.5 + 1e-9) / 100


def _nfet(length: float) -> float:
    return _drawn(length) + NFET_EXTRA


def _pfet(length: float) -> float:
    return _drawn(length) + PFET_EXTRA


def _apart(gap: float) -> float:
    # Two met shapes of one net may touch, but a gap under 0.14 um is a spacing error.
    return 0.14 - gap if 1e-9 < gap < 0.14 - 1e-9 else 0.0


def width_estimate(sizes: dict[str, float]) -> float:
    """Width in um of sa_ci_cell (the GDS bounding box) drawn with these sizes.

    The script puts the right edge at W = xk + 1.14 and moves the CLKB line xk right only for
    the logic row and for C_az. The comparator row, the N row and the charge path can run into
    the lines next to them instead, at the same W. Here xk (or the logic row, for the N
    row) moves as far as they need, so a point that collides in Magic gets the width a clean
    layout would take.
    """
    s = _checked(sizes)

    # logic row
    pfet = _pfet(s["lg_l"])
    pitch = max(pfet, _nfet(s["lg_l"])) + 0.16
    x_tci_drop = CX1 - pfet / 2 + PFET_CONTACT
    x_clkd = CX1 + 6 * pitch - pfet / 2 + PFET_CONTACT

    # N row
    x_n1_drain = XI0 + 0.35 + _nfet(s["n2_l"]) + 0.35 + _nfet(s["n1_l"]) - NFET_CONTACT

    # Column 1 is pinned next to the TCI spine and column 7's CLKD line runs up past the N row,
    # so the whole logic row shifts right if either is too close.
    shift = max(0.0, XT + VIA1_TO_VIA1 - x_tci_drop, x_n1_drain + VIA1_TO_LINE - x_clkd)
    xk_logic = CX1 + shift + 7 * pitch + pfet / 2 - PFET_CONTACT

    # C_az
    caz_right = XMIM + _drawn(s["caz_w"]) + MIM_EXTRA
    xk_caz = caz_right + 1.1

    # comparator row: P2, P1 in the n-ring, then SAZ, SL, SC
    xn0 = XI0 + 0.6
    xp2 = xn0 + RING + 0.3 - 0.18
    xp1 = xp2 + _pfet(s["p2_l"]) + 0.1
    xn1 = xp1 + _pfet(s["p1_l"]) - 0.18 + 0.3 + RING
    xsaz = xn1 + 0.18 + 0.4
    xsl = xsaz + _nfet(s["saz_l"]) + 0.35
    xsc = xsl + _nfet(s["sl_l"]) + 0.35
    x_sc_source = xsc + _nfet(s["sc_l"]) - NFET_CONTACT
    x_azl = (xsl + _nfet(s["sl_l"]) - NFET_CONTACT + xsc + NFET_CONTACT) / 2

    # AZL's via2 onto the C_az bottom plate
    via_low = XMIM + MIM_CAPM + _drawn(s["caz_w"]) + 0.25
    via_high = caz_right - 0.25
    if via_low <= x_azl <= via_high:
        x_azl_via = x_azl
    elif x_azl < via_low:
        x_azl_via = max(via_low + 0.1, x_azl + 0.45)
    else:
        x_azl_via = min(via_high - 0.05, x_azl - 0.45)

    # charge path, hung leftwards from SW2's gate on xk
    sw2_half = _nfet(s["sw2_l"]) / 2
    vci_offset = sw2_half + 0.3 + NFET_CONTACT
    path = sw2_half + 0.3 + _nfet(s["mci_l"]) + 0.3 + _nfet(s["sw1_l"]) + 0.3 + _nfet(s["mcas_l"])

    # The VSS shield runs up midway between the VCI line and xk.
    xk = max(
        xk_logic,
        xk_caz,
        x_sc_source + VIA1_TO_LINE + vci_offset / 2,                        # SC to the shield
        max(x_azl + VIA1_TO_LINE, x_azl_via + VIA2_TO_LINE) + vci_offset,   # AZL to VCI
        XT + VIA1_TO_LINE - NFET_CONTACT + path,                            # VTOP to TCI
    )

    # SC's source via meets the VCI line on met2, and SW2's source strap meets the p-ring's
    # right side on met1. Each pair is one net.
    xk += _apart(xk - vci_offset - 0.07 - (x_sc_source + 0.13))
    ring_shift = _apart(0.55 - (sw2_half - NFET_CONTACT + 0.115))

    # A long SW2 reaches past W.
    right = max(xk + 0.55 + ring_shift + RING + 0.3, xk + sw2_half + NSDM)
    return round(right * 200) / 200
