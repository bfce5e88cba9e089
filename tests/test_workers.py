"""The corner workers' invariants: model loads by count, repeatable figures, Monte Carlo by seed,
a second simulation in batch, and the errors that must fail loudly."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import re
import time

import numpy as np
import pytest

from sizer import bench, ngspice, sim

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "tests" / "cases" / "ci_loop.sp"
CELL = [ROOT / "netlist" / "sa_ci_cell.spice"]
TT = ngspice.Point("tt_27C_1v80", "tt", 27, 1.8)
SS = ngspice.Point("ss_85C_1v62", "ss", 85, 1.62)
FF = ngspice.Point("ff_0C_1v98", "ff", 0, 1.98)
NAMES = ["step_mv", "v_off_mv", "delay_ns"]


def loop_deck(text: str | None = None) -> ngspice.Deck:
    return ngspice.split_deck(text or LOOP.read_text(), "tests/cases/ci_loop.sp")


def test_model_loads_are_one_a_corner_and_one_for_mismatch(tmp_path):
    with ngspice.CornerPool([TT, SS, FF], loop_deck(), CELL, tmp_path, {"ibias": 0.3e-6}, active=3,
                            mismatch_point=TT) as pool:
        for ibias in (0.27e-6, 0.30e-6, 0.33e-6):
            got = pool.evaluate({"ibias": ibias}, NAMES)
            assert list(got) == [TT.name, SS.name, FF.name]
        assert pool.model_loads == 3
        assert sum(w.evaluations for w in pool.workers.values()) == 9
        pool.samples(2, names=NAMES)
        assert pool.model_loads == 4


def test_warm_worker_repeats_a_candidate(tmp_path):
    with ngspice.Worker(TT, loop_deck(), CELL, tmp_path, {"ibias": 0.3e-6}) as w:
        first = w.evaluate({"ibias": 0.3e-6}, NAMES, "A")
        other = w.evaluate({"ibias": 0.33e-6}, NAMES, "B")
        again = w.evaluate({}, NAMES, "A again, from the defaults")
        assert w.model_loads == 1
    assert again == first
    assert other["step_mv"] != first["step_mv"]


def test_mismatch_samples_differ_and_repeat(tmp_path):
    with ngspice.Worker(TT, loop_deck(), CELL, tmp_path, {"ibias": 0.3e-6}, mismatch=True) as w:
        zero = w.sample(0, names=NAMES)
        one = w.sample(1, names=NAMES)
        zero_again = w.sample(0, names=NAMES)
        assert w.model_loads == 1
    assert zero["step_mv"] != one["step_mv"]
    assert zero_again == zero


def test_sample_k_is_the_same_draw_on_another_worker(tmp_path):
    # the optimiser splits a Monte Carlo set over several mismatch workers by k
    with ngspice.Worker(TT, loop_deck(), CELL, tmp_path / "a", {"ibias": 0.3e-6}, mismatch=True) as a, \
         ngspice.Worker(TT, loop_deck(), CELL, tmp_path / "b", {"ibias": 0.3e-6}, mismatch=True) as b:
        a.sample(0, names=NAMES)
        a.sample(1, names=NAMES)
        after_others = a.sample(2, names=NAMES)
        alone = b.sample(2, names=NAMES)
    assert alone == after_others


def test_drawn_samples_are_the_same_on_one_worker_or_two(tmp_path):
    once = ["mci_id_ua", "n1_gm_id"]
    one = ngspice.draw_samples(TT, loop_deck(), CELL, tmp_path / "one", {"ibias": 0.3e-6}, once, 3, 1, "one")
    two = ngspice.draw_samples(TT, loop_deck(), CELL, tmp_path / "two", {"ibias": 0.3e-6}, once, 3, 2, "two")
    assert one == two and len(one) == 3
    assert one[0]["mci_id_ua"] != one[1]["mci_id_ua"]


def test_a_figure_printed_twice_fails_a_drawn_sample(tmp_path):
    text = LOOP.read_text().replace(".endc", 'echo "mci_id_ua = 1"\n.endc', 1)
    with pytest.raises(sim.SimError, match="mci_id_ua printed 2 times"):
        ngspice.draw_samples(TT, loop_deck(text), CELL, tmp_path, {"ibias": 0.3e-6}, ["mci_id_ua"], 2, 1, "twice")


def test_worker_agrees_with_a_batch_run_of_ci_steps(tmp_path):
    """Second simulation: the same deck and models in `ngspice -b`."""
    text = (ROOT / "benches" / "ci_steps.sp").read_text()
    names = ["step_mv", "each_step_mv", "spread_lsb", "step_ns", "tci_off_mv", "ia_ua"]
    def in_worker():
        with ngspice.Worker(TT, ngspice.split_deck(text, "benches/ci_steps.sp"), CELL, tmp_path / "worker", {}) as w:
            return w.evaluate({}, names)

    def in_batch():
        deck = sim.assemble(text, CELL, *bench.parse_corner(TT.name))
        return sim.parse_figures(sim.run(deck, tmp_path / "batch"), names)

    with ThreadPoolExecutor(2) as pool:
        worker, batch = pool.submit(in_worker), pool.submit(in_batch)
        worker, batch = worker.result(), batch.result()
    for name in names:
        assert worker[name] == batch[name], name


def test_waveforms_come_back_through_rawread(tmp_path):
    with ngspice.Worker(TT, loop_deck(), CELL, tmp_path, {"ibias": 0.3e-6}) as w:
        waves = w.waveforms({}, ["v(vtop)", "v(vci)"])
        figures = w.evaluate({})
    time, vtop = waves["v(vtop)"]
    assert np.interp(200e-9, time, vtop) == pytest.approx(figures["v_begin"][0], abs=2e-6)
    assert np.interp(249.9e-9, time, vtop) == pytest.approx(figures["v_end"][0], abs=2e-6)
    # ngspice refuses to write an unknown vector, and the worker fails on its error line
    with pytest.raises(ngspice.WorkerError, match="'write'"):
        with ngspice.Worker(TT, loop_deck(), CELL, tmp_path / "b", {}) as w:
            w.waveforms({}, ["v(nowhere)", "v(vtop)"])


# Errors name the corner, the deck and the candidate
def test_ngspice_error_fails_loudly(tmp_path):
    text = LOOP.read_text().replace("tran 0.01n 450n 0 0.1n", "tran 0.01n 450n 0 0.1n\nlet broken = v(nowhere)")
    with ngspice.Worker(TT, loop_deck(text), CELL, tmp_path, {}) as w:
        with pytest.raises(ngspice.WorkerError, match=r"worker tt_27C_1v80, deck tests/cases/ci_loop.sp, candidate X"):
            w.evaluate({}, label="X")


def test_missing_and_garbled_figures_fail(tmp_path):
    text = LOOP.read_text().replace('echo "ramp_step_mv = $&ramp_mv"', 'echo "ramp_step_mv = $&ramp_mv"\necho "garbled = many"')
    with ngspice.Worker(TT, loop_deck(text), CELL, tmp_path, {}) as w:
        with pytest.raises(ngspice.WorkerError, match="figure nofigure was not printed"):
            w.evaluate({}, ["nofigure"])
        with pytest.raises(ngspice.WorkerError, match="'many' is not a number"):
            w.evaluate({}, ["garbled"])


def test_crash_fails(tmp_path):
    with ngspice.Worker(TT, loop_deck(), CELL, tmp_path, {}) as w:
        w.start()
        w.kill()
        with pytest.raises(ngspice.WorkerError, match="ngspice (exited|is gone)"):
            w.evaluate({}, label="after a crash")


def test_hung_run_fails_on_the_guard(tmp_path):
    with ngspice.Worker(TT, loop_deck(), CELL, tmp_path, {}, guard_s=0.5) as w:
        with pytest.raises(ngspice.WorkerError, match="no answer in 0.5 s"):
            w.evaluate({})


def test_unknown_parameter_and_wrong_worker_fail(tmp_path):
    with ngspice.Worker(TT, loop_deck(), CELL, tmp_path, {"ibias": 0.3e-6}) as w:
        with pytest.raises(ngspice.WorkerError, match="nokit_w is no parameter"):
            w.evaluate({"nokit_w": 1.0})
        with pytest.raises(ngspice.WorkerError, match="samples need the mismatch worker"):
            w.sample(0)
    with pytest.raises(ngspice.WorkerError, match="is not a parameter value"):
        ngspice.value_text(float("nan"))


@pytest.mark.parametrize("text, message", [
    ("* t\nR1 a 0 1\n.end\n", "0 .control blocks"),
    ("* t\n.control\nop\n.endc\n.control\nop\n.endc\n", "2 .control blocks"),
    ("* t\n.control\nop\n", "never closed"),
    ("* t\n.endc\n", "without .control"),
    ("", "empty deck"),
])
def test_garbled_decks_fail(text, message):
    with pytest.raises(ngspice.WorkerError, match=message):
        ngspice.split_deck(text, "case")


def test_split_keeps_circuit_and_control():
    deck = ngspice.split_deck("* title\nR1 a 0 {r}\n.param r = 1k\n.control\n* label\nop\nprint v(a)\n.endc\n.end\n", "x")
    assert deck.title == "* title"
    assert deck.circuit == "R1 a 0 {r}\n.param r = 1k"
    assert deck.control == ("op", "print v(a)")


# Noise sources in transient decks are trrandom type 2, never trnoise (design review R6)
TRNOISE = re.compile(r"\btrnoise\s*\(", re.IGNORECASE)
TRRANDOM = re.compile(r"\btrrandom\s*\(\s*(\S+)", re.IGNORECASE)


def noise_source_faults(text: str) -> list[str]:
    faults = []
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split(";", 1)[0]
        if code.lstrip().startswith("*"):
            continue
        if TRNOISE.search(code):
            faults.append(f"line {number}: trnoise does not repeat under a seed")
        for kind in TRRANDOM.findall(code):
            if kind != "2":
                faults.append(f"line {number}: trrandom type {kind}, not 2 (Gaussian)")
    return faults


def test_no_deck_uses_trnoise():
    decks = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "tests" / "cases").glob("*.sp")) \
        + sorted((ROOT / "studies").glob("*.sp"))
    assert decks
    for deck in decks:
        assert noise_source_faults(deck.read_text()) == [], deck


@pytest.mark.parametrize("line, bad", [
    ("VN n 0 dc 0 trrandom(2 10n 0 1m 0)", False),
    ("VN n 0 dc 0 trnoise(1m 10n 0 0)", True),
    ("VN n 0 dc 0 TRNOISE (1m 10n 0 0)", True),
    ("VN n 0 dc 0 trrandom(1 10n 0 1m 0)", True),
    ("* VN n 0 dc 0 trnoise(1m 10n 0 0)", False),
])
def test_noise_source_check(line, bad):
    assert bool(noise_source_faults(line)) == bad


def test_parametric_netlist_gives_the_numeric_figures(tmp_path):
    from sizer import netlists

    sizes = bench.sizes(ROOT, "sa_ci_cell")
    nets = netlists.write_parametric(ROOT, ["sa_ci_cell"], tmp_path / "netlists")
    with ngspice.Worker(TT, loop_deck(), nets, tmp_path / "parametric", {"ibias": 0.3e-6, **sizes}) as w:
        committed = w.evaluate({}, NAMES)
        wider = w.evaluate({"mci_w": 2 * sizes["mci_w"]}, NAMES)
        back = w.evaluate({}, NAMES)
    with ngspice.Worker(TT, loop_deck(), CELL, tmp_path / "numeric", {}) as w:
        numeric = w.evaluate({}, NAMES)
    assert committed == numeric == back
    assert wider["step_mv"] != committed["step_mv"]


def test_first_failure_keeps_the_order_of_the_tasks():
    def task(value, delay):
        def run(stop):
            time.sleep(delay)
            return value
        return run
    assert ngspice.first_failure([task("a", 0.05), task("b", 0.0)], 2) == ["a", "b"]


def test_first_failure_raises_and_stops_the_others():
    seen = []

    def failing(stop):
        raise ngspice.WorkerError("worker 0: no figures")

    def long(stop):
        for _ in range(200):
            if stop.is_set():
                seen.append("stopped")
                return "cut"
            time.sleep(0.01)
        return "ran out"

    with pytest.raises(ngspice.WorkerError, match="no figures"):
        ngspice.first_failure([long, failing], 2)
    assert seen == ["stopped"]
