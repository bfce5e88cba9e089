"""The slice's decks (staircase, step_timing, supply) on synthetic waveforms: each figure
against a hand calculation, and the staircase's short-column error."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sizer import sim

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.8 / 1024

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def control_only(name: str, sources: str) -> str:
    """The deck's title, .param and .options lines and its control block, around our sources."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    lines = text.splitlines()
    params = [line for line in lines if line.startswith((".param", ".options"))]
    control = text[text.index(".control"):]
    return "\n".join([lines[0], ".param vdd = 1.8", *params, sources, control])


def run(tmp_path: Path, deck: str) -> str:
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def staircase_sources(steps: dict[int, list[float]]) -> str:
    """V_top of each column falls by its listed steps (mV), one in each CI phase; DONE rises in
    the reset phase after the last one."""
    out = ["VDA VDDA 0 1.8", "RDA VDDA 0 1k"]
    for c in range(1, 6):
        level, points = 1.4975, ["0 1.4975"]
        for k, step in enumerate(steps[c], 1):
            t = 215 + 50 * (k - 1) + 10
            points += [f"{t}n {level:.6f}", f"{t + 1}n {level - step / 1000:.6f}"]
            level -= step / 1000
        t_done = 200 + 50 * len(steps[c]) + 5
        out += [f"VT{c} VTOP{c} 0 PWL({' '.join(points)})", f"RT{c} VTOP{c} 0 1k",
                f"VD{c} DONE{c} 0 PWL(0 0 {t_done}n 0 {t_done + 0.2}n 1.8)", f"RD{c} DONE{c} 0 1k"]
    return "\n".join(out)


def test_staircase_spread_over_the_steps_taken(tmp_path):
    # column 2 takes 31 steps and one of its steps is 0.4 mV large; column 5 has one 0.3 mV short
    steps = {c: [25.0] * 32 for c in range(1, 6)}
    steps[2] = [25.0] * 31
    steps[2][10] = 25.4
    steps[5][20] = 24.7
    out = run(tmp_path, control_only("staircase", staircase_sources(steps)))
    figures = sim.parse_figures(out, ["steps_taken", "step_spread_lsb", "column_spread_lsb", "each_step_mv"])
    assert figures["steps_taken"] == [32, 31, 32, 32, 32]
    assert len(figures["each_step_mv"]) == 159
    assert figures["step_spread_lsb"][0] == pytest.approx(0.7 / 1000 / LSB, abs=1e-3)
    assert figures["column_spread_lsb"][1] == pytest.approx(0.4 / 1000 / LSB, abs=1e-3)
    assert figures["column_spread_lsb"][4] == pytest.approx(0.3 / 1000 / LSB, abs=1e-3)


def test_staircase_with_a_short_column_is_an_error(tmp_path):
    steps = {c: [25.0] * 32 for c in range(1, 6)}
    steps[4] = [25.0] * 27
    out = run(tmp_path, control_only("staircase", staircase_sources(steps)))
    assert "fewer than 28" in out
    assert re.search(r"error", out, re.IGNORECASE)
    with pytest.raises(sim.SimError):
        sim.parse_figures(out, ["step_spread_lsb"])


def test_staircase_with_28_steps_is_measured(tmp_path):
    steps = {c: [25.0] * 32 for c in range(1, 6)}
    steps[3] = [25.0] * 28
    out = run(tmp_path, control_only("staircase", staircase_sources(steps)))
    figures = sim.parse_figures(out, ["steps_taken", "step_spread_lsb"])
    assert min(figures["steps_taken"]) == 28
    assert figures["step_spread_lsb"][0] == pytest.approx(0.0, abs=1e-3)


def step_timing_sources(charge_ns: float, tau_ns: float) -> str:
    """V_ci charges to 250 mV in each CI phase and decays with tau in each reset (an RC on a
    pulse); TCI falls charge_ns after CLK_CI rises; V_top falls by 25 mV in each counted cycle."""
    vtop = ["0 1.5"] + [f"{225 + 50 * k}n {1.5 - 0.025 * k:.4f} {226 + 50 * k}n {1.5 - 0.025 * (k + 1):.4f}"
                        for k in range(8)]
    return "\n".join([
        "VDA VDDA 0 1.8", "RDA VDDA 0 1k",
        "VP PCI 0 PULSE(0 0.25 15n 0.05n 0.05n {period - 15.1n} {period})",
        f"RCI PCI VCI 1k", f"CCI VCI 0 {tau_ns}p",
        f"VTCI TCI 0 PULSE(0 1.8 15n 0.05n 0.05n {charge_ns}n {{period}})", "RTCI TCI 0 1k",
        f"VT VTOP 0 PWL({' '.join(vtop)})", "RT VTOP 0 1k",
        "VB VBIAS 0 0.95", "VN VBN 0 0.78", "VC VCAS 0 1.04", "RB VBIAS 0 1k", "RN VBN 0 1k", "RC VCAS 0 1k"])


def test_step_timing_figures_against_hand_figures(tmp_path):
    out = run(tmp_path, control_only("step_timing", step_timing_sources(charge_ns=20.0, tau_ns=2.0)))
    figures = sim.parse_figures(out, ["step_mv", "tcharge_planned_ns", "tcharge_ns", "treset_ns", "step_ns",
                                      "vci_reset_mv"])
    assert figures["step_mv"] == [pytest.approx(25.0, abs=1e-3)]
    # TCI falls at half swing 20.025 ns after CLK_CI's rise; the deck times from 0.1 ns after it
    assert figures["tcharge_planned_ns"] == pytest.approx([19.975] * 8, abs=0.01)
    assert figures["tcharge_ns"] == pytest.approx([19.975] * 8, abs=0.01)
    # reset: V_ci leaves 250 mV 0.025 ns before CLK_CI's fall and decays to 0.8 mV in tau ln(250 / 0.8)
    reset = 2.0 * math.log(250 / 0.8) - 0.025
    assert len(figures["treset_ns"]) == 7
    assert figures["treset_ns"] == pytest.approx([reset] * 7, abs=0.1)
    assert figures["step_ns"] == pytest.approx([reset + 19.975] * 7, abs=0.1)
    # V_ci 0.1 ns before the CI phase: 250 mV exp(-14.925 ns / tau)
    left = 250 * math.exp(-14.925 / 2.0)
    assert figures["vci_reset_mv"] == pytest.approx([left] * 8, rel=0.05)


def test_step_timing_slow_reset_is_seen(tmp_path):
    # tau 3 ns leaves V_ci at 1.7 mV when each CI phase starts: past step_time_reset's 0.8 mV,
    # and the reset never reaches 0.8 mV, so its measure fails and the run is void
    out = run(tmp_path, control_only("step_timing", step_timing_sources(charge_ns=20.0, tau_ns=3.0)))
    figures = sim.parse_figures(out, ["vci_reset_mv"])
    assert min(figures["vci_reset_mv"]) > 0.8
    assert "Error: measure  t_settled" in out
    with pytest.raises(sim.SimError):
        sim.parse_figures(out, ["step_ns"])


def supply_sources(droop_top_mv: float, droop_one_mv: float, share: float) -> str:
    """VDDA loaded by 90 kOhm; V_top of both columns follows the deck's own ramp by `share` and
    droops linearly after DONE (DONE at 1810 ns for the top column, 255 ns for the other)."""
    def top(name: str, node: str, start: float, t_done: float, droop: float) -> str:
        return (f"{name} {node} 0 V = {start} + {share} * (v(vramp) - {{vr0}})"
                f" - {droop / 1000} * (time > {t_done}n ? (time - {t_done}n) / ({2615 - t_done}n) : 0)")
    return "\n".join([
        "VDA VDDA 0 1.8", "RDA VDDA 0 90k", "VDD VDDD 0 1.8", "RDD VDDD 0 1.8Meg",
        "VRA VRAMP 0 PWL(0 {vr0} 1815n {vr0} 1816n {vr0 - 16 * ramp_lsb} 1820n {vr0 - 16 * ramp_lsb}"
        " 2620n {vr0 + 48 * ramp_lsb} 2700n {vr0 + 48 * ramp_lsb})",
        top("BT", "VTOP", 0.698, 1810, droop_top_mv),
        top("BO", "VTOP1", 0.689, 255, droop_one_mv),
        "VD DONE 0 PWL(0 0 1810n 0 1810.2n 1.8)", "VD1 DONE1 0 PWL(0 0 255n 0 255.2n 1.8)",
        "RL1 VTOP 0 1k", "RL2 VTOP1 0 1k", "RL3 DONE 0 1k", "RL4 DONE1 0 1k"])


def test_supply_figures_against_hand_figures(tmp_path):
    out = run(tmp_path, control_only("supply", supply_sources(0.10, 0.25, 0.094)))
    figures = sim.parse_figures(out, ["ia_ua", "id_ua", "steps_top", "steps_one", "ramp_share_32", "hold_mv",
                                      "hold_difference_lsb"])
    assert figures["ia_ua"] == [pytest.approx(1.8 / 90e3 * 1e6, rel=1e-3)]
    assert figures["id_ua"] == [pytest.approx(1.0, rel=1e-3)]
    assert figures["steps_top"] == [32] and figures["steps_one"] == [1]
    assert figures["ramp_share_32"] == [pytest.approx(0.094, rel=1e-4)]
    # the droop is read from DONE + 5 ns to 2615 ns
    top = 0.10 * (2615 - 1815) / (2615 - 1810)
    one = 0.25 * (2615 - 260) / (2615 - 255)
    # the share, read over 6 ns of the droop, takes about 2 uV of it
    assert figures["hold_mv"] == pytest.approx([-top, -one], abs=5e-3)
    assert figures["hold_difference_lsb"] == [pytest.approx((top - one) / 1000 / LSB, abs=0.01)]
