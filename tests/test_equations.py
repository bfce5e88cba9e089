import pytest

from sizer import equations as eq


def test_mim_cap_by_hand():
    # 2 fF/um2 * (14 + 0.15)^2 = 400.445 fF; (4.2 + 0.15)^2 * 2 = 37.845 fF
    assert eq.mim_cap(14, 14) == pytest.approx(400.445e-15, rel=1e-9)
    assert eq.mim_cap(4.2, 4.2) == pytest.approx(37.845e-15, rel=1e-9)


def test_cox_and_cgs_by_hand():
    # 3.9 * 8.854e-12 / 4.148e-9 = 8.325e-3 F/m2 = 8.325 fF/um2
    assert eq.COX == pytest.approx(8.325e-15, rel=1e-3)
    assert eq.cgs_sat(0.42, 1.0) == pytest.approx(2 / 3 * 0.42 * 8.325e-15, rel=1e-3)


def test_step_on_vtop():
    # 40 fF * 250 mV / 400 fF = 25 mV
    assert eq.step_on_vtop(40e-15, 0.25, 400e-15) == pytest.approx(0.025)


@pytest.mark.parametrize("args", [(0, 1), (1, -1)])
def test_bad_sizes_fail(args):
    with pytest.raises(ValueError):
        eq.mim_cap(*args)
    with pytest.raises(ValueError):
        eq.cgs_sat(*args)


def test_nfet_vth_sigma_by_hand():
    # 3.356 mV * 1.056 * 1.5483 * 1.1323 / sqrt(0.42) = 9.59 mV: the 9.6 mV of M_ci at review
    assert eq.nfet_vth_sigma(0.42, 1.0) == pytest.approx(9.59e-3, rel=2e-3)
    assert eq.nfet_vth_sigma(0.42, 1.0, repeats=100) == pytest.approx(eq.nfet_vth_sigma(0.42, 1.0) / 10)
    assert eq.nfet_vth_sigma(0.84, 1.0) < eq.nfet_vth_sigma(0.42, 1.0)


@pytest.mark.parametrize("args", [(0, 1, 1), (0.42, -1, 1), (0.42, 1, 0)])
def test_nfet_vth_sigma_of_no_device_fails(args):
    with pytest.raises(ValueError):
        eq.nfet_vth_sigma(*args)
