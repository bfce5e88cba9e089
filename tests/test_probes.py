"""Design review R1: no bench probes a net inside an instance. The check of every probe against
the top cell's labels comes when column_adc is drawn."""
from pathlib import Path

import pytest

from sizer import bench, sim

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*.sp"))


def test_there_are_decks():
    assert DECKS, "no benches/*.sp found"


# The noise bench needs each comparator's gate, plate and first-stage output, which no port
# carries. It runs on the cells alone and no planted fault runs it, so under R1 it may probe them;
# the list is exact, so that it cannot grow unseen.
CELL_NODES = {"noise.sp": ["xci.azl", "xci.azr", "xci.o1", "xdm.g", "xdm.o1", "xdm.p"]}


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: p.name)
def test_no_inner_probe(deck):
    assert bench.inner_probes(deck.read_text()) == CELL_NODES.get(deck.name, [])


def test_no_fault_runs_a_bench_that_probes_cell_nodes():
    import tomllib
    from sizer import spec as specfile
    real = specfile.load(ROOT / "spec" / "column_adc.toml")
    faults = tomllib.loads((ROOT / "signoff" / "column_adc.limits.toml").read_text())["fault"]
    rows = {f["fails"].split(":", 1)[1] for f in faults if f.get("fails", "").startswith("spec:")}
    assert rows, "no fault checks a row"
    benches = {real.row(name).bench for name in rows}
    assert not benches & {name[:-3] for name in CELL_NODES}


def test_inner_probe_is_found():
    text = "* t\nmeas tran a find v(vtop) at=1n\nmeas tran b find v(xdut.x) at=1n\n"
    assert bench.inner_probes(text) == ["xdut.x"]


def test_differential_and_current_probes():
    assert bench.probes("meas tran a avg i(VDA) from=0 to=1n\nlet d = v(a, xdut.b)\n") == {"VDA", "a", "xdut.b"}


def test_comments_are_left_out():
    assert bench.probes("* v(xdut.y) in a comment\nlet a = v(vci) ; v(x1.z)\n") == {"vci"}


def test_ci_steps_probes_are_ports_of_the_cell():
    net = (ROOT / "netlist" / "sa_ci_cell.spice").read_text()
    ports = next(l.split()[2:] for l in net.splitlines() if l.lower().startswith(".subckt sa_ci_cell"))
    probed = bench.probes((ROOT / "benches" / "ci_steps.sp").read_text())
    sources = {"VDA", "VDD"}
    assert {p.upper() for p in probed} - sources <= set(ports)


def test_instanced_cells_of_a_deck():
    text = "* t\nXDM a b dm_comparator\n* XC c sa_ci_cell\nXCI c d sa_ci_cell ; note\nXR e f g h nfet w=1\n"
    assert bench.instanced(text, ["sa_ci_cell", "dm_comparator", "cap_array"]) == ["sa_ci_cell", "dm_comparator"]
    assert bench.instanced("* t\nXCI c d sa_ci_cell\n", ["dm_comparator"]) == []


def test_an_instance_continued_on_a_second_line_is_found():
    text = "* t\nXCOL a b c\n+ d e column_adc\n*+ f sa_ci_cell\n"
    assert bench.instanced(text, ["sa_ci_cell", "column_adc"]) == ["column_adc"]


def test_needed_follows_the_slice_into_its_cells():
    cells = ["sa_ci_cell", "dm_comparator", "sample_hold", "cap_array", "column_adc"]
    for name in ("staircase", "step_timing", "supply"):
        assert bench.needed(ROOT, (ROOT / "benches" / f"{name}.sp").read_text(), cells) == cells
    assert bench.needed(ROOT, (ROOT / "benches" / "ci_steps.sp").read_text(), cells) == ["sa_ci_cell"]
    assert bench.needed(ROOT, (ROOT / "benches" / "noise.sp").read_text(), cells) == ["sa_ci_cell", "dm_comparator"]


def test_needed_fails_on_a_cell_without_its_template(tmp_path):
    (tmp_path / "templates").mkdir()
    (tmp_path / "templates" / "top.spice").write_text(".subckt top a\nXI a inner\n.ends top\n")
    with pytest.raises(sim.SimError, match="inner.spice: template missing"):
        bench.needed(tmp_path, "* t\nXT a top\n", ["top", "inner"])
