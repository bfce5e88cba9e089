"""scripts/candidate_signoff.py reads signoff's run logs of a scratch tree back into the rows."""
import math
from pathlib import Path

import pytest

from conftest import load_script
from sizer import spec as specfile

ROOT = Path(__file__).resolve().parents[1]
SPEC = specfile.load(ROOT / "spec" / "column_adc.toml")


@pytest.fixture(scope="module")
def script():
    return load_script("candidate_signoff")


def tree_with_currents(tmp_path, currents: dict[str, float], default: float = 6.0) -> Path:
    """A scratch tree whose ci_steps logs print ia_ua at every corner, and nothing else, beside
    the noise bench's logs of the cell's noise row."""
    tree = tmp_path / "tree"
    for corner in SPEC.corners:
        folder = tree / "build" / "signoff" / "column_adc" / "spec" / "ci_steps" / corner.name
        folder.mkdir(parents=True)
        value = currents.get(corner.name, default)
        (folder / "run.log").write_text(f"ia_ua = {value}\n" if value is not None else "no figures\n")
        noise = tree / "build" / "signoff" / "column_adc" / "spec" / "noise" / corner.name
        noise.mkdir(parents=True)
        (noise / "run.log").write_text("ci_noise_uv = 300\n")
    return tree


def current_row(script):
    return [row for row in script.cell_rows(SPEC) if row.name == "ci_cell_current"][0]


def test_the_budget_row_is_among_the_cell_rows(script):
    row = current_row(script)
    assert row.max == 8.0 and row.figure == "ci_steps.ia_ua" and not row.stretch


@pytest.mark.parametrize("over, under", [("ff_0C_1v98", "ss_85C_1v62"), ("ss_85C_1v62", "ff_0C_1v98")])
def test_the_worst_corner_just_past_the_limit_fails_in_either_order(script, tmp_path, over, under):
    tree = tree_with_currents(tmp_path, {over: 8.01, under: 7.99})
    worst = script._row(SPEC, current_row(script), tree / "build" / "signoff" / "column_adc" / "spec")
    assert worst.corner == over and not worst.met and worst.margin == pytest.approx(-0.01 / 8)


def test_just_inside_the_limit_passes(script, tmp_path):
    tree = tree_with_currents(tmp_path, {"tt_27C_1v80": 7.99})
    worst = script._row(SPEC, current_row(script), tree / "build" / "signoff" / "column_adc" / "spec")
    assert worst.met and worst.corner == "tt_27C_1v80"


def test_a_missing_log_fails(script, tmp_path):
    tree = tree_with_currents(tmp_path, {})
    (tree / "build" / "signoff" / "column_adc" / "spec" / "ci_steps" / "tt_27C_1v80" / "run.log").unlink()
    with pytest.raises(SystemExit, match="no run log .*tt_27C_1v80"):
        script._row(SPEC, current_row(script), tree / "build" / "signoff" / "column_adc" / "spec")


def test_a_log_without_the_figure_fails_the_row(script, tmp_path):
    tree = tree_with_currents(tmp_path, {"tt_27C_1v80": None})
    results = {name: w for name, w in script.row_results(SPEC, tree).items() if name == "ci_cell_current"}
    assert not results["ci_cell_current"].met and results["ci_cell_current"].margin == -math.inf
