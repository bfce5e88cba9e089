import pytest

from sizer import sim
from sizer.sim import SimError


def test_every_value_under_a_name_is_kept():
    f = sim.parse_figures("step_mv = 25.1\nnoise\nstep_mv = 24.9\nspread_lsb = 0.2\n")
    assert f["step_mv"] == [25.1, 24.9]
    assert f["spread_lsb"] == [0.2]


def test_meas_style_lines_parse():
    f = sim.parse_figures("vtk                 =  1.400000e+00\n")
    assert f["vtk"] == [1.4]


def test_missing_figure_fails():
    with pytest.raises(SimError, match="spread_lsb was not printed"):
        sim.parse_figures("step_mv = 25\n", names=["step_mv", "spread_lsb"])


@pytest.mark.parametrize("raw", ["abc", "nan", "inf", "1.2.3"])
def test_garbled_figure_fails(raw):
    with pytest.raises(SimError):
        sim.parse_figures(f"step_mv = {raw}\n", names=["step_mv"])


def test_model_header_expands_the_section():
    hdr = sim.model_header("tt")
    assert ".include" in hdr and "parameters_fet_tt.spice" in hdr
    assert ".lib" not in hdr


def test_unknown_section_fails():
    with pytest.raises(SimError, match="no section '.lib nokit'"):
        sim.model_header("nokit")


def test_missing_kit_root_fails(tmp_path):
    with pytest.raises(SimError, match="model library is missing"):
        sim.model_header("tt", pdk_root=str(tmp_path))


def test_ngspice_error_is_raised(tmp_path):
    deck = "* broken\nV1 a 0 1\nR1 a 0 {nosuchparam}\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimError):
        sim.run(deck, tmp_path, timeout_s=60)


def test_failed_measure_is_raised(tmp_path):
    deck = ("* meas\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)\nR1 a 0 1k\n.control\ntran 0.1n 10n\n"
            "meas tran tx when v(a)=2 rise=1\n.endc\n.end\n")
    with pytest.raises(SimError, match="failed"):
        sim.run(deck, tmp_path, timeout_s=60)
