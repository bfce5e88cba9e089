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


def stretched(text: str, steps: int, where: str = "benches/ci_steps.sp") -> str:
    """ci_steps run for `steps` CI steps instead of 8: the loop count, the transient's stop
    time and the current window follow."""
    if steps < 1:
        raise sim.SimError(f"{where}: {steps} steps")
    stop = 200 + 50 * steps
    text = replace_once(text, "let steps = 8", f"let steps = {steps}", where)
    found = TRAN.findall(text)
    if len(found) != 1:
        raise sim.SimError(f"{where}: expected one tran line, found {len(found)}")
    text = TRAN.sub(lambda m: f"tran {m.group(1)} {stop}n{m.group(3)}", text)
    if "from=200n to=600n" not in text:
        raise sim.SimError(f"{where}: no current window 'from=200n to=600n'")
    return text.replace("from=200n to=600n", f"from=200n to={stop}n")
