"""Sigma of the CI step by device group, on the extracted sa_ci_cell (design review R13)."""
from __future__ import annotations

import argparse
import hashlib
import math
import shutil
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from sizer import bench, ngspice, reports, samples, sim  # noqa: E402
from sizer import equations as eq  # noqa: E402

BENCH = "benches/ci_sigma.sp"
SCHEMATIC = ROOT / "netlist" / "sa_ci_cell.spice"
EXTRACTED = ROOT / bench.EXTRACTED / "sa_ci_cell.spice"
GDS = ROOT / "build" / "gds" / "sa_ci_cell.gds"
WORK = ROOT / "build" / "study" / "mismatch_breakdown"
WATCHED = ("src", "benches", "netlist", "sizing", "layout", "scripts")
TYPICAL, SLOW = "tt_27C_1v80", "ss_85C_1v62"
KIT = "sky130_fd_pr__"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# The kit divides a device's mismatch by sqrt(l w mult) but does not pass mult on, so mult=1e12
# keeps the size and drops the mismatch. A study trick only, never for a signed-off deck.
FROZEN = "mult=1e12"
AGREEMENT = 0.15
CI_PHASE_NS = 35.0
TAIL_SIGMAS = 4.5
STEPS = 4
FIGURES = ["step_mv", "tcharge_ns", "tci_off_mv"]
BENCH_CAPS = ("XCT", "XCCI")
IBIAS_SPAN = 0.10

# device groups (the logic takes every instance not named)
GROUPS = {
    "M_ci": ("XMCI",),
    "N1, N2": ("XN1", "XN2"),
    "switches": ("XSW1", "XSW2", "XSL", "XSC"),
    "M_cas": ("XMCAS",),
    "P1, P2": ("XP1", "XP2"),
    "SAZ": ("XSAZ",),
    "capacitors": ("XCAZ",),
    "logic": (),
}
SWITCHES = {"SW1": "XSW1", "SW2": "XSW2", "SL": "XSL", "SC": "XSC"}

# M_ci's operating point and loop delay
TWIN = """* M_ci's twin at V_ci = V_lsbc, its drain on VXT where Y sits in the CI phase
VYM YM 0 {{vxt}}
XMT YM VBIAS VLSBC VSS sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}"""
LOOP_CONTROL = """set num_threads=1
save all @m.xmt.msky130_fd_pr__nfet_01v8[gm] @m.xmt.msky130_fd_pr__nfet_01v8[gmbs] @m.xmt.msky130_fd_pr__nfet_01v8[id]
op
let gm_id = @m.xmt.msky130_fd_pr__nfet_01v8[gm] / @m.xmt.msky130_fd_pr__nfet_01v8[id]
let gms_id = (@m.xmt.msky130_fd_pr__nfet_01v8[gm] + @m.xmt.msky130_fd_pr__nfet_01v8[gmbs]) / @m.xmt.msky130_fd_pr__nfet_01v8[id]
let id_ua = @m.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "mci_gm_id = $&gm_id"
echo "mci_gms_id = $&gms_id"
echo "mci_id_ua = $&id_ua"
tran 0.01n 400n 0 0.1n
let vhalf = v(vdda)[0] / 2
let vtrip = v(vlsbc)[0]
let k = 1
while k <= 4
  let t_begin = 149.9n + 50n * k
  let t_end = t_begin + 50n
  let t_rise = 165n + 50n * k
  meas tran v_begin find v(vtop) at=$&t_begin
  meas tran v_end find v(vtop) at=$&t_end
  meas tran t_cross when v(vci)=$&vtrip rise=1 td=$&t_rise
  meas tran t_off when v(tci)=$&vhalf fall=1 td=$&t_rise
  meas tran v_off find v(vci) at=$&t_off
  let step = (v_begin - v_end) * 1000
  let delay_ns = (t_off - t_cross) * 1e9
  let v_off_mv = v_off * 1000
  echo "loop_step_mv = $&step"
  echo "delay_ns = $&delay_ns"
  echo "v_off_mv = $&v_off_mv"
  let k = k + 1
end"""
LOOP_FIGURES = ["mci_gm_id", "mci_gms_id", "mci_id_ua", "loop_step_mv", "delay_ns", "v_off_mv"]


class BreakdownError(Exception):
    pass


def mean(values: list[float]) -> float:
    if not values:
        raise BreakdownError("no values to average")
    return sum(values) / len(values)


# Devices of the schematic and of the extracted cell
@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple[str, ...]
    w: float
    l: float

    @property
    def signature(self) -> tuple:
        """Model and terminals. Extraction may swap drain and source."""
        if self.model == MIM:
            return self.model, self.nets
        drain, gate, source, body = self.nets
        return self.model, gate, frozenset((drain, source)), body


def joined(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_devices(text: str, where: str) -> tuple[list[Device], int]:
    """The kit devices of sa_ci_cell and the count of its parasitic R and C elements. A
    subcircuit other than the kit's, or an element of another kind, fails."""
    devices, parasitics, inside = [], 0, False
    for number, line in enumerate(joined(text), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1].lower() != "sa_ci_cell":
                raise BreakdownError(f"{where}:{number}: subcircuit {words[1]}, expected sa_ci_cell alone")
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside:
            raise BreakdownError(f"{where}:{number}: '{line.strip()}' outside sa_ci_cell")
        elif head[0] in "cr":
            parasitics += 1
        elif head[0] == "x":
            devices.append(kit_device(words, f"{where}:{number}"))
        else:
            raise BreakdownError(f"{where}:{number}: element {words[0]} is neither a kit device nor a parasitic")
    if not devices:
        raise BreakdownError(f"{where}: no device in sa_ci_cell")
    return devices, parasitics


def kit_device(words: list[str], where: str) -> Device:
    params = [k for k, word in enumerate(words) if "=" in word]
    end = params[0] if params else len(words)
    model = words[end - 1].lower()
    if not model.startswith(KIT):
        raise BreakdownError(f"{where}: {words[0]} is a {model}, not a kit device")
    if any(word.lower().startswith("mult=") for word in words):
        raise BreakdownError(f"{where}: {words[0]} already carries a mult")
    nets = tuple(net.lower() for net in words[1:end - 1])
    if len(nets) != (2 if model == MIM else 4):
        raise BreakdownError(f"{where}: {words[0]} has {len(nets)} terminals")
    values = dict(word.lower().split("=", 1) for word in words[end:])
    try:
        return Device(words[0].upper(), model, nets, float(values["w"]), float(values["l"]))
    except (KeyError, ValueError) as e:
        raise BreakdownError(f"{where}: {words[0]} has no numeric w and l") from e


def place(schematic: list[Device], extracted: list[Device]) -> dict[str, list[Device]]:
    """Extracted devices by the schematic instance whose model and terminals they share."""
    by_signature: dict[tuple, Device] = {}
    for device in schematic:
        if device.signature in by_signature:
            raise BreakdownError(f"{device.name} and {by_signature[device.signature].name} share their "
                                 "terminals, so extraction cannot tell them apart")
        by_signature[device.signature] = device
    placed: dict[str, list[Device]] = {device.name: [] for device in schematic}
    lost = []
    for device in extracted:
        twin = by_signature.get(device.signature)
        if twin is None:
            lost.append(f"{device.name} ({device.model}, {' '.join(device.nets)})")
            continue
        if not (math.isclose(device.w, twin.w) and math.isclose(device.l, twin.l)):
            raise BreakdownError(f"extracted {device.name} sits where {twin.name} is but is {device.w:g}/{device.l:g} "
                                 f"um against {twin.w:g}/{twin.l:g} um")
        placed[twin.name].append(device)
    if lost:
        raise BreakdownError(f"no schematic device for: {', '.join(lost)}")
    return placed


def cell_groups(schematic: list[Device]) -> dict[str, tuple[str, ...]]:
    names = [device.name for device in schematic]
    named = [name for members in GROUPS.values() for name in members]
    unknown = [name for name in named if name not in names]
    if unknown:
        raise BreakdownError(f"{SCHEMATIC}: no instance {', '.join(unknown)}")
    groups = dict(GROUPS)
    groups["logic"] = tuple(name for name in names if name not in named)
    return groups


def group_devices(groups: dict[str, tuple[str, ...]], placed: dict[str, list[Device]]) -> dict[str, list[Device]]:
    """Extracted devices of each group; a group with none, or with another count than the
    schematic's, fails."""
    out = {}
    for group, members in groups.items():
        found = [device for name in members for device in placed[name]]
        if not found:
            raise BreakdownError(f"group {group} finds no extracted device")
        if len(found) != len(members):
            raise BreakdownError(f"group {group}: {len(found)} extracted devices against {len(members)} in the schematic")
        out[group] = found
    return out


# Decks with the mult trick
def frozen_cell(text: str, keep: set[str]) -> str:
    out = []
    for line in joined(text):
        words = line.split()
        if words and words[0][0] in "Xx" and words[0].upper() not in keep:
            line = f"{line} {FROZEN}"
        out.append(line)
    return "\n".join(out) + "\n"


def frozen_bench(text: str, caps: bool) -> tuple[str, int]:
    """The bench with its bias banks frozen, and XCT and XCCI too unless `caps`; returns the
    deck and the number of bank devices frozen."""
    out, subcircuit, bank, found = [], None, 0, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            subcircuit = words[1]
        elif head == ".ends":
            subcircuit = None
        elif head.startswith("x") and any(word.lower().startswith(KIT) for word in words):
            if any(word.lower().startswith("mult=") for word in words):
                raise BreakdownError(f"{BENCH}: {words[0]} already carries a mult")
            if subcircuit is not None:
                bank += 1
                line = f"{line} {FROZEN}"
            elif words[0].upper() in BENCH_CAPS:
                found.append(words[0].upper())
                if not caps:
                    line = f"{line} {FROZEN}"
            else:
                raise BreakdownError(f"{BENCH}: kit device {words[0]} belongs to no group")
        out.append(line)
    if sorted(found) != sorted(BENCH_CAPS):
        raise BreakdownError(f"{BENCH}: expected {' and '.join(BENCH_CAPS)} once each, found {found}")
    if not bank:
        raise BreakdownError(f"{BENCH}: no bias bank device found to freeze")
    return "\n".join(out) + "\n", bank


# Runs
@dataclass(frozen=True)
class Run:
    name: str
    corner: str
    keep: frozenset[str]
    caps: bool
    count: int


def point(corner: str) -> ngspice.Point:
    return ngspice.Point(corner, *bench.parse_corner(corner))


@dataclass(frozen=True)
class Sample:
    step_mv: float
    charge_ns: float
    off_mv: float


def reduced(found: dict[str, list[float]], where: str) -> Sample:
    """Each sample's step (printed once), longest charge time and mean V_ci at SW1-off."""
    if len(found["step_mv"]) != 1:
        raise BreakdownError(f"{where}: step_mv printed {len(found['step_mv'])} times, not once")
    for name in ("tcharge_ns", "tci_off_mv"):
        if len(found[name]) != STEPS:
            raise BreakdownError(f"{where}: {name} printed {len(found[name])} times, not {STEPS}")
    return Sample(found["step_mv"][0], max(found["tcharge_ns"]), mean(found["tci_off_mv"]))


def monte_carlo(runs: list[Run], bench_text: str, cell_text: str, defaults: dict[str, float], jobs: int,
                loop_job) -> tuple[dict[str, list[Sample]], dict]:
    """Every run's samples, its chunks spread over `jobs` mismatch workers, and the loop point."""
    decks = {}
    for run in runs:
        folder = WORK / run.name
        folder.mkdir(parents=True)
        text, _ = frozen_bench(bench_text, run.caps)
        (folder / "ci_sigma.sp").write_text(text)
        (folder / "sa_ci_cell.spice").write_text(frozen_cell(cell_text, set(run.keep)))
        decks[run.name] = ngspice.split_deck(text, f"{run.name}/ci_sigma.sp")

    def chunk(run: Run, index: int, ks: list[int], stop) -> tuple[str, list[tuple[int, Sample]]]:
        folder = WORK / run.name
        out = []
        with ngspice.Worker(point(run.corner), decks[run.name], [folder / "sa_ci_cell.spice"],
                            folder / f"worker{index}", defaults, mismatch=True) as worker:
            for k in ks:
                if stop.is_set():
                    break
                found = worker.sample(k, names=FIGURES, label=run.name)
                out.append((k, reduced(found, f"{run.name} sample {k}")))
        print(f"{run.name}: samples {' '.join(str(k) for k, _ in out)} done", file=sys.stderr, flush=True)
        return run.name, out

    tasks = [lambda stop: loop_job()]
    for run in runs:
        parts = min(jobs, run.count)
        tasks += [partial(chunk, run, j, list(range(j, run.count, parts))) for j in range(parts)]
    results = ngspice.first_failure(tasks, jobs)

    found: dict[str, dict[int, Sample]] = {run.name: {} for run in runs}
    for name, pairs in results[1:]:
        found[name].update(pairs)
    out = {}
    for run in runs:
        if sorted(found[run.name]) != list(range(run.count)):
            raise BreakdownError(f"{run.name}: samples {sorted(found[run.name])}, not 0 to {run.count - 1}")
        out[run.name] = [found[run.name][k] for k in range(run.count)]
    return out, results[0]


def loop_point(bench_text: str, cell: Path, m_ci: Device, defaults: dict[str, float]) -> dict:
    """Nominal runs at tt with I_ci at the bench's value and 10 % either side."""
    deck = ngspice.split_deck(bench_text, BENCH)
    text = "\n".join([deck.title, deck.circuit, TWIN.format(w=m_ci.w, l=m_ci.l), ".control", LOOP_CONTROL,
                      ".endc", ".end"]) + "\n"
    (WORK / "loop_point.sp").write_text(text)
    loop = ngspice.split_deck(text, "loop_point.sp")
    ibias = defaults["ibias"]
    out = {}
    with ngspice.Worker(point(TYPICAL), loop, [cell], WORK / "loop_point", defaults) as worker:
        for label, value in (("nominal", ibias), ("low", ibias * (1 - IBIAS_SPAN)), ("high", ibias * (1 + IBIAS_SPAN))):
            found = worker.evaluate({"ibias": value}, LOOP_FIGURES, label=f"ibias {label}")
            for name in ("loop_step_mv", "delay_ns", "v_off_mv"):
                if len(found[name]) != STEPS:
                    raise BreakdownError(f"loop point, ibias {label}: {name} printed {len(found[name])} times")
            out[label] = found
    return out


@dataclass(frozen=True)
class Hand:
    i_ci: float
    gm_id: float
    gms_id: float
    t_d: float
    exponent: float
    c_ci: float
    v_off: float
    v_os: float
    v_os_hand: float
    sigma_vth: float
    gain: float

    @property
    def share(self) -> float:
        return self.gain * self.sigma_vth / self.v_off


def hand_share(runs: dict, m_ci: Device, params: dict[str, float]) -> Hand:
    nominal = runs["nominal"]
    i_ci = nominal["mci_id_ua"][0] * 1e-6
    gm_id, gms_id = nominal["mci_gm_id"][0], nominal["mci_gms_id"][0]
    t_d = mean(nominal["delay_ns"]) * 1e-9
    span = math.log((1 + IBIAS_SPAN) / (1 - IBIAS_SPAN))
    exponent = -math.log(mean(runs["high"]["delay_ns"]) / mean(runs["low"]["delay_ns"])) / span
    v_off = mean(nominal["v_off_mv"]) / 1000
    c_t = eq.mim_cap(params["cap_ct"], params["cap_ct"])
    c_ci = mean(nominal["loop_step_mv"]) / 1000 * c_t / v_off
    gain = eq.overshoot_vth_gain(i_ci, c_ci, t_d, 1 / gms_id, gm_id, exponent)
    return Hand(i_ci, gm_id, gms_id, t_d, exponent, c_ci, v_off, v_off - params["vlsbc"],
                eq.overshoot(i_ci, c_ci, t_d, 1 / gms_id), eq.nfet_vth_sigma(m_ci.w, m_ci.l), gain)


def relative(values: list[float]) -> float:
    try:
        return samples.summary(values).relative
    except sim.SimError as e:
        raise BreakdownError(str(e)) from e


# Report
def report(args, provenance: str, netlist: dict, groups: dict[str, tuple[str, ...]],
           placed: dict[str, list[Device]], bank: int, results: dict[str, list[Sample]], hand: Hand,
           runs_of: dict[str, str]) -> tuple[list[str], bool]:
    def share(run: str) -> tuple[float, float]:
        values = results[run]
        return relative([s.step_mv for s in values]), relative([s.off_mv for s in values])

    def pairs(names) -> str:
        return ", ".join(f"{name} = {' '.join(d.name for d in placed[name])}" for name in names)

    whole_step, whole_off = share("whole_tt")
    rss = math.sqrt(sum(share(runs_of[group])[0] ** 2 for group in groups))
    ratio = rss / whole_step
    agrees = abs(ratio - 1) <= AGREEMENT
    frozen = [s.step_mv for s in results["frozen"]]
    simulated = share(runs_of["M_ci"])[0]
    whole_sigma = samples.summary([s.step_mv for s in results["whole_tt"]]).sigma
    departures = [sum(results[runs_of[group]][k].step_mv - frozen[0] for group in groups)
                  - (results["whole_tt"][k].step_mv - frozen[0]) for k in range(args.samples)]
    residual = math.sqrt(mean([d * d for d in departures]))
    last = args.samples - 1

    L = ["# The CI step's mismatch by device group: generated by scripts/mismatch_breakdown.py; do not edit.", "",
         f"{provenance}. Command: `python3 scripts/mismatch_breakdown.py --jobs {args.jobs} "
         f"--samples {args.samples}`.",
         f"Deck: {BENCH} (4 CI steps) on the extracted sa_ci_cell, "
         f"{netlist['path']} (sha256 {netlist['sha']}, written {netlist['time']}), {netlist['devices']} devices "
         f"and {netlist['parasitics']} parasitic elements. Each run takes {args.samples} mismatch samples, sample k "
         f"drawn by `setseed {ngspice.SEED_BASE} + k` for k = 0 to {last}, so every run sees the same draws. "
         f"The bias banks carry no mismatch in any run ({FROZEN} on the {bank} device lines of their subcircuit); "
         "their share is in runs/bias_share.md.",
         "",
         "A group's run keeps the mismatch of that group alone. Every other kit instance gets `mult=1e12`: the "
         "kit's models divide the mismatch term by sqrt(l w mult) but do not pass mult on to the device, so the "
         "instance keeps its size and loses its mismatch. This is a trick for this study and never goes into a "
         "signed-off deck. The whole run keeps every cell device and the capacitors with their mismatch. With "
         f"every device frozen, samples 0 and 1 gave steps of {frozen[0]:.4f} and {frozen[1]:.4f} mV.", "",
         f"## By device group, {TYPICAL}",
         "Each extracted device is placed by its model and terminals on the schematic instance that has the "
         "same ones. The capacitors are C_az in the cell and the bench's C_T (XCT) and C_ci (XCCI).", "",
         "| group | schematic = extracted | step sigma/mean | V_ci at SW1-off sigma/mean |",
         "|---|---|---|---|"]
    beyond = []
    for group, members in groups.items():
        step, off = share(runs_of[group])
        names = pairs(members) + (", XCT, XCCI (bench)" if group == "capacitors" else "")
        L.append(f"| {group} | {names} | {step:.3%} | {off:.3%} |")
        if group != "capacitors" and step > 2 * off:
            beyond.append(group)
        if group == "switches":
            for label, name in SWITCHES.items():
                step, off = share(runs_of[label])
                L.append(f"| {label} alone | {pairs([name])} | {step:.3%} | {off:.3%} |")
    L += [f"| root-sum-square of the {len(groups)} groups | | {rss:.3%} | |",
          f"| whole run | every cell device, C_T and C_ci | {whole_step:.3%} | {whole_off:.3%} |", "",
          f"The root-sum-square is {ratio:.3f} times the whole run's sigma. The two must agree within "
          f"{AGREEMENT:.0%}, and they {'do' if agrees else 'do not'}. Sample by sample, the sum of the groups' "
          f"departures from the frozen step differs from the whole run's departure by {residual:.4f} mV rms "
          f"({residual / whole_sigma:.0%} of the whole run's sigma).", ""]
    if beyond:
        names = beyond[0] if len(beyond) == 1 else ", ".join(beyond[:-1]) + " and " + beyond[-1]
        L += [f"{names[0].upper() + names[1:]} {'moves' if len(beyond) == 1 else 'move'} the step more than twice as much as V_ci at "
              "SW1-off: the mismatch changes the charge that V_top gives up at a given V_ci at SW1-off, outside "
              "the comparator's loop. The capacitors act on C_ci / C_T directly.", ""]
    L += ["## Charge time and the slow corner",
          f"Whole runs. A sample's charge time is the longest of its {STEPS} steps, against the {CI_PHASE_NS:g} ns "
          "CI phase (design review R16).", "",
          "| corner | mean step (mV) | step sigma/mean | V_ci at SW1-off (mV) | charge time (ns) | sigma (ns) "
          f"| longest (ns) | mean + {TAIL_SIGMAS:g} sigma (ns) |", "|---|---|---|---|---|---|---|---|"]
    for corner, run in ((TYPICAL, "whole_tt"), (SLOW, "whole_ss")):
        step = samples.summary([s.step_mv for s in results[run]])
        off = samples.summary([s.off_mv for s in results[run]])
        charge = samples.summary([s.charge_ns for s in results[run]])
        tail = charge.mean + TAIL_SIGMAS * charge.sigma
        L.append(f"| {corner} | {step.mean:.3f} | {step.relative:.3%} | {off.mean:.2f} | {charge.mean:.2f} | "
                 f"{charge.sigma:.2f} | {charge.high:.2f} | {tail:.2f}{'' if tail <= CI_PHASE_NS else ', past the phase'} |")

    factor = hand.share / simulated
    L += ["", "## M_ci by hand",
          f"M_ci's operating point comes from build/study/mismatch_breakdown/loop_point.sp: {BENCH} at {TYPICAL} on "
          "the extracted cell without mismatch, with a twin of M_ci at V_ci = V_lsbc whose drain sits on VXT. "
          "The loop delay runs from V_ci crossing V_lsbc to TCI at vdd/2, and its exponent b (t_d ~ I_ci^-b) "
          f"comes from runs with ibias {IBIAS_SPAN:.0%} either side. C_ci is the step times C_T over V_ci at "
          "SW1-off, so it holds the extracted node. The hand share is |dV_os/dV_th| sigma(V_th) / V_ci at SW1-off "
          "(equations.overshoot_vth_gain and nfet_vth_sigma).", "",
          "| quantity | value |", "|---|---|",
          f"| I_ci | {hand.i_ci * 1e6:.4g} uA |",
          f"| g_m / I_D, (g_m + g_mb) / I_D | {hand.gm_id:.2f}, {hand.gms_id:.2f} /V |",
          f"| loop delay t_d, exponent b | {hand.t_d * 1e9:.3f} ns, {hand.exponent:.3f} |",
          f"| C_ci (extracted node) | {hand.c_ci * 1e15:.2f} fF |",
          f"| V_ci at SW1-off, V_os | {hand.v_off * 1e3:.2f} mV, {hand.v_os * 1e3:.2f} mV (hand {hand.v_os_hand * 1e3:.2f} mV) |",
          f"| sigma(V_th) of M_ci, {placed['XMCI'][0].w:g}/{placed['XMCI'][0].l:g} um | {hand.sigma_vth * 1e3:.2f} mV |",
          f"| dV_os / dV_th | {hand.gain:.4f} |",
          f"| M_ci's share, hand | {hand.share:.3%} |",
          f"| M_ci's share, simulated | {simulated:.3%} |",
          f"| hand / simulated | {factor:.2f} |", ""]
    if factor > 2 or factor < 0.5:
        L.append(f"The hand figure is {factor:.2f} times the simulated one, more than a factor of 2 apart, so the "
                 "hand model of M_ci's share does not hold at this point.")
    else:
        L.append(f"The hand figure is {factor:.2f} times the simulated one, within a factor of 2.")
    return L, agrees


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=6)
    ap.add_argument("--samples", type=int, default=40)
    ap.add_argument("--out", default="runs/mismatch_breakdown.md")
    args = ap.parse_args()
    if args.jobs < 1 or args.samples < 2:
        raise BreakdownError(f"--jobs {args.jobs}, --samples {args.samples}: at least one job and two samples")

    # extracted netlist
    if not EXTRACTED.is_file():
        raise BreakdownError(f"no {EXTRACTED}: run `signoff run signoff/column_adc.toml --only pex`")
    if not GDS.is_file():
        raise BreakdownError(f"no {GDS}: the layout is not built")
    if EXTRACTED.stat().st_mtime <= GDS.stat().st_mtime:
        raise BreakdownError(f"{EXTRACTED} is older than {GDS}: run `signoff run signoff/column_adc.toml --only pex`")
    provenance = reports.commit(ROOT, WATCHED)
    inputs = {path: path.read_text() for path in (ROOT / BENCH, SCHEMATIC, EXTRACTED)}
    cell_text = inputs[EXTRACTED]
    stamp = datetime.fromtimestamp(EXTRACTED.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    # device mapping
    schematic, _ = cell_devices(inputs[SCHEMATIC], str(SCHEMATIC.relative_to(ROOT)))
    extracted, parasitics = cell_devices(cell_text, str(EXTRACTED.relative_to(ROOT)))
    placed = place(schematic, extracted)
    members = cell_groups(schematic)
    groups = group_devices(members, placed)

    bench_text = inputs[ROOT / BENCH]
    _, bank = frozen_bench(bench_text, False)
    defaults = bench.bench_params(bench_text)
    everything = frozenset(device.name for device in extracted)
    runs = [Run("whole_tt", TYPICAL, everything, True, args.samples),
            Run("whole_ss", SLOW, everything, True, args.samples)]
    runs_of = {}
    for group, found in groups.items():
        name = "group_" + "".join(ch for ch in group.lower() if ch.isalnum())
        runs.append(Run(name, TYPICAL, frozenset(d.name for d in found), group == "capacitors", args.samples))
        runs_of[group] = name
    for label, instance in SWITCHES.items():
        name = f"alone_{label.lower()}"
        runs.append(Run(name, TYPICAL, frozenset(d.name for d in placed[instance]), False, args.samples))
        runs_of[label] = name
    runs.append(Run("frozen", TYPICAL, frozenset(), False, 2))

    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    cell_copy = WORK / "sa_ci_cell.spice"
    cell_copy.write_text(cell_text)
    m_ci = placed["XMCI"][0]
    results, loop = monte_carlo(runs, bench_text, cell_text, defaults, args.jobs,
                                lambda: loop_point(bench_text, cell_copy, m_ci, defaults))
    hand = hand_share(loop, m_ci, defaults)

    whole_sigma = samples.summary([s.step_mv for s in results["whole_tt"]]).sigma
    frozen = [s.step_mv for s in results["frozen"]]
    if abs(frozen[0] - frozen[1]) > 0.01 * whole_sigma:
        raise BreakdownError(f"with every device frozen the step still moves ({frozen[0]} and {frozen[1]} mV): "
                             "a device escapes the mult trick")

    netlist = {"path": str(EXTRACTED.relative_to(ROOT)), "sha": hashlib.sha256(cell_text.encode()).hexdigest()[:12],
               "time": stamp, "devices": len(extracted), "parasitics": parasitics}
    # Others edit the decks meanwhile. A run whose inputs moved under it would name the wrong
    # commit, so it fails.
    moved = [str(path.relative_to(ROOT)) for path, text in inputs.items() if path.read_text() != text]
    if moved:
        raise BreakdownError(f"{', '.join(moved)} changed during the run: run it again")
    lines, agrees = report(args, provenance, netlist, members, placed, bank, results, hand, runs_of)
    reports.write(ROOT / args.out, lines)
    if not agrees:
        print(f"the root-sum-square of the groups and the whole run disagree by more than {AGREEMENT:.0%}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BreakdownError, ngspice.WorkerError, sim.SimError, ValueError) as e:
        print(f"mismatch_breakdown: {e}", file=sys.stderr)
        sys.exit(2)
