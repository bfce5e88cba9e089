import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sizer import netlists, sim
from sizer.cli import BUILT_CELLS
from sizer.netlists import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CELLS = list(BUILT_CELLS)


def test_render_replaces_every_parameter():
    text, used = netlists.render("XM1 d g s b nfet w={w1} l={l1}\n", {"w1": 0.42, "l1": 1.0})
    assert text == "XM1 d g s b nfet w=0.42 l=1\n"
    assert used == {"w1", "l1"}


def test_comment_lines_pass_unchanged():
    text, used = netlists.render("* sizes {not_a_param}\n", {})
    assert text == "* sizes {not_a_param}\n" and not used


def test_missing_parameter_fails_with_its_name_and_line():
    with pytest.raises(NetlistError, match=r"t.spice:2: parameter 'l1'"):
        netlists.render("* c\nXM1 d g s b nfet w={w1} l={l1}\n", {"w1": 0.42}, where="t.spice")


def test_unbalanced_brace_fails():
    with pytest.raises(NetlistError, match="unbalanced"):
        netlists.render("XM1 d g s b nfet w={w1 l=1\n", {"w1": 0.42})


def test_expression_in_braces_fails():
    with pytest.raises(NetlistError, match="not a parameter name"):
        netlists.render("XM1 d g s b nfet w={2*w1}\n", {"w1": 0.42})


@pytest.mark.parametrize("value", ['"0.42u"', "-0.42", "0", "nan", "inf", "true", "[1, 2]"])
def test_garbled_size_fails(tmp_path, value):
    p = tmp_path / "sizes.toml"
    p.write_text(f"[cell]\nw1 = {value}\n")
    with pytest.raises(NetlistError):
        netlists.read_sizes(p)


def test_sizes_that_are_not_toml_fail(tmp_path):
    p = tmp_path / "sizes.toml"
    p.write_text("[cell\nw1 = 0.42\n")
    with pytest.raises(NetlistError, match="not TOML"):
        netlists.read_sizes(p)


def test_smallest_positive_size_passes(tmp_path):
    p = tmp_path / "sizes.toml"
    p.write_text("[cell]\nw1 = 0.000001\n")
    assert netlists.read_sizes(p) == {"cell": {"w1": 1e-6}}


def _copy(tmp_path):
    dst = tmp_path / "p"
    for sub in ("templates", "sizing"):
        shutil.copytree(ROOT / sub, dst / sub)
    return dst


def test_build_writes_header_and_numbers(tmp_path):
    dst = _copy(tmp_path)
    written = netlists.build(dst, ["sa_ci_cell"])
    net = (dst / "netlist" / "sa_ci_cell.spice").read_text()
    assert net.startswith("* Generated file: do not edit. Written by sizer netlists")
    body = [l for l in net.splitlines() if not l.startswith("*")]
    assert not any("{" in l for l in body)
    params = (dst / "layout" / "params.tcl").read_text()
    assert params.startswith("# Generated file")
    assert "set sa_ci_cell(mci_l) 3.94" in params
    assert len(written) == 2


def test_unused_size_fails(tmp_path):
    dst = _copy(tmp_path)
    sizes = dst / "sizing" / "column_adc.sizes.toml"
    sizes.write_text(sizes.read_text() + "extra_w = 1.0\n")
    with pytest.raises(NetlistError, match=r"\[column_adc\] sets extra_w"):
        netlists.build(dst, CELLS)


def test_missing_template_fails(tmp_path):
    dst = _copy(tmp_path)
    with pytest.raises(NetlistError, match="template missing"):
        netlists.build(dst, ["sa_ci_cell", "bias_generator"])


def _two_cells(tmp_path, second: str) -> Path:
    """A project whose second cell sets the sizes `second`, in a template of its own."""
    dst = _copy(tmp_path)
    (dst / "templates" / "other.spice").write_text(
        ".subckt other a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 w={%s} l=0.15\n.ends other\n" % second)
    sizes = dst / "sizing" / "column_adc.sizes.toml"
    sizes.write_text(sizes.read_text() + f"\n[other]\n{second} = 0.5\n")
    return dst


def test_a_size_that_two_cells_set_fails_in_the_parametric_netlists(tmp_path):
    # mci_w is sa_ci_cell's; in one deck ngspice would keep a single value for both
    dst = _two_cells(tmp_path, "mci_w")
    with pytest.raises(NetlistError, match=r"\[sa_ci_cell\] and \[other\] both set mci_w"):
        netlists.write_parametric(dst, ["sa_ci_cell", "other"], tmp_path / "out")


def test_sizes_of_their_own_pass_in_the_parametric_netlists(tmp_path):
    dst = _two_cells(tmp_path, "other_w")
    written = netlists.write_parametric(dst, ["sa_ci_cell", "other"], tmp_path / "out")
    assert [p.name for p in written] == ["sa_ci_cell.spice", "other.spice"]
    assert ".PARAM other_w=0.5" in written[1].read_text()


def test_committed_netlist_and_params_are_current(tmp_path):
    dst = _copy(tmp_path)
    netlists.build(dst, CELLS)
    for rel in [f"netlist/{cell}.spice" for cell in CELLS] + ["layout/params.tcl"]:
        assert (dst / rel).read_text() == (ROOT / rel).read_text(), f"{rel} is stale: run make netlists"


# SpiceEditor and the parametric netlist

PARAM_LINE = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)


def _committed(cell="sa_ci_cell"):
    template = (ROOT / "templates" / f"{cell}.spice").read_text()
    sizes = netlists.read_sizes(ROOT / "sizing" / "column_adc.sizes.toml")[cell]
    return template, sizes


def test_element_value_in_braces_is_replaced():
    text, used = netlists.render("R1 a b {r1}\nXM1 d g s b nfet w={w1}\n", {"r1": 2.0, "w1": 0.42})
    assert text == "R1 a b 2\nXM1 d g s b nfet w=0.42\n"
    assert used == {"r1", "w1"}


def test_brace_that_spiceeditor_leaves_fails():
    # a .param line is no instance parameter, so SpiceEditor leaves its brace in place
    with pytest.raises(NetlistError, match="brace left in the netlist: .param a = {w1}"):
        netlists.render(".param a = {w1}\nXM1 d g s b nfet w={w1}\n", {"w1": 0.42})


def test_end_in_template_fails():
    with pytest.raises(NetlistError, match=r"t.spice:2: .end in a template"):
        netlists.render("XM1 d g s b nfet w={w1}\n.end\nXM2 d g s b nfet w={w1}\n", {"w1": 0.42}, where="t.spice")


def test_parametric_declares_each_size_once_and_keeps_the_braces():
    template, sizes = _committed()
    lines = netlists.parametric(template, sizes, "templates/sa_ci_cell.spice").splitlines()
    declared = [line for line in lines if PARAM_LINE.fullmatch(line)]
    values = dict(PARAM_LINE.fullmatch(line).groups() for line in declared)
    assert len(declared) == len(values) == len(sizes)
    assert values == {name: netlists.number(size) for name, size in sizes.items()}

    subckt = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    assert all(lines.index(line) < subckt for line in declared)
    assert [line for line in lines if line not in declared] == template.splitlines()


def test_parametric_puts_params_ahead_of_the_first_subcircuit():
    template = (".subckt a p\nXM1 p p p p nfet w={w1}\n.ends a\n"
                ".subckt b p\nXM2 p p p p nfet w={w2}\n.ends b\n")
    lines = netlists.parametric(template, {"w1": 0.42, "w2": 0.84}).splitlines()
    assert lines[:3] == [".PARAM w1=0.42", ".PARAM w2=0.84", ".subckt a p"]
    assert lines[3:] == template.splitlines()[1:]


def test_parametric_keeps_comment_braces():
    text = netlists.parametric("* sizes {not_a_param}\nXM1 d g s b nfet w={w1}\n", {"w1": 0.42})
    assert text == "* sizes {not_a_param}\n.PARAM w1=0.42\nXM1 d g s b nfet w={w1}\n"


@pytest.mark.parametrize("path", ["render", "parametric"])
@pytest.mark.parametrize("template, match", [
    ("* c\nXM1 d g s b nfet w={w1} l={l1}\n", r"t.spice:2: parameter 'l1' has no value"),
    ("XM1 d g s b nfet w={w1 l=1\n", "t.spice:1: unbalanced"),
    ("XM1 d g s b nfet w={2*w1}\n", "t.spice:1: '{2[*]w1}' is not a parameter name"),
    ("XM1 d g s b nfet w={w1}*2\n", "t.spice:1: '{w1}[*]2' is not a parameter name"),
    (".param a = {w1}\nXM1 d g s b nfet w={w1}\n", "brace left"),
])
def test_bad_template_fails_on_both_paths(path, template, match):
    with pytest.raises(NetlistError, match=match):
        getattr(netlists, path)(template, {"w1": 0.42}, where="t.spice")


def test_write_parametric_writes_build_netlists(tmp_path, file_hashes):
    dst = _copy(tmp_path)
    templates = file_hashes(dst / "templates")
    written = netlists.write_parametric(dst, ["sa_ci_cell"])
    assert written == [dst / "build" / "netlists" / "sa_ci_cell.spice"]
    text = written[0].read_text()
    assert text.startswith("* Generated file: do not edit. Written by sizer netlists")
    template, sizes = _committed()
    assert text.endswith(netlists.parametric(template, sizes, "templates/sa_ci_cell.spice"))
    assert file_hashes(dst / "templates") == templates
    assert not (dst / "netlist").exists()


def test_write_parametric_refuses_netlist_folder(tmp_path):
    dst = _copy(tmp_path)
    with pytest.raises(NetlistError, match="numeric netlists"):
        netlists.write_parametric(dst, ["sa_ci_cell"], dst / "netlist")


def test_build_leaves_templates_alone(tmp_path, file_hashes):
    dst = _copy(tmp_path)
    before = file_hashes(dst / "templates")
    netlists.build(dst, ["sa_ci_cell"])
    assert file_hashes(dst / "templates") == before


def _mci_w(line: str):
    """The sizes file with its mci_w line, whatever its value, replaced by `line`."""
    def change(text: str) -> str:
        text, n = re.subn(r"^mci_w = [0-9.]+", line, text, count=1, flags=re.M)
        assert n == 1, "no mci_w line"
        return text
    return change


@pytest.mark.parametrize("change, match", [
    (_mci_w('mci_w = "0.42u"'), "mci_w = '0.42u' is not a number"),
    (_mci_w("mci_w = -0.42"), "not a finite positive size"),
    (lambda text: text.replace("[sa_ci_cell]", "[sa_ci_cell"), "not TOML"),
    (_mci_w("mci_width = 0.42"), "parameter 'mci_w' has no value"),
    (lambda text: text + "extra_w = 1.0\n", "extra_w"),
])
def test_bad_sizes_fail_for_parametric(tmp_path, change, match):
    dst = _copy(tmp_path)
    sizes = dst / "sizing" / "column_adc.sizes.toml"
    sizes.write_text(change(sizes.read_text()))
    with pytest.raises(NetlistError, match=match):
        netlists.write_parametric(dst, CELLS)
    assert not (dst / "build").exists()


def test_missing_template_fails_for_parametric(tmp_path):
    dst = _copy(tmp_path)
    with pytest.raises(NetlistError, match="template missing"):
        netlists.write_parametric(dst, ["sa_ci_cell", "bias_generator"])


# alterparam on the parametric netlist, in ngspice

def _pipe(deck: Path, commands: list[str]) -> str:
    script = "\n".join([f"source {deck.name}", *commands, "quit"]) + "\n"
    p = subprocess.run(["ngspice", "-p"], input=script, cwd=deck.parent, capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    bad = [line for line in out.splitlines() if sim.ERROR.search(line)]
    assert not bad, bad
    return out


def _cell_deck(deck: Path, netlist: Path) -> Path:
    # TCI is held high by a source, against the cell's own NOR, so that SW1 conducts and the
    # G1/F latch cannot pick its state at the operating point
    deck.write_text("\n".join([
        "* M_ci current through the parametric sa_ci_cell",
        sim.model_header("tt").rstrip("\n"),
        f".include {netlist.resolve()}",
        "VDA VDDA 0 1.8", "VDD VDDD 0 1.8", "VSS VSS 0 0",
        "VTOP VTOP 0 1.2", "VCI VCI 0 0.3", "VTCI TCI 0 1.8", "VCAS VCAS 0 1.2",
        "VBIAS VBIAS 0 1.0", "VL VLSBC 0 0.2", "VBN VBN 0 0.5", "VCLK CLK_CI 0 1.8",
        "X1 VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI sa_ci_cell",
        ".end",
    ]) + "\n")
    return deck


COMMITTED_MCI_W = netlists.read_sizes(ROOT / "sizing" / "column_adc.sizes.toml")["sa_ci_cell"]["mci_w"]


def test_alterparam_moves_a_size(tmp_path):
    dst = _copy(tmp_path)
    [parametric] = netlists.write_parametric(dst, ["sa_ci_cell"])
    measure = ["op", "let itop = -i(vtop)", "print itop"]
    out = _pipe(_cell_deck(tmp_path / "parametric.sp", parametric),
                measure + ["alterparam mci_w=0.84", "reset"] + measure
                + [f"alterparam mci_w={COMMITTED_MCI_W}", "reset"] + measure)
    first, wide, back = sim.parse_figures(out, ["itop"])["itop"]
    assert first > 1e-8
    assert wide > 1.3 * first
    assert back == pytest.approx(first, rel=1e-6)

    # the numeric netlist at the committed sizes draws the same current
    out = _pipe(_cell_deck(tmp_path / "numeric.sp", ROOT / "netlist" / "sa_ci_cell.spice"), measure)
    assert sim.parse_figures(out, ["itop"])["itop"] == [pytest.approx(first, rel=1e-6)]
