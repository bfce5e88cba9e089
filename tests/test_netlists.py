import shutil
from pathlib import Path

import pytest

from sizer import netlists
from sizer.netlists import NetlistError

ROOT = Path(__file__).resolve().parents[1]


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
    assert "set sa_ci_cell(mci_l) 1" in params
    assert len(written) == 2


def test_unused_size_fails(tmp_path):
    dst = _copy(tmp_path)
    sizes = dst / "sizing" / "column_adc.sizes.toml"
    sizes.write_text(sizes.read_text() + "extra_w = 1.0\n")
    with pytest.raises(NetlistError, match="extra_w"):
        netlists.build(dst, ["sa_ci_cell"])


def test_missing_template_fails(tmp_path):
    dst = _copy(tmp_path)
    with pytest.raises(NetlistError, match="template missing"):
        netlists.build(dst, ["sa_ci_cell", "dm_comparator"])


def test_committed_netlist_and_params_are_current(tmp_path):
    dst = _copy(tmp_path)
    netlists.build(dst, ["sa_ci_cell"])
    for rel in ("netlist/sa_ci_cell.spice", "layout/params.tcl"):
        assert (dst / rel).read_text() == (ROOT / rel).read_text(), f"{rel} is stale: run make netlists"
