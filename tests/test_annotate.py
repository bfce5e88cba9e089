"""Back-annotation: reading an extraction, carrying it into the parametric netlist, and the
annotated schematic against the extracted cell."""
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sizer import annotate, bench, passes, sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "annotate"
SMALL = CASES / "small.spice"
NODES = ("IN", "OUT")


def small():
    return annotate.read(SMALL, "small", NODES)


def garbled(tmp_path, old, new, source=SMALL):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# reading

def test_reads_capacitors_devices_and_totals():
    e = small()
    assert e.ports == ("VDD", "VSS", "IN", "OUT")
    assert len(e.capacitors) == 4 and len(e.devices) == 2
    assert e.total("in") == pytest.approx(2.0e-16)
    assert e.total("OUT") == pytest.approx(2.75e-16)
    assert e.devices[1].value("w") == 0.84, "a continuation line was lost"
    assert e.name.startswith("small_pex_") and len(e.name) == len("small_pex_") + 12


def test_missing_file_fails(tmp_path):
    with pytest.raises(annotate.AnnotateError, match="no extracted netlist"):
        annotate.read(tmp_path / "gone.spice", "small", NODES)


def test_missing_node_names_the_file_and_the_node():
    with pytest.raises(annotate.AnnotateError, match=r"small\.spice: node VBIAS has no capacitance"):
        annotate.read(SMALL, "small", ("IN", "VBIAS"))


@pytest.mark.parametrize("old, new, words", [
    ("Cw2 IN OUT 5e-17", "Cw2 IN OUT 5e-17q", ":5: '5e-17q' is not a number"),
    ("Cw2 IN OUT 5e-17", "Cw2 IN OUT", ":5: a capacitor needs two nets"),
    ("Cw2 IN OUT 5e-17", "Cw2 IN OUT -5e-17", ":5: negative capacitance"),
    ("Cw2 IN OUT 5e-17", "R1 IN OUT 5", ":5: unparsed line"),
    ("ad=0.1218 pd=1.42 as", "pd=1.42 as", ":7: X0 has no ad"),
    ("w=0.42 l=0.15", "w=0.42x l=0.15", ":7: w: '0.42x' is not a number"),
    ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po", ":10: device model 'sky130_fd_pr__res_high_po'"),
    (".subckt small", ".subckt other", "the subcircuit is other, not small"),
    (".ends small\n", "", "never closed"),
    ("X2 mid VSS", "+ X2 mid VSS", None),
])
def test_garbled_lines_fail_with_file_and_line(tmp_path, old, new, words):
    path = garbled(tmp_path, old, new)
    if words is None:
        # a stray continuation makes the MIM part of X1's line, which then has too many nets
        with pytest.raises(annotate.AnnotateError):
            annotate.read(path, "small", NODES)
        return
    with pytest.raises(annotate.AnnotateError) as caught:
        annotate.read(path, "small", NODES)
    assert str(path) in str(caught.value) and words in str(caught.value), caught.value


# matching the schematic

def test_diffusion_scales_with_width_and_follows_drain_and_source():
    schematic = (CASES / "small_schematic.spice").read_text()
    found = {d.instance: d for d in annotate.diffusion(schematic, small())}
    assert (found["XN"].drain, found["XN"].source) == pytest.approx((0.29, 0.29))
    # XP's drain is mid in the schematic and its source in the extraction
    assert (found["XP"].drain, found["XP"].source) == pytest.approx((0.4, 0.29))


def test_annotated_netlist_carries_diffusion_and_the_include(tmp_path):
    schematic = (CASES / "small_schematic.spice").read_text()
    include = tmp_path / "small_pex.spice"
    text = annotate.annotated(schematic, small(), include)
    assert "XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.2900*wn} as={0.2900*wn} " \
           "pd={2*(wn+0.2900)} ps={2*(wn+0.2900)}" in text
    assert "ad={0.4000*wp} as={0.2900*wp}" in text
    lines = text.splitlines()
    assert lines[lines.index(".ends small") - 1] == f".include {include.resolve()}"


@pytest.mark.parametrize("old, new, words", [
    ("X0 OUT IN VSS VSS", "X0 OUT VDD VSS VSS", "no extracted device for XN"),
    ("Cw3 mid VSS", "Cw3 stray VSS", "net STRAY is not a net of the schematic"),
    ("pd=1.42 as=0.1218 ps=1.42 w=0.42", "pd=3.0 as=0.1218 ps=1.42 w=0.42", "several fingers"),
])
def test_an_extraction_that_does_not_fit_the_schematic_fails(tmp_path, old, new, words):
    schematic = (CASES / "small_schematic.spice").read_text()
    extraction = annotate.read(garbled(tmp_path, old, new), "small", ("IN",))
    with pytest.raises(annotate.AnnotateError, match=words):
        annotate.annotated(schematic, extraction, tmp_path / "x.spice")


def test_an_extracted_device_that_the_schematic_lacks_fails(tmp_path):
    extra = "X3 OUT VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15\n.ends"
    extraction = annotate.read(garbled(tmp_path, ".ends", extra), "small", NODES)
    schematic = (CASES / "small_schematic.spice").read_text()
    with pytest.raises(annotate.AnnotateError, match="has no device in the schematic"):
        annotate.annotated(schematic, extraction, tmp_path / "x.spice")


# the committed cell: annotated schematic against its own extraction (second simulation)

@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed_layout")
    return passes.lay_out(ROOT, "sa_ci_cell", bench.sizes(ROOT, "sa_ci_cell"), folder)


def test_committed_extraction_holds_every_node(extraction):
    e = annotate.read(extraction, "sa_ci_cell")
    for node in annotate.NODES["sa_ci_cell"]:
        assert e.total(node) > 0


def test_a_missing_node_in_the_cell_extraction_fails(tmp_path, extraction):
    text = "\n".join(line for line in extraction.read_text().splitlines()
                     if not (line.startswith("C") and " x " in f" {line.lower()} "))
    path = tmp_path / "no_x.spice"
    path.write_text(text + "\n")
    with pytest.raises(annotate.AnnotateError, match=r"no_x\.spice: node X has no capacitance"):
        annotate.read(path, "sa_ci_cell")


def _ci_steps(netlist, corner, folder):
    deck = sim.assemble((ROOT / "benches" / "ci_steps.sp").read_text(), [netlist], *bench.parse_corner(corner))
    figures = sim.parse_figures(sim.run(deck, folder, name="ci_steps"), ["step_mv", "tcharge_ns"])
    return figures["step_mv"][0], max(figures["tcharge_ns"])


def test_annotated_schematic_agrees_with_the_extracted_cell(tmp_path, extraction):
    annotated, _ = annotate.write(ROOT, "sa_ci_cell", extraction, tmp_path / "annotated")
    plain = ROOT / "netlist" / "sa_ci_cell.spice"
    jobs = [(kind, netlist, corner) for corner in ("tt_27C_1v80", "ss_85C_1v62")
            for kind, netlist in (("extracted", extraction), ("annotated", annotated), ("schematic", plain))]
    with ThreadPoolExecutor(3) as pool:
        got = dict(zip([(k, c) for k, _, c in jobs],
                       pool.map(lambda job: _ci_steps(job[1], job[2], tmp_path / f"{job[0]}_{job[2]}"), jobs)))
    for corner in ("tt_27C_1v80", "ss_85C_1v62"):
        (step_x, charge_x), (step_a, charge_a) = got[("extracted", corner)], got[("annotated", corner)]
        assert abs(step_a - step_x) / step_x < 0.02, (corner, step_a, step_x)
        assert abs(charge_a - charge_x) < 1.0, (corner, charge_a, charge_x)
        # left out, the annotation shows the gap that sized the wrong cell (design review W15)
        step_s, charge_s = got[("schematic", corner)]
        assert abs(step_s - step_x) / step_x > 0.02 or abs(charge_s - charge_x) > 1.0, (corner, step_s, charge_s)


def test_two_extracted_devices_for_one_schematic_device_fail(tmp_path):
    extra = "X3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15\n.ends"
    extraction = annotate.read(garbled(tmp_path, ".ends", extra), "small", NODES)
    schematic = (CASES / "small_schematic.spice").read_text()
    with pytest.raises(annotate.AnnotateError, match="2 extracted devices for XN"):
        annotate.annotated(schematic, extraction, tmp_path / "x.spice")
