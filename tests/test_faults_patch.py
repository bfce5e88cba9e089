"""The planted cascode short, applied to copies of the SA CI cell's template and layout script."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "shorted_cascode.patch"
PATCHED_FILES = ("templates/sa_ci_cell.spice", "layout/sa_ci_cell.tcl")


@pytest.fixture
def tree(tmp_path):
    for name in PATCHED_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def apply(patch: Path, folder: Path) -> subprocess.CompletedProcess:
    # --force keeps patch from asking on /dev/tty, and --fuzz=0 keeps it from
    # accepting a hunk whose context no longer matches
    return subprocess.run(["patch", "-p1", "--force", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)],
                          cwd=folder, capture_output=True, text=True, timeout=30)


def device(netlist: str, name: str) -> list[str]:
    return next(line.split() for line in netlist.splitlines() if line.split()[:1] == [name])


def test_first_line_says_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_applies_and_shorts_cascode(tree):
    result = apply(PATCH, tree)
    assert result.returncode == 0, result.stdout + result.stderr

    netlist = (tree / "templates" / "sa_ci_cell.spice").read_text()
    # drain, gate, source and body follow the instance name
    cascode = device(netlist, "XMCAS")
    assert cascode[1] == cascode[3] == "VTOP"
    assert device(netlist, "XSW1")[1] == "VTOP"

    script = (tree / "layout" / "sa_ci_cell.tcl").read_text()
    assert "rect m1 {*}$mcas_gap" in script


def test_garbled_patch_fails(tree):
    text = PATCH.read_text()
    assert text.count("\n * charge path\n") == 1
    garbled = tree / "garbled.patch"
    garbled.write_text(text.replace("\n * charge path\n", "\n * charge network\n"))

    result = apply(garbled, tree)
    assert result.returncode != 0
    assert "FAILED" in result.stdout
