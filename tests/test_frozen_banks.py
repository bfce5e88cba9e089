"""The optimiser's form of ci_sigma, with each bias bank frozen into one device."""
from pathlib import Path

import pytest

from sizer import bench, netlists, ngspice, sim

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ci_sigma.sp"
TT = ngspice.Point("tt_27C_1v80", "tt", 27, 1.8)
DUT = "XDUT VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI sa_ci_cell\n"
BANK_N = "XRN VBNR VBNR VSS VSS bank100 w={rep_n_w} l={rep_n_l}\n"
BANK_CI = "XRB VBIASR VBIASR VLSBC VSS bank100 w={rep_ci_w} l={rep_ci_l}\n"
BANK_CAS = "XRC VCASR VCASR VXT VSS bank100 w={rep_cas_w} l={rep_cas_l}\n"
LINES = ["vbias_mv", "vbn_mv", "vcas_mv"]


def test_banks_become_single_frozen_devices():
    text = DECK.read_text()
    frozen = bench.frozen_banks(text)
    for line in ("XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w={rep_n_w} l={rep_n_l} mult=1e12",
                 "XRB VBIASR VBIASR VLSBC VSS sky130_fd_pr__nfet_01v8 w={rep_ci_w} l={rep_ci_l} mult=1e12",
                 "XRC VCASR VCASR VXT VSS sky130_fd_pr__nfet_01v8 w={rep_cas_w} l={rep_cas_l} mult=1e12",
                 "IBN VSUPB VBNR {ibn}", "IBB VSUPB VBIASR {ibias}", "ICB VSUPB VCASR {ibias}"):
        assert frozen.count(line + "\n") == 1, line
    assert "100 *" not in frozen
    assert not any(line in frozen for line in (BANK_N, BANK_CI, BANK_CAS))
    assert bench.bench_params(frozen) == bench.bench_params(text)


def moved_dut(text: str) -> str:
    return text.replace(DUT, "").replace(BANK_CAS, BANK_CAS + DUT)


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace(BANK_CI, ""), r"expected one 'XRB .*', found 0"),
    (lambda t: t.replace(BANK_CAS, BANK_CAS + BANK_CAS), r"expected one 'XRC .*', found 2"),
    (moved_dut, r":\d+: XDUT comes after the bias bank"),
    (lambda t: t.replace("{100 * ibias}", "{ibias}", 1), r"expected one 'IBB VSUPB VBIASR \{100 \* ibias\}', found 0"),
    (lambda t: t.replace(BANK_N, BANK_N.replace("\n", " mult=100\n")), r":\d+: XRN already carries a mult"),
    (lambda t: t.replace("l={l}\n", "l={l} mult=2\n", 1), r":\d+: XR0 already carries a mult"),
])
def test_garbled_decks_fail(garble, message):
    text = DECK.read_text()
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(sim.SimError, match=r"^benches/ci_sigma\.sp.*" + message):
        bench.frozen_banks(garbled)


def test_frozen_lines_hold_still_while_the_column_draws(tmp_path):
    text = DECK.read_text()
    name = "benches/ci_sigma.sp, banks frozen"
    nets = netlists.write_parametric(ROOT, ["sa_ci_cell"], tmp_path / "netlists")
    defaults = {**bench.bench_params(text), **bench.sizes(ROOT, "sa_ci_cell")}
    deck = ngspice.split_deck(bench.frozen_banks(text), name)
    with ngspice.Worker(TT, deck, nets, tmp_path / "mismatch", defaults, mismatch=True) as worker:
        zero = worker.sample(0, names=LINES + ["step_mv"])
        one = worker.sample(1, names=LINES + ["step_mv"])
    # ngspice prints 6 digits (0.01 mV on VCAS), far below a bank's own sigma
    for line in LINES:
        assert zero[line][0] == pytest.approx(one[line][0], abs=0.01), line
    assert abs(zero["step_mv"][0] - one["step_mv"][0]) > 0.01
