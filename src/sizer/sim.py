"""Plain ngspice runs: the kit's model header, deck assembly, one batch run, figure parsing."""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|could not find a valid modelname|simulation\(s\) aborted",
                   re.IGNORECASE)


class SimError(Exception):
    pass


def pdk_lib(pdk_root: str | None = None) -> Path:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SimError(f"{lib}: the kit's combined model library is missing")
    return lib


def model_header(process: str, pdk_root: str | None = None) -> str:
    """The .lib section `process` of the combined library, as its .param and .include lines.

    Loading the section's .include lines takes about 0.4 s; a `.lib` line about 9 s.
    """
    lib = pdk_lib(pdk_root)
    out: list[str] = []
    inside = False
    for line in lib.read_text().splitlines():
        s = line.strip()
        if not inside:
            if s.lower() == f".lib {process.lower()}":
                inside = True
            continue
        if s.lower().startswith(".endl"):
            break
        m = re.match(r"\.include\s+(\S+)", s, re.IGNORECASE)
        if m:
            out.append(f".include {lib.parent / m.group(1).strip(chr(34))}")
        elif s and not s.startswith("*"):
            out.append(s)
    if not inside:
        raise SimError(f"{lib}: no section '.lib {process}'")
    if not any(line.startswith(".include") for line in out):
        raise SimError(f"{lib}: section '{process}' holds no .include line")
    return "\n".join(out) + "\n"


def assemble(bench: str, netlists: list[Path], process: str, temp: float, vdd: float,
             pdk_root: str | None = None, extra: str = "") -> str:
    """A runnable deck: the bench's title, the models, the cells, .temp and .param vdd, the bench."""
    lines = bench.splitlines()
    if not lines:
        raise SimError("empty bench")
    title, body = lines[0], "\n".join(lines[1:])
    parts = [title, model_header(process, pdk_root)]
    for n in netlists:
        if not Path(n).is_file():
            raise SimError(f"{n}: netlist missing")
        parts.append(f".include {Path(n).resolve()}")
    parts.append(f".temp {temp}")
    parts.append(f".param vdd = {vdd}")
    if extra:
        parts.append(extra)
    parts.append(body)
    return "\n".join(parts) + "\n"


def run(deck: str, workdir: Path, name: str = "deck", timeout_s: float = 600) -> str:
    """Run ngspice in batch on `deck` inside `workdir`; return its output.

    A non-zero exit, an error line, or the time-out (a guard against a hung run, never a
    pass) raises SimError.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    try:
        p = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                           timeout=timeout_s)
    except FileNotFoundError as e:
        raise SimError("ngspice is not on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{path}: ngspice did not finish in {timeout_s} s") from e
    out = p.stdout + p.stderr
    (workdir / f"{name}.out").write_text(out)
    if p.returncode != 0:
        raise SimError(f"{path}: ngspice exited with {p.returncode}; see {workdir / (name + '.out')}")
    bad = [line for line in out.splitlines() if ERROR.search(line)]
    if bad:
        raise SimError(f"{path}: ngspice reported: {bad[0].strip()}")
    return out


def parse_figures(text: str, names: list[str] | None = None) -> dict[str, list[float]]:
    """Every `name = number` line, every value kept, in order.

    With `names`, each must be present; a listed name whose value is not a finite number
    fails, as does a missing one.
    """
    figures: dict[str, list[float]] = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        key, raw = m.group(1), m.group(2)
        try:
            value = float(raw)
        except ValueError:
            if names is not None and key in names:
                raise SimError(f"figure {key}: '{raw}' is not a number") from None
            continue
        if not math.isfinite(value) and (names is None or key in names):
            raise SimError(f"figure {key}: {raw} is not finite")
        figures.setdefault(key, []).append(value)
    for key in names or []:
        if key not in figures:
            raise SimError(f"figure {key} was not printed")
    return figures
