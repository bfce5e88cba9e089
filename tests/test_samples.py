import math

import pytest

from sizer import samples
from sizer.sim import SimError


def test_summary_by_hand():
    s = samples.summary([1.0, 2.0, 3.0, 4.0])
    assert s.mean == 2.5
    assert s.sigma == pytest.approx(math.sqrt(5 / 3))
    assert s.relative == pytest.approx(math.sqrt(5 / 3) / 2.5)


def test_two_samples_as_signoff_reads_them():
    # signoff printed 0.01214435 for these two step_mv values: the sample sigma, n - 1
    assert samples.summary([28.7529, 29.251]).relative == pytest.approx(0.01214435, rel=1e-5)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_low_and_high_in_any_order(values):
    s = samples.summary(values)
    assert (s.low, s.high, s.count) == (1.0, 3.0, 3)
    assert s.sigma == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")], [1.0, "2"]])
def test_too_few_or_garbled_values_fail(values):
    with pytest.raises(SimError):
        samples.summary(values)


def test_relative_of_zero_mean_fails():
    with pytest.raises(SimError, match="mean is zero"):
        samples.summary([-1.0, 1.0]).relative


def _bench(tmp_path, numbers, corner="tt_27C_1v80", text="step_mv = 25\n"):
    for k in numbers:
        d = tmp_path / f"{corner}_sample_{k}"
        d.mkdir()
        (d / "run.log").write_text(text.replace("25", str(25 + k)))
    (tmp_path / corner).mkdir(exist_ok=True)
    return tmp_path


def test_samples_come_in_order(tmp_path):
    bench = _bench(tmp_path, [3, 1, 2, 10, 4, 5, 6, 7, 8, 9])
    logs = samples.sample_logs(bench, "tt_27C_1v80")
    assert samples.per_sample(logs, "step_mv") == [25.0 + k for k in range(1, 11)]


def test_gap_in_samples_fails(tmp_path):
    with pytest.raises(SimError, match="gap"):
        samples.sample_logs(_bench(tmp_path, [1, 3]), "tt_27C_1v80")


def test_no_sample_fails(tmp_path):
    with pytest.raises(SimError, match="no mismatch sample"):
        samples.sample_logs(_bench(tmp_path, []), "tt_27C_1v80")
    with pytest.raises(SimError, match="no mismatch sample"):
        samples.sample_logs(tmp_path / "nowhere", "tt_27C_1v80")


def test_sample_without_log_fails(tmp_path):
    bench = _bench(tmp_path, [1, 2])
    (bench / "tt_27C_1v80_sample_2" / "run.log").unlink()
    with pytest.raises(SimError, match="no run log"):
        samples.sample_logs(bench, "tt_27C_1v80")


def test_other_corner_is_left_out(tmp_path):
    bench = _bench(tmp_path, [1, 2])
    _bench(tmp_path, [1], corner="ss_85C_1v62")
    assert len(samples.sample_logs(bench, "tt_27C_1v80")) == 2


def test_figure_printed_twice_needs_a_reduction(tmp_path):
    logs = samples.sample_logs(_bench(tmp_path, [1, 2], text="x = 1\nx = 3\n"), "tt_27C_1v80")
    with pytest.raises(SimError, match="printed 2 times"):
        samples.per_sample(logs, "x")
    assert samples.per_sample(logs, "x", reduce=max) == [3.0, 3.0]


@pytest.mark.parametrize("text", ["step_mv = abc\n", "other = 1\n"])
def test_garbled_or_missing_figure_fails(tmp_path, text):
    logs = samples.sample_logs(_bench(tmp_path, [1, 2], text=text), "tt_27C_1v80")
    with pytest.raises(SimError):
        samples.per_sample(logs, "step_mv")


# the figures that a sampled row's limits judge

def test_statistic_3sigma_gives_both_ends_of_the_band():
    values = [-4.0, -5.0, -6.0]
    s = samples.summary(values)
    assert samples.statistic("3sigma", values) == [pytest.approx(s.mean - 3 * s.sigma), pytest.approx(s.mean + 3 * s.sigma)]


def test_statistic_of_one_figure():
    assert samples.statistic("sigma/mean", [24.0, 26.0]) == [pytest.approx(samples.summary([24.0, 26.0]).relative)]


@pytest.mark.parametrize("kind", ["median", None])
def test_statistic_unknown_fails(kind):
    with pytest.raises(SimError, match="statistic"):
        samples.statistic(kind, [1.0, 2.0])
