import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sizer import budget, equations as eq, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "column_adc.toml"


@pytest.fixture(scope="module")
def real():
    return spec.load(SPEC)


def with_budget(s, **changes):
    return dataclasses.replace(s, budget={**s.budget, **changes})


def test_first_cut_by_hand(real):
    cut = budget.first_cut(real)
    lsb = 0.8 / 1024
    # C_T = kT / (0.13 LSB)^2 at 27 C = 4.1441e-21 / (101.56 uV)^2 = 401.7 fF
    assert cut.c_t == pytest.approx(4.1441e-21 / (0.13 * lsb) ** 2, rel=1e-3)
    assert cut.c_t == pytest.approx(401.7e-15, rel=1e-3)
    # C_ci = s C_T / 250 mV; C_L the rest
    assert cut.c_ci == pytest.approx(0.025 * cut.c_t / 0.25)
    assert cut.c_l + cut.c_ci == pytest.approx(cut.c_t)
    # ramp: a coarse step is 32 codes of 250 mV / 32; 64 codes are 0.5 V
    assert cut.ramp_lsb == pytest.approx(7.8125e-3)
    assert cut.ramp_swing == pytest.approx(0.5)
    # trim: 0.9 % of 250 mV; codes 0..15 about 8
    assert cut.trim_step_lsbc == pytest.approx(2.25e-3)
    assert (cut.trim_low, cut.trim_high) == (pytest.approx(-0.072), pytest.approx(0.063))
    assert cut.v_lsbc + cut.v_os == pytest.approx(0.25)
    assert 0 < cut.v_os < eq.overshoot_linear(cut.i_ci, cut.c_ci, 5e-9)


def test_c_az_by_hand(real):
    # 0.06 LSB on V_top is 0.4687 mV on V_ci; kT/C_ci (85 C) and 120 uV leave the rest to kT/C_az
    cut = budget.first_cut(real)
    kt = eq.K_B * (85 + 273.15)
    on_vci = 0.06 * 0.8 / 1024 * cut.c_t / cut.c_ci
    left = on_vci ** 2 - kt / cut.c_ci - 120e-6 ** 2
    assert cut.c_az_min == pytest.approx(kt / left)
    assert 55e-15 < cut.c_az_min < 65e-15


def test_comparator_noise_just_past_the_budget_fails(real):
    cut = budget.first_cut(real)
    on_vci = 0.06 * 0.8 / 1024 * cut.c_t / cut.c_ci
    room = math.sqrt(on_vci ** 2 - eq.ktc_noise(cut.c_ci, 85) ** 2) * 1e6
    budget.first_cut(with_budget(real, ci_comparator_noise_uv=room * 0.999))
    with pytest.raises(budget.BudgetError, match="nothing for C_az"):
        budget.first_cut(with_budget(real, ci_comparator_noise_uv=room * 1.001))


@pytest.mark.parametrize("key", ["dv_ci_v", "sampling_noise_lsb", "loop_delay_ns"])
def test_missing_or_garbled_budget_entry_fails(real, key):
    gone = dict(real.budget)
    del gone[key]
    with pytest.raises(budget.BudgetError, match=key):
        budget.first_cut(dataclasses.replace(real, budget=gone))
    with pytest.raises(budget.BudgetError, match=key):
        budget.first_cut(with_budget(real, **{key: "garbled"}))


def test_committed_mismatch_terms(real):
    point, terms = budget.committed_mismatch(real, ROOT)
    assert point.i_ci == pytest.approx(0.2939e-6) and point.v_lsbc == pytest.approx(0.2086)
    # weak inversion: gm/I_D = 1 / (n U_T), about 30 /V at 27 C
    assert point.gm_id_mci == pytest.approx(1 / (1.3 * 0.025865), rel=1e-3)
    assert max(terms, key=terms.get) == "M_ci through V_os"
    assert all(value > 0 for value in terms.values())


def test_sheet_names_row_3(real):
    text = "\n".join(budget.sheet(real, ROOT))
    assert "C_az at least" in text
    assert "row ci_step_sigma max 1.00%" in text


def test_budget_command_on_a_read_only_copy(tmp_path, file_hashes):
    copy = tmp_path / "copy"
    for folder in ("spec", "signoff", "sizing", "benches", "templates"):
        shutil.copytree(ROOT / folder, copy / folder)
    for path in copy.rglob("*"):
        if path.is_file():
            path.chmod(0o444)
    before = file_hashes(copy)
    p = subprocess.run([sys.executable, "-m", "sizer.cli", "budget", "--spec", str(copy / "spec" / "column_adc.toml")],
                       cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "src")})
    assert p.returncode == 0, p.stderr
    assert "root-sum-square" in p.stdout
    assert file_hashes(copy) == before


def test_budget_command_on_a_missing_spec_fails(tmp_path):
    p = subprocess.run([sys.executable, "-m", "sizer.cli", "budget", "--spec", str(tmp_path / "nokit.toml")],
                       cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "src")})
    assert p.returncode == 1 and "nokit.toml" in p.stderr
