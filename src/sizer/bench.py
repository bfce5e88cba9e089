"""Run one bench deck at one corner on the schematic netlists."""
from __future__ import annotations

import re
from pathlib import Path

from . import netlists, sim

CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(-?\d+)C_(\d)v(\d\d)$")


def parse_corner(name: str) -> tuple[str, float, float]:
    """'ss_0C_1v62' -> ('ss', 0.0, 1.62)."""
    m = CORNER.match(name)
    if not m:
        raise sim.SimError(f"corner '{name}' is not of the form tt_27C_1v80")
    return m.group(1), float(m.group(2)), float(f"{m.group(3)}.{m.group(4)}")


def bench_params(bench_text: str) -> dict[str, float]:
    """The bench's own `.param name = number` lines."""
    out: dict[str, float] = {}
    for line in bench_text.splitlines():
        m = re.match(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)\s*$", line.strip())
        if m:
            scale = {"": 1, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, "f": 1e-15}.get(m.group(3).lower())
            if scale is None:
                raise sim.SimError(f"bench .param {m.group(1)}: unknown suffix '{m.group(3)}'")
            out[m.group(1)] = float(m.group(2)) * scale
    return out


# Deck parameters that copy a size of sa_ci_cell: the bias generator's replicas
REPLICAS = {"rep_ci_w": "mci_w", "rep_ci_l": "mci_l", "rep_n_w": "n1_w", "rep_n_l": "n1_l",
            "rep_cas_w": "mcas_w", "rep_cas_l": "mcas_l"}


def sizes(root: Path, cell: str) -> dict[str, float]:
    """The chosen sizes of one cell, read and checked by the netlist generator's reader."""
    return netlists.read_sizes(Path(root) / "sizing" / "column_adc.sizes.toml")[cell]


def run_bench(root: Path, bench: str, corner: str, workdir: Path, cells: list[str],
              names: list[str] | None = None, netlists: list[Path] | None = None,
              extra: str = "") -> dict[str, list[float]]:
    process, temp, vdd = parse_corner(corner)
    root = Path(root)
    text = (root / "benches" / f"{bench}.sp").read_text()
    nets = netlists or [root / "netlist" / f"{c}.spice" for c in cells]
    deck = sim.assemble(text, nets, process, temp, vdd, extra=extra)
    out = sim.run(deck, Path(workdir), name=f"{bench}_{corner}")
    return sim.parse_figures(out, names)


PROBE = re.compile(r"\b([vViI])\(([^()]+)\)")


def probes(bench_text: str) -> set[str]:
    """Every net or source that a deck probes with v(...) or i(...), comments left out."""
    found: set[str] = set()
    for line in bench_text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split(";", 1)[0]
        for m in PROBE.finditer(s):
            for name in m.group(2).split(","):
                found.add(name.strip())
    return found


def instanced(bench_text: str, cells: list[str]) -> list[str]:
    """The cells of `cells` that a deck instantiates, in the order given."""
    used = set()
    joined: list[str] = []
    for line in bench_text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split(";", 1)[0].split()
        if words and words[0][0] in "xX":
            used.update(w for w in words[1:] if "=" not in w)
    return [c for c in cells if c in used]


def needed(root: Path, bench_text: str, cells: list[str]) -> list[str]:
    """The cells of `cells` that a deck instantiates, with the cells that their templates
    instantiate in turn (column_adc holds the other four), in the order given."""
    found: set[str] = set()
    texts = [bench_text]
    while texts:
        for cell in instanced(texts.pop(), cells):
            if cell not in found:
                found.add(cell)
                template = Path(root) / "templates" / f"{cell}.spice"
                if not template.is_file():
                    raise sim.SimError(f"{template}: template missing")
                texts.append(template.read_text())
    return [c for c in cells if c in found]


def inner_probes(bench_text: str) -> list[str]:
    """Probes of nets inside an instance (x1.n): under a layout fault signoff reaches only
    nets labelled in the top cell, so a row's deck must probe none (design review R1)."""
    return sorted(p for p in probes(bench_text) if "." in p or ":" in p)


def replace_once(text: str, old: str, new: str, where: str = "deck") -> str:
    """Replace a line of a deck that must occur exactly once."""
    count = text.count(old)
    if count != 1:
        raise sim.SimError(f"{where}: expected one '{old}', found {count}")
    return text.replace(old, new)


TRAN = re.compile(r"^tran (\S+) (\d+)n(.*)$", re.MULTILINE)


STEPS = re.compile(r"^let steps = (\d+)$", re.MULTILINE)


def stretched(text: str, steps: int, where: str = "benches/ci_steps.sp") -> str:
    """A CI-step deck run for `steps` steps instead of its own count: the loop count, the
    transient's stop time and the current window follow."""
    if steps < 1:
        raise sim.SimError(f"{where}: {steps} steps")
    counts = STEPS.findall(text)
    if len(counts) != 1:
        raise sim.SimError(f"{where}: expected one 'let steps = N', found {len(counts)}")
    # the transient runs 10 ns past the last cycle, so that its CLK_CI fall lies inside
    own, stop = 200 + 50 * int(counts[0]), 200 + 50 * steps
    text = STEPS.sub(f"let steps = {steps}", text)
    found = TRAN.findall(text)
    if len(found) != 1:
        raise sim.SimError(f"{where}: expected one tran line, found {len(found)}")
    if int(found[0][1]) != own + 10:
        raise sim.SimError(f"{where}: the tran stops at {found[0][1]} ns, not at {own + 10} ns for {counts[0]} steps")
    text = TRAN.sub(lambda m: f"tran {m.group(1)} {stop + 10}n{m.group(3)}", text)
    window = f"from=200n to={own}n"
    if window not in text:
        raise sim.SimError(f"{where}: no current window '{window}'")
    return text.replace(window, f"from=200n to={stop}n")


# Benches at every corner through the corner workers
EXTRACTED = Path("build") / "signoff" / "column_adc" / "netlists"


def cell_netlists(root: Path, cells: list[str], kind: str) -> list[Path]:
    """The cells' netlists: netlist/ (schematic) or what signoff last extracted."""
    root = Path(root)
    if kind == "schematic":
        folder = root / "netlist"
    elif kind == "extracted":
        folder = root / EXTRACTED
    else:
        raise sim.SimError(f"netlist '{kind}': schematic or extracted")
    paths = [folder / f"{c}.spice" for c in cells]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        hint = " (run signoff first)" if kind == "extracted" else " (run make netlists)"
        raise sim.SimError(f"no {kind} netlist {missing[0]}{hint}")
    return paths


def run_corners(root: Path, name: str, points: list, cells: list[str], kind: str = "schematic",
                active: int | None = None, run: str | None = None, samples: int = 0,
                mismatch_point=None, candidate: dict[str, float] | None = None,
                extraction: Path | None = None) -> tuple[dict, list, int]:
    """Figures of bench `name` at every point, from one worker (one model load) a corner, and
    `samples` mismatch samples from one more worker at mismatch_point. Returns the figures by
    corner, the samples and the number of model loads.

    On the schematic the cells come as parametric netlists, so a candidate may set any size of
    the sizes file and any .param of the deck. "annotated" is the parametric netlist with the
    wiring and diffusion of an extraction (by default signoff's last). Extracted netlists have
    fixed sizes."""
    from . import ngspice

    root = Path(root)
    path = root / "benches" / f"{name}.sp"
    if not path.is_file():
        raise sim.SimError(f"{path}: no such bench")
    text = path.read_text()
    deck = ngspice.split_deck(text, f"benches/{name}.sp")
    folder = root / "build" / "runs" / (run or f"bench_{name}_{kind}")
    if samples and mismatch_point is None:
        raise sim.SimError("samples need a corner for the mismatch worker")
    defaults = bench_params(text)
    if kind == "schematic":
        nets = netlists.write_parametric(root, cells, folder / "netlists")
        for cell in cells:
            defaults.update(sizes(root, cell))
    elif kind == "annotated":
        from . import annotate

        if len(cells) != 1:
            raise sim.SimError(f"annotated netlists are written for one cell, not {', '.join(cells)}")
        source = extraction or annotate.default_extraction(root, cells[0])
        try:
            nets = [annotate.write(root, cells[0], source, folder / "netlists")[0]]
        except annotate.AnnotateError as e:
            raise sim.SimError(str(e)) from e
        defaults.update(sizes(root, cells[0]))
    else:
        nets = cell_netlists(root, cells, kind)
    with ngspice.CornerPool(points, deck, nets, folder, defaults, active,
                            mismatch_point if samples else None) as pool:
        figures = pool.evaluate(candidate or {}, label="given" if candidate else "committed sizes")
        drawn = pool.samples(samples, candidate, label="given" if candidate else "committed sizes") if samples else []
        return figures, drawn, pool.model_loads


def mismatch_table(name: str, samples: list[dict[str, list[float]]], rows: list) -> list[str]:
    """The statistic of every sampled row of this bench, one value of its figure a sample."""
    from . import samples as mc

    lines = ["| row | figure | samples | mean | sigma | statistic | limit |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        bench_name, figure = row.figure.split(".", 1)
        if bench_name != name or row.samples is None:
            continue
        values = []
        for k, figures in enumerate(samples):
            got = figures.get(figure)
            if got is None or len(got) != 1:
                raise sim.SimError(f"{name} sample {k}: {figure} printed {len(got or [])} times, a statistic needs one")
            values.append(got[0])
        s = mc.summary(values)
        try:
            judged = mc.statistic(row.statistic, values)
        except sim.SimError as e:
            raise sim.SimError(f"row {row.name}: {e}") from e
        limit = " ".join(f"{k} {v:g}" for k, v in (("min", row.min), ("max", row.max)) if v is not None)
        shown = " to ".join(f"{v:.5g}" for v in judged)
        lines.append(f"| {row.name} | {figure} | {s.count} | {s.mean:.5g} | {s.sigma:.4g} | "
                     f"{row.statistic} {shown} | {limit} |")
    return lines


def corner_table(name: str, figures: dict[str, dict[str, list[float]]], shown: list[str],
                 rows: list) -> list[str]:
    """A line a corner, then the worst case of each shown figure with its corner. A figure that
    a spec row judges takes the row's sense; any other gets its greatest and least."""
    from . import aggregate

    corners = list(figures)
    for corner in corners:
        missing = [f for f in shown if f not in figures[corner]]
        if missing:
            raise sim.SimError(f"{name} at {corner}: figure {missing[0]} was not printed")

    def cell(values: list[float]) -> str:
        if len(values) == 1:
            return f"{values[0]:.5g}"
        return f"{min(values):.5g}..{max(values):.5g}"

    lines = ["| corner | " + " | ".join(shown) + " |", "|---" * (len(shown) + 1) + "|"]
    for corner in corners:
        lines.append(f"| {corner} | " + " | ".join(cell(figures[corner][f]) for f in shown) + " |")

    lines += ["", "| figure | worst | corner | judged by |", "|---|---|---|---|"]
    # a Monte Carlo row judges a statistic over samples, never the values at a corner
    judged = {row.figure.split(".", 1)[1]: row for row in rows
              if row.figure.split(".", 1)[0] == name and row.samples is None}
    for f in shown:
        by_corner = {c: figures[c][f] for c in corners}
        row = judged.get(f)
        if row is not None:
            w = aggregate.worst(row, by_corner, corners)
            lines.append(f"| {f} | {w.value:.5g} | {w.corner} | row {row.name} (margin {w.margin:+.3f}) |")
            continue
        high = max(corners, key=lambda c: max(by_corner[c]))
        low = min(corners, key=lambda c: min(by_corner[c]))
        lines.append(f"| {f} | max {max(by_corner[high]):.5g} | {high} | no corner row |")
        lines.append(f"| {f} | min {min(by_corner[low]):.5g} | {low} | no corner row |")
    return lines


# ci_sigma for the optimiser: each bias bank as one frozen device
FROZEN_BANKS = [
    ("XRN VBNR VBNR VSS VSS bank100 w={rep_n_w} l={rep_n_l}", "IBN VSUPB VBNR {100 * ibn}"),
    ("XRB VBIASR VBIASR VLSBC VSS bank100 w={rep_ci_w} l={rep_ci_l}", "IBB VSUPB VBIASR {100 * ibias}"),
    ("XRC VCASR VCASR VXT VSS bank100 w={rep_cas_w} l={rep_cas_l}", "ICB VSUPB VCASR {100 * ibias}"),
]
BANK_CELLS = ("bank10", "bank100")
COLUMN = ("XCT", "XCCI", "XDUT")


def frozen_banks(text: str, where: str = "benches/ci_sigma.sp") -> str:
    """The ci_sigma deck with each bank of 100 replicas replaced by one replica at mult=1e12,
    fed with one replica's current. For the optimiser only, never for a signed-off deck.

    The kit's models divide the mismatch term by sqrt(l w mult) but do not pass mult on, so the
    replica keeps its size and current and the bias lines lose their own mismatch. The frozen
    device still draws, so the column must come ahead of the banks to keep its draws."""
    column: dict[str, list[int]] = {name: [] for name in COLUMN}
    banks, subcircuit = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            subcircuit = words[1] if len(words) > 1 else ""
            continue
        if words[0] == ".ends":
            subcircuit = None
            continue
        replica = subcircuit in BANK_CELLS or (subcircuit is None and any(w in BANK_CELLS for w in words))
        if replica and any(w.startswith("mult=") for w in words):
            raise sim.SimError(f"{where}:{number}: {line.split()[0]} already carries a mult")
        if subcircuit is None and words[0].upper() in column:
            column[words[0].upper()].append(number)
        elif replica and subcircuit is None:
            banks.append(number)

    if not banks:
        raise sim.SimError(f"{where}: no bias bank instance")
    for name, numbers in column.items():
        if len(numbers) != 1:
            raise sim.SimError(f"{where}: expected one {name} line, found {len(numbers)}")
        # a column device drawn after a bank would take other numbers with the bank gone
        if numbers[0] > banks[0]:
            raise sim.SimError(f"{where}:{numbers[0]}: {name} comes after the bias bank on line {banks[0]}, "
                               "so its mismatch draws would change with the frozen form")

    for instance, source in FROZEN_BANKS:
        frozen = instance.replace(" bank100 ", " sky130_fd_pr__nfet_01v8 ") + " mult=1e12"
        text = replace_once(text, instance, frozen, where)
        text = replace_once(text, source, source.replace("{100 * ", "{"), where)

    if len(banks) != len(FROZEN_BANKS):
        raise sim.SimError(f"{where}: {len(banks)} bias bank instances, the frozen form replaces {len(FROZEN_BANKS)}")
    if re.search(r"\{\s*100\s*\*", text):
        raise sim.SimError(f"{where}: a bank current '{{100 * ...}}' is left after freezing")
    return text


# The optimiser's transient: a longer maximum step than the decks' own
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")


def with_max_step(text: str, step: str, where: str = "deck") -> str:
    """The deck with the maximum step of its one tran line replaced by `step`."""
    lines = [line for line in text.splitlines() if line.strip().lower().startswith("tran ")]
    if len(lines) != 1:
        raise sim.SimError(f"{where}: expected one tran line, found {len(lines)}")
    m = TRAN_LINE.match(lines[0].strip())
    if not m:
        raise sim.SimError(f"{where}: '{lines[0].strip()}' is not 'tran STEP STOP 0 MAXSTEP'")
    return replace_once(text, lines[0] + "\n", f"tran {m.group(1)} {m.group(2)} 0 {step}\n", where)
