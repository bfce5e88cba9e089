"""Provenance and output of the short reports in runs/."""
from __future__ import annotations

import resource
import subprocess
from pathlib import Path

WATCHED = ("netlist", "benches", "studies", "sizing", "layout")


def commit(root: Path, watched: tuple[str, ...] = WATCHED) -> str:
    """'Commit abc1234', and which watched folders hold uncommitted changes, if any."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise RuntimeError(f"{root}: no git commit to name ({head.stderr.strip()})")
    status = subprocess.run(["git", "status", "--porcelain", "--", *watched], cwd=root, capture_output=True,
                            text=True)
    if status.returncode != 0:
        raise RuntimeError(f"{root}: git status failed ({status.stderr.strip()})")
    changed = sorted({line[3:].split("/")[0] for line in status.stdout.splitlines() if line.strip()})
    text = f"Commit {head.stdout.strip()}"
    if changed:
        text += " with uncommitted changes to " + ", ".join(f"{name}/" for name in changed)
    return text


def write(path: Path, lines: list[str]) -> None:
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    print(text, end="")


def children_cpu() -> float:
    """User plus system CPU seconds of this process's finished children (closed ngspice workers)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime
