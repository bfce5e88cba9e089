"""The bank form of step_timing that scripts/slice_bias_replicas.py runs against the mult replicas."""
from pathlib import Path

import pytest

from conftest import load_script
from sizer import sim

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "step_timing.sp"
BANKS = ROOT / "benches" / "ci_sigma.sp"
REPLICA_N = "XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w={rep_n_w} l={rep_n_l} mult=100\n"
REPLICA_CAS = "XRC VCASR VCASR VXT VSS sky130_fd_pr__nfet_01v8 w={rep_cas_w} l={rep_cas_l} mult=100\n"


def devices(text: str) -> str:
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


@pytest.fixture(scope="module")
def study():
    return load_script("slice_bias_replicas")


def test_replicas_become_banks(study):
    banks = study.bank_cells(BANKS.read_text())
    text = study.bank_form(DECK.read_text(), banks)
    assert "mult=" not in devices(text)
    for line in ("XRN VBNR VBNR VSS VSS bank100 w={rep_n_w} l={rep_n_l}",
                 "XRB VBIASR VBIASR VLSBC VSS bank100 w={rep_ci_w} l={rep_ci_l}",
                 "XRC VCASR VCASR VXT VSS bank100 w={rep_cas_w} l={rep_cas_l}",
                 "IBN VSUPB VBNR {100 * ibn}", "IBB VSUPB VBIASR {100 * ibias}", "ICB VSUPB VCASR {100 * ibias}"):
        assert text.count(line + "\n") == 1, line
    assert text.count(" bank100 w=") == 3
    assert text.count(banks) == 1
    column = text.index(" column_adc\n")
    assert all(column < text.index(f"\n{name} ") for name in ("XRN", "XRB", "XRC"))


def test_single_form_drops_mult_alone(study):
    text = DECK.read_text()
    single = study.single_form(text)
    assert "mult=" not in devices(single)
    assert single == text.replace("} mult=100\n", "}\n")


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace(REPLICA_N, REPLICA_N.replace(" mult=100", "")), r":\d+: replica XRN carries no mult=100"),
    (lambda t: t.replace(REPLICA_CAS, REPLICA_CAS.replace(" l={rep_cas_l}", "")), r":\d+: 'XRC .*' is not"),
    (lambda t: t.replace(REPLICA_CAS, REPLICA_CAS.replace("mult=100", "mult=10")), r":\d+: 'XRC .*' is not"),
    (lambda t: t.replace("IBN VSUPB VBNR {ibn}\n", ""), r":\d+: replica XRN has 0 current sources into VBNR"),
    (lambda t: t.replace("IBB VSUPB VBIASR {ibias}", "IBB VSUPB VBIASR {100 * ibias}"),
     r":\d+: the feed of XRB already carries 100 times"),
    (lambda t: t.replace(REPLICA_N, "").replace("VSE SS_EN 0 0\n", "VSE SS_EN 0 0\n" + REPLICA_N),
     r":\d+: the column_adc instance comes after replica XRN"),
])
def test_garbled_decks_fail(study, garble, message):
    text = DECK.read_text()
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(sim.SimError, match=r"^benches/step_timing\.sp" + message):
        study.bank_form(garbled, study.bank_cells(BANKS.read_text()))
