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


def test_ktc_by_hand():
    # kT at 300.15 K = 4.144e-21 J; over 400 fF: 101.8 uV
    assert eq.ktc_noise(400e-15, 27) == pytest.approx(101.78e-6, rel=1e-3)
    assert eq.reset_noise_per_step(40e-15, 400e-15, 27) == pytest.approx(eq.ktc_noise(40e-15, 27) / 10)
    assert eq.threshold_noise(40e-15, 60e-15, 0, 27) == pytest.approx(
        (eq.ktc_noise(40e-15, 27) ** 2 + eq.ktc_noise(60e-15, 27) ** 2) ** 0.5)
    assert eq.ktc_noise(40e-15, 85) > eq.ktc_noise(40e-15, 27)


def test_overshoot_by_hand():
    # 0.3 uA into 40 fF for 5 ns: 37.5 mV held linear; with v_char = 30 mV, 30 ln(2.25) = 24.33 mV
    assert eq.overshoot_linear(0.3e-6, 40e-15, 5e-9) == pytest.approx(37.5e-3)
    assert eq.overshoot(0.3e-6, 40e-15, 5e-9, 30e-3) == pytest.approx(24.327e-3, rel=1e-4)
    # a short delay gives the linear form
    assert eq.overshoot(0.3e-6, 40e-15, 1e-12, 30e-3) == pytest.approx(7.5e-6, rel=1e-3)
    assert eq.overshoot_slope(0.3e-6, 40e-15, 5e-9, 30e-3) == pytest.approx(7.5e6 / 2.25)


def test_charge_and_weight_by_hand():
    assert eq.unit_charge(40e-15, 0.22, 0.03) == pytest.approx(10e-15)
    # 40 fF x 250 mV over 40 fF x 7.8125 mV = 32 codes
    assert eq.coarse_weight(40e-15, 0.25, 40e-15, 7.8125e-3) == pytest.approx(32)
    assert eq.ramp_lsb(40e-15, 0.25, 40e-15) == pytest.approx(7.8125e-3)


def test_mismatch_terms_by_hand():
    # 0.47 % over sqrt(4.35^2 um2) = 0.108 %
    assert eq.mim_sigma(4.2, 4.2) == pytest.approx(0.0047 / 4.35)
    # x = 1.25: gm_id v_char x / (1 + x) = 25 * 0.03 * 1.25 / 2.25 = 0.4167, halved at exponent 0.5
    assert eq.overshoot_vth_gain(0.3e-6, 40e-15, 5e-9, 30e-3, 25) == pytest.approx(0.41667, rel=1e-4)
    assert eq.overshoot_vth_gain(0.3e-6, 40e-15, 5e-9, 30e-3, 25, 0.5) == pytest.approx(0.20833, rel=1e-4)
    # 0.42 x 0.15 um x 8.325 fF/um2 x 50 mV / 2 over 60 fF = 0.2186 mV
    assert eq.switch_injection_offset(0.42, 0.15, 60e-15, 0.05) == pytest.approx(
        0.42 * 0.15 * eq.COX * 0.05 / 2 / 60e-15)
    # 3 V/us x 4 ns x 10 /V x 10 mV = 1.2 mV
    assert eq.delay_offset(3e6, 4e-9, 10, 0.01) == pytest.approx(1.2e-3)
    assert eq.root_sum_square({"a": 3, "b": 4}) == pytest.approx(5)


@pytest.mark.parametrize("call", [
    lambda: eq.ktc_noise(0, 27), lambda: eq.ktc_noise(40e-15, -300), lambda: eq.threshold_noise(40e-15, 60e-15, -1, 27),
    lambda: eq.overshoot_linear(-1e-6, 40e-15, 5e-9), lambda: eq.overshoot(0.3e-6, 40e-15, 5e-9, 0),
    lambda: eq.unit_charge(40e-15, -0.3, 0.01), lambda: eq.coarse_weight(40e-15, 0.25, 0, 1e-3),
    lambda: eq.ramp_lsb(40e-15, 0.25, 40e-15, 0), lambda: eq.overshoot_vth_gain(0.3e-6, 40e-15, 5e-9, 0.03, 25, 1.0),
    lambda: eq.switch_injection_offset(0.42, 0.15, 0, 0.05), lambda: eq.delay_offset(3e6, 4e-9, 0, 0.01),
    lambda: eq.root_sum_square({}), lambda: eq.root_sum_square({"a": float("nan")}),
    lambda: eq.root_sum_square({"a": -0.1})])
def test_bad_inputs_fail(call):
    with pytest.raises(ValueError):
        call()
