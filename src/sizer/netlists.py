"""Templates -> numeric netlists (for LVS) and layout/params.tcl (for Magic).

A template is SPICE with parameters in braces, `w={mcas_w}`. The numeric netlist has every
brace replaced by its number from sizing/column_adc.sizes.toml; nothing else changes.
A parameter that the template uses and the sizes file lacks, a value that is not a finite
positive number, a parameter that no template uses, and an unclosed brace each fail.
"""
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

BRACE = re.compile(r"\{([^{}]*)\}")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class NetlistError(Exception):
    pass


def header(generator: str, sources: list[str], comment: str = "*") -> str:
    lines = [
        f"{comment} Generated file: do not edit. Written by {generator}",
        f"{comment} from {', '.join(sources)}.",
    ]
    return "\n".join(lines) + "\n"


def read_sizes(path: Path) -> dict[str, dict[str, float]]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as e:
        raise NetlistError(f"{path}: not TOML: {e}") from e
    except OSError as e:
        raise NetlistError(f"{path}: cannot read: {e}") from e
    sizes: dict[str, dict[str, float]] = {}
    for cell, table in data.items():
        if not isinstance(table, dict):
            raise NetlistError(f"{path}: [{cell}] is not a table")
        sizes[cell] = {}
        for key, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise NetlistError(f"{path}: {cell}.{key} = {value!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise NetlistError(f"{path}: {cell}.{key} = {value!r} is not a finite positive size")
            sizes[cell][key] = float(value)
    return sizes


def number(value: float) -> str:
    """A size in um as SPICE writes it: 0.42, 5.5, 1 (no exponent, no trailing zeros)."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text else "0"


def render(template: str, params: dict[str, float], where: str = "template") -> tuple[str, set[str]]:
    """Return the template with every {name} replaced, and the names used."""
    used: set[str] = set()
    out = []
    for lineno, line in enumerate(template.splitlines(), 1):
        if line.lstrip().startswith("*"):
            out.append(line)
            continue
        if line.count("{") != line.count("}"):
            raise NetlistError(f"{where}:{lineno}: unbalanced braces: {line.strip()}")

        def sub(m: re.Match) -> str:
            name = m.group(1).strip()
            if not NAME.match(name):
                raise NetlistError(f"{where}:{lineno}: '{{{name}}}' is not a parameter name")
            if name not in params:
                raise NetlistError(f"{where}:{lineno}: parameter '{name}' has no value in the sizes file")
            used.add(name)
            return number(params[name])

        out.append(BRACE.sub(sub, line))
    return "\n".join(out) + "\n", used


def build(root: Path, cells: list[str], generator: str = "sizer netlists (src/sizer/netlists.py)") -> list[Path]:
    """Write netlist/{cell}.spice for each cell and layout/params.tcl; return the files written."""
    root = Path(root)
    sizes_path = root / "sizing" / "column_adc.sizes.toml"
    sizes = read_sizes(sizes_path)
    written: list[Path] = []
    tcl = [header(generator, ["sizing/column_adc.sizes.toml"], "#").rstrip("\n")]
    for cell in cells:
        tpath = root / "templates" / f"{cell}.spice"
        if not tpath.is_file():
            raise NetlistError(f"{tpath}: template missing")
        if cell not in sizes:
            raise NetlistError(f"{sizes_path}: no [{cell}] section")
        text, used = render(tpath.read_text(), sizes[cell], where=str(tpath.relative_to(root)))
        unused = sorted(set(sizes[cell]) - used)
        if unused:
            raise NetlistError(f"{sizes_path}: [{cell}] sets {', '.join(unused)}, which templates/{cell}.spice never uses")
        out = root / "netlist" / f"{cell}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(header(generator, [f"templates/{cell}.spice", "sizing/column_adc.sizes.toml"]) + text)
        written.append(out)
        for key in sorted(sizes[cell]):
            tcl.append(f"set {cell}({key}) {number(sizes[cell][key])}")
    params = root / "layout" / "params.tcl"
    params.parent.mkdir(parents=True, exist_ok=True)
    params.write_text("\n".join(tcl) + "\n")
    written.append(params)
    return written
