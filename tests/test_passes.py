"""Layout-aware passes: the loop's stop rule on stubs, and the edits of a scratch tree."""
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from sizer import bench, optimise, passes, spec as specfile

ROOT = Path(__file__).resolve().parent.parent
SPEC = specfile.load(ROOT / "spec" / "column_adc.toml")


def plan():
    decks = {b: bench.bench_params((ROOT / "benches" / f"{b}.sp").read_text()) for b in ("ci_steps", "ci_sigma", "noise")}
    return optimise.make_plan(SPEC, "sa_ci_cell", bench.sizes(ROOT, "sa_ci_cell"), decks)


def loop(monkeypatch, tmp_path, figures, count=3, least=1):
    """Run passes.run with each pass's (before, after) key figures taken from `figures`."""
    calls = {"starts": [], "sized_on": []}
    p = plan()

    class Workers:
        def __init__(self, spec, plan, folder, jobs, mismatch, extraction, frozen, max_step):
            calls["sized_on"].append(Path(extraction).name)
            self.extraction = SimpleNamespace(name=Path(extraction).stem)

        def close(self):
            pass

    def fake_optimise(plan, workers, trials, storage, name, seed, worker, polish, width, say, starts):
        calls["starts"].append([source for _, source in starts])
        best = dict(plan.start, mci_w=0.42 + 0.005 * len(calls["starts"]))
        return optimise.Outcome(best, 7, {}, trials, {"accepted": trials}, 0)

    def fake_lay_out(root, cell, sizes, folder):
        folder.mkdir(parents=True, exist_ok=True)
        return folder / f"laid_{len(calls['starts'])}.spice"

    sequence = iter(figures)
    monkeypatch.setattr(optimise, "Workers", Workers)
    monkeypatch.setattr(optimise, "optimise", fake_optimise)
    monkeypatch.setattr(optimise, "record_run", lambda *args: None)
    monkeypatch.setattr(passes, "lay_out", fake_lay_out)
    monkeypatch.setattr(passes.annotate, "read", lambda path, cell: SimpleNamespace(name=Path(path).stem))
    monkeypatch.setattr(passes, "key_figures", lambda *args: passes.KeyFigures(*next(sequence)))
    results, why = passes.run(SPEC, p, bench.sizes(ROOT, "sa_ci_cell"), tmp_path / "first.spice", count, 2, 0,
                              "sqlite://", "study", 1, tmp_path, say=lambda line: None, least=least)
    return results, why, calls


def test_stops_once_the_figures_settle(monkeypatch, tmp_path):
    # pass 1 moves the step 4 %, pass 2 moves it 0.5 % and the charge 0.3 ns
    results, why, calls = loop(monkeypatch, tmp_path, [(25.0, 20.0), (26.0, 22.0), (26.0, 22.0), (26.13, 22.3)])
    assert len(results) == 2 and why.startswith("settled after pass 2")
    assert calls["sized_on"] == ["first.spice", "laid_1.spice"]
    assert calls["starts"] == [[], ["pass1 best"]]


@pytest.mark.parametrize("after", [(25.26, 20.0), (25.0, 20.51)])
def test_a_move_just_past_either_limit_runs_on(monkeypatch, tmp_path, after):
    results, why, _ = loop(monkeypatch, tmp_path, [(25.0, 20.0), after], count=1)
    assert not results[0].settled
    assert why.startswith("stopped after 1 pass, the count")


@pytest.mark.parametrize("after", [(25.24, 20.0), (25.0, 20.49), (24.76, 19.51)])
def test_a_move_just_inside_both_limits_settles(monkeypatch, tmp_path, after):
    results, why, _ = loop(monkeypatch, tmp_path, [(25.0, 20.0), after], count=3)
    assert len(results) == 1 and results[0].settled


def test_stops_at_the_count_and_says_so(monkeypatch, tmp_path):
    results, why, _ = loop(monkeypatch, tmp_path, [(25.0, 20.0), (27.0, 21.0)] * 3, count=3)
    assert len(results) == 3 and why.startswith("stopped after 3 passes, the count")


def test_a_settled_pass_before_the_least_runs_on(monkeypatch, tmp_path):
    # pass 1 settles (0.1 %, 0.1 ns) but the figures may stop the loop only from pass 2 on
    results, why, calls = loop(monkeypatch, tmp_path, [(25.0, 20.0), (25.025, 20.1)] * 2, least=2)
    assert results[0].settled and len(results) == 2
    assert why.startswith("settled after pass 2")
    assert calls["starts"] == [[], ["pass1 best"]]


def test_the_least_settles_at_the_count(monkeypatch, tmp_path):
    results, why, _ = loop(monkeypatch, tmp_path, [(25.0, 20.0), (25.025, 20.1)] * 2, count=2, least=2)
    assert len(results) == 2 and why.startswith("settled after pass 2")


@pytest.mark.parametrize("least", [0, 4])
def test_a_least_outside_the_count_fails(tmp_path, least):
    with pytest.raises(passes.PassError, match="the least must lie from 1 to the count"):
        passes.run(SPEC, plan(), {}, tmp_path / "x.spice", 3, 1, 0, "sqlite://", "s", 1, tmp_path, least=least)


def test_no_pass_fails(tmp_path):
    with pytest.raises(passes.PassError, match="at least one"):
        passes.run(SPEC, plan(), {}, tmp_path / "x.spice", 0, 1, 0, "sqlite://", "s", 1, tmp_path)


# scratch tree edits

SIZES = """\
# chosen sizes
[other]
mci_w = 9.0

[sa_ci_cell]
mci_w = 0.42    # M_ci
mci_l = 4
"""


def test_set_sizes_keeps_comments_and_other_cells(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES)
    passes.set_sizes(path, "sa_ci_cell", {"mci_w": 0.435})
    assert path.read_text() == SIZES.replace("mci_w = 0.42    # M_ci", "mci_w = 0.435    # M_ci")


@pytest.mark.parametrize("text, match", [
    (SIZES, "no line for n1_w"),
    (SIZES + "mci_w = 0.5\n", "sets mci_w twice"),
])
def test_set_sizes_fails_on_a_missing_or_doubled_key(tmp_path, text, match):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    sizes = {"n1_w": 1.0} if "n1_w" in match else {"mci_w": 0.5}
    with pytest.raises(passes.PassError, match=match):
        passes.set_sizes(path, "sa_ci_cell", sizes)


def test_set_deck_params(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* deck\n.param vlsbc = 0.205\n.param vxt = 0.35\n")
    passes.set_deck_params(path, {"vlsbc": 0.2357})
    assert ".param vlsbc = 0.2357\n.param vxt = 0.35" in path.read_text()
    with pytest.raises(passes.PassError, match="ibias"):
        passes.set_deck_params(path, {"ibias": 1e-7})


def test_scratch_tree_needs_its_sources(tmp_path):
    with pytest.raises(passes.PassError, match="missing"):
        passes.scratch_tree(tmp_path / "nothing", tmp_path / "tree")


def test_a_tool_that_fails_names_its_log(tmp_path):
    log = tmp_path / "tool.log"
    with pytest.raises(passes.PassError, match=r"step failed \(exit 3\); see .*tool.log"):
        passes.tool([sys.executable, "-c", "print('half done'); raise SystemExit(3)"], tmp_path, log, "step")
    assert "half done" in log.read_text()


def test_a_missing_or_hung_tool_fails(tmp_path):
    with pytest.raises(passes.PassError, match="nokit_tool is not on PATH"):
        passes.tool(["nokit_tool"], tmp_path, tmp_path / "tool.log", "step")
    with pytest.raises(passes.PassError, match="no end after 0.5 s"):
        passes.tool([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, tmp_path / "tool.log", "step", 0.5)
