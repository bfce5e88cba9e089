"""The report scripts' readers: scripts/crossings.py's table of a bench's figures."""
import sys
from pathlib import Path

import pytest

from conftest import load_script

SCRIPTS = str(Path(__file__).resolve().parents[1] / "scripts")


@pytest.fixture(scope="module")
def crossings():
    # the script imports its neighbour signoff_report, as it does when run from scripts/
    sys.path.insert(0, SCRIPTS)
    try:
        return load_script("crossings")
    finally:
        sys.path.remove(SCRIPTS)


def logs(tmp_path, texts):
    out = []
    for name, text in texts.items():
        log = tmp_path / name / "run.log"
        log.parent.mkdir()
        log.write_text(text)
        out.append((name, log))
    return out


def test_figure_table_shows_each_value_of_each_corner(crossings, tmp_path):
    table = crossings.figure_table(logs(tmp_path, {"a": "x_mv = -4.5\ny = 1\ny = 2\n", "b": "x_mv = -3\ny = 7\n"}),
                                   ["x_mv", "y"])
    assert table[2:] == ["| a | -4.5 | 1, 2 |", "| b | -3 | 7 |"]


def test_figure_table_fails_on_a_missing_figure(crossings, tmp_path):
    with pytest.raises(SystemExit, match="figure y was not printed"):
        crossings.figure_table(logs(tmp_path, {"a": "x_mv = 1\n"}), ["x_mv", "y"])


def test_figure_table_fails_on_a_garbled_figure(crossings, tmp_path):
    with pytest.raises(SystemExit, match="x_mv"):
        crossings.figure_table(logs(tmp_path, {"a": "x_mv = 1.2.3\ny = 1\n"}), ["x_mv", "y"])
