"""Templates -> numeric netlists (for LVS), parametric netlists (for the corner workers) and layout/params.tcl."""
from __future__ import annotations

import math
import re
import tempfile
import tomllib
from pathlib import Path
from typing import Callable

from spicelib import SpiceEditor

BRACE = re.compile(r"\{([^{}]*)\}")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
WRAPPER_TITLE = "* sizer: template wrapped for SpiceEditor"
GENERATOR = "sizer netlists (src/sizer/netlists.py)"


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


def _is_comment(line: str) -> bool:
    return line.lstrip().startswith("*")


def _check_text(template: str, where: str) -> None:
    """What SpiceEditor cannot report clearly: unbalanced braces and a stray .end."""
    for lineno, line in enumerate(template.splitlines(), 1):
        if _is_comment(line):
            continue
        if line.count("{") != line.count("}"):
            raise NetlistError(f"{where}:{lineno}: unbalanced braces: {line.strip()}")
        # SpiceEditor silently drops every line after an .end
        if line.split() and line.split()[0].lower() == ".end":
            raise NetlistError(f"{where}:{lineno}: .end in a template")


def _reference_lines(template: str) -> dict[tuple[str, ...], int]:
    """Line number of each instance, keyed by its enclosing subcircuits and its name (upper case)."""
    lines: dict[tuple[str, ...], int] = {}
    nesting: list[str] = []
    for lineno, line in enumerate(template.splitlines(), 1):
        words = line.split()
        if not words or _is_comment(line) or words[0].startswith("+"):
            continue
        first = words[0].upper()
        if first == ".SUBCKT" and len(words) > 1:
            nesting.append(words[1].upper())
        elif first == ".ENDS" and nesting:
            nesting.pop()
        elif not first.startswith("."):
            lines.setdefault((*nesting, first), lineno)
    return lines


def _circuits(circuit, path: tuple[str, ...] = ()):
    """The circuit and every subcircuit in it, depth first, with the path of names."""
    yield path, circuit
    for name in circuit.get_subcircuit_names():
        yield from _circuits(circuit.get_subcircuit_named(name), (*path, name.upper()))


def _edit(template: str, where: str, edit: Callable[[SpiceEditor], None]) -> str:
    """Run `edit` on the template wrapped as a whole deck, and return the edited template."""
    body = template if template.endswith("\n") or not template else template + "\n"
    with tempfile.TemporaryDirectory(prefix="sizer-netlists-") as folder:
        wrapped = Path(folder) / "wrapped.spice"
        edited = Path(folder) / "edited.spice"
        wrapped.write_text(f"{WRAPPER_TITLE}\n{body}.end\n")
        try:
            editor = SpiceEditor(wrapped, encoding="utf-8")
            edit(editor)
            editor.save_netlist(edited)
        except NetlistError:
            raise
        except Exception as e:
            raise NetlistError(f"{where}: SpiceEditor cannot edit it: {type(e).__name__}: {e}") from e
        lines = edited.read_text().splitlines()

    # strip the wrapper
    if len(lines) < 2 or lines[0] != WRAPPER_TITLE or lines[-1].strip().lower() != ".end":
        raise NetlistError(f"{where}: SpiceEditor did not keep the title line and .end of the wrapper")
    return "".join(line + "\n" for line in lines[1:-1])


def _replace_sizes(editor: SpiceEditor, template: str, params: dict[str, float], where: str) -> set[str]:
    """Put its number in place of every {name} in an instance parameter; return the names."""
    lines = _reference_lines(template)
    used: set[str] = set()
    for path, circuit in _circuits(editor):
        for reference in circuit.get_components():
            lineno = lines.get((*path, reference.upper()))
            at = f"{where}:{lineno}" if lineno else f"{where}: {reference}"
            for key, value in circuit.get_component_parameters(reference).items():
                value = str(value)
                if "{" not in value:
                    continue
                m = BRACE.fullmatch(value.strip())
                name = m.group(1).strip() if m else value
                if not m or not NAME.match(name):
                    raise NetlistError(f"{at}: '{value}' is not a parameter name")
                if name not in params:
                    raise NetlistError(f"{at}: parameter '{name}' has no value in the sizes file")
                used.add(name)
                # SpiceEditor reports an element's value (R1 a b {r1}) under the key Value
                if key == "Value":
                    circuit.set_component_value(reference, number(params[name]))
                else:
                    circuit.set_component_parameters(reference, **{key: number(params[name])})
    return used


def render(template: str, params: dict[str, float], where: str = "template") -> tuple[str, set[str]]:
    """Return the template with every {name} replaced, and the names used."""
    _check_text(template, where)
    used: set[str] = set()

    def replace(editor: SpiceEditor) -> None:
        used.update(_replace_sizes(editor, template, params, where))

    text = _edit(template, where, replace)

    # a brace outside an instance parameter (.param line, inline comment) is not seen by SpiceEditor
    for line in text.splitlines():
        if not _is_comment(line) and "{" in line:
            raise NetlistError(f"{where}: brace left in the netlist: {line.strip()}")
    return text, used


def _parametric(template: str, params: dict[str, float], where: str) -> tuple[str, set[str]]:
    _, used = render(template, params, where)

    def declare(editor: SpiceEditor) -> None:
        for name in sorted(used):
            editor.set_parameter(name, number(params[name]))

    lines = _edit(template, where, declare).splitlines()

    # SpiceEditor adds each .param two lines before the end of the deck, which is ahead of the
    # subcircuit only when the template holds one subcircuit and nothing after it. We move the
    # new lines ahead of the first statement, and drop the "; Batch instruction" it appends.
    own = {line.strip() for line in template.splitlines()}
    added = [line for line in lines if line.strip() not in own and re.match(r"\.param\s", line, re.IGNORECASE)]
    names = sorted(re.match(r"\.param\s+(\w+)", line, re.IGNORECASE).group(1) for line in added)
    if names != sorted(used):
        raise NetlistError(f"{where}: SpiceEditor added .param lines for {', '.join(names) or 'nothing'}, "
                           f"not for {', '.join(sorted(used))}")
    rest = [line for line in lines if line not in added]
    first = next((i for i, line in enumerate(rest) if line.strip() and not _is_comment(line)), len(rest))
    declared = [line.split(";")[0].rstrip() for line in added]
    return "".join(line + "\n" for line in rest[:first] + declared + rest[first:]), used


def parametric(template: str, params: dict[str, float], where: str = "template") -> str:
    """The template with its braces kept and one .param line for each size it uses."""
    return _parametric(template, params, where)[0]


def _cell_template(root: Path, cell: str, sizes: dict[str, dict[str, float]], sizes_path: Path) -> tuple[str, str]:
    tpath = root / "templates" / f"{cell}.spice"
    if not tpath.is_file():
        raise NetlistError(f"{tpath}: template missing")
    if cell not in sizes:
        raise NetlistError(f"{sizes_path}: no [{cell}] section")
    return tpath.read_text(), str(tpath.relative_to(root))


def _check_unused(cell: str, sizes: dict[str, float], used: set[str], sizes_path: Path) -> None:
    unused = sorted(set(sizes) - used)
    if unused:
        raise NetlistError(f"{sizes_path}: [{cell}] sets {', '.join(unused)}, which templates/{cell}.spice never uses")


def build(root: Path, cells: list[str], generator: str = GENERATOR) -> list[Path]:
    """Write netlist/{cell}.spice for each cell and layout/params.tcl; return the files written."""
    root = Path(root)
    sizes_path = root / "sizing" / "column_adc.sizes.toml"
    sizes = read_sizes(sizes_path)
    written: list[Path] = []
    tcl = [header(generator, ["sizing/column_adc.sizes.toml"], "#").rstrip("\n")]
    for cell in cells:
        template, where = _cell_template(root, cell, sizes, sizes_path)
        text, used = render(template, sizes[cell], where=where)
        _check_unused(cell, sizes[cell], used, sizes_path)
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


def write_parametric(root: Path, cells: list[str], out_dir: Path | None = None,
                     generator: str = GENERATOR) -> list[Path]:
    """Write build/netlists/{cell}.spice (or out_dir/{cell}.spice) for each cell; return the files written."""
    root = Path(root)
    out_dir = Path(out_dir) if out_dir is not None else root / "build" / "netlists"
    if out_dir.resolve().is_relative_to((root / "netlist").resolve()):
        raise NetlistError(f"{out_dir}: netlist/ holds the numeric netlists that LVS reads")
    sizes_path = root / "sizing" / "column_adc.sizes.toml"
    sizes = read_sizes(sizes_path)
    written: list[Path] = []
    # .param names are global in a deck, so a name that two cells declare would give one cell the
    # other's size without a word from ngspice
    owner: dict[str, str] = {}
    texts = {}
    for cell in cells:
        template, where = _cell_template(root, cell, sizes, sizes_path)
        text, used = _parametric(template, sizes[cell], where)
        _check_unused(cell, sizes[cell], used, sizes_path)
        for name in sorted(used):
            if name in owner:
                raise NetlistError(f"{sizes_path}: [{owner[name]}] and [{cell}] both set {name}, "
                                   "and a deck holds one .param of each name")
            owner[name] = cell
        texts[cell] = text
    # every cell checked before anything is written
    for cell, text in texts.items():
        out = out_dir / f"{cell}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(header(generator, [f"templates/{cell}.spice", "sizing/column_adc.sizes.toml"]) + text)
        written.append(out)
    return written
