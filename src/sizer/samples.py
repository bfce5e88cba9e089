"""Monte Carlo samples of a bench, read from the run logs of a signoff run."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import sim


@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float
    low: float
    high: float

    @property
    def relative(self) -> float:
        """sigma / mean, as signoff's sigma/mean statistic."""
        if self.mean == 0:
            raise sim.SimError("sigma/mean of values whose mean is zero")
        return self.sigma / abs(self.mean)


def summary(values: list[float]) -> Summary:
    """Mean and sample standard deviation (n - 1), as signoff takes them."""
    values = list(values)
    if len(values) < 2:
        raise sim.SimError(f"a spread needs two values or more, not {len(values)}")
    bad = [v for v in values if not isinstance(v, (int, float)) or not math.isfinite(v)]
    if bad:
        raise sim.SimError(f"not a finite number: {bad[0]!r}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return Summary(len(values), mean, sigma, min(values), max(values))


def statistic(kind: str | None, values: list[float]) -> list[float]:
    """The figures that a sampled row's limits judge, as signoff takes them. 3sigma is the band
    mean - 3 sigma to mean + 3 sigma, and both of its ends must lie within the limits."""
    s = summary(values)
    table = {"sigma/mean": lambda: [s.relative], "sigma": lambda: [s.sigma], "mean": lambda: [s.mean],
             "3sigma": lambda: [s.mean - 3 * s.sigma, s.mean + 3 * s.sigma]}
    if kind not in table:
        raise sim.SimError(f"statistic {kind!r} is not one of {', '.join(table)}")
    return table[kind]()


def sample_logs(bench_dir: Path, corner: str) -> list[Path]:
    """run.log of every sample of `corner`, in sample order. A gap in the numbering, a sample
    folder without its log, or no sample at all fails."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    bench_dir = Path(bench_dir)
    found: dict[int, Path] = {}
    for folder in bench_dir.iterdir() if bench_dir.is_dir() else []:
        m = pattern.match(folder.name)
        if m:
            found[int(m.group(1))] = folder / "run.log"
    if not found:
        raise sim.SimError(f"{bench_dir}: no mismatch sample of {corner}")
    numbers = sorted(found)
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise sim.SimError(f"{bench_dir}: samples of {corner} are not numbered without a gap: {numbers}")
    missing = [str(p) for p in found.values() if not p.is_file()]
    if missing:
        raise sim.SimError(f"no run log: {missing[0]}")
    return [found[k] for k in numbers]


def per_sample(logs: list[Path], name: str, reduce=None) -> list[float]:
    """One value of figure `name` a sample. A figure printed several times in a run needs
    `reduce` (for example the mean of the steps); without it, a second value fails."""
    out = []
    for log in logs:
        values = sim.parse_figures(log.read_text(), [name])[name]
        if reduce is None:
            if len(values) != 1:
                raise sim.SimError(f"{log}: {name} printed {len(values)} times, not once")
            out.append(values[0])
        else:
            out.append(reduce(values))
    return out
