"""Worst case of a spec row across its corners, and its normalised margin."""
from __future__ import annotations

import math
from dataclasses import dataclass


class AggregateError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    name: str
    side: str
    margin: float
    met: bool
    stretch: bool
    greatest: float | None = None
    greatest_corner: str | None = None
    least: float | None = None
    least_corner: str | None = None

    @property
    def value(self) -> float:
        """The value on the side that sets the margin."""
        return self.greatest if self.side == "max" else self.least

    @property
    def corner(self) -> str:
        return self.greatest_corner if self.side == "max" else self.least_corner


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _scale(row, limit: float) -> float:
    """What a margin is divided by: the row's own scale where the spec file gives one, else the
    limit. A limit of 0 has no size, so such a row must have a scale (design review R19)."""
    scale = getattr(row, "scale", None)
    if scale is not None:
        if not _finite(scale) or scale <= 0:
            raise AggregateError(f"row {row.name}: scale {scale!r} is not a positive number")
        return float(scale)
    if limit == 0:
        raise AggregateError(f"row {row.name}: a limit of 0 needs a scale in the spec file")
    return abs(limit)


def _limits(row) -> tuple[float | None, float | None]:
    low, high = row.min, row.max
    for side, limit in (("min", low), ("max", high)):
        if limit is not None and not _finite(limit):
            raise AggregateError(f"row {row.name}: {side} = {limit!r} is not a finite number")
    if low is None and high is None:
        raise AggregateError(f"row {row.name}: neither min nor max is given")
    if low is not None and high is not None and low > high:
        raise AggregateError(f"row {row.name}: min {low} is above max {high}")
    return low, high


def _values(row, figures, corners: list[str]) -> dict[str, list[float]]:
    if not corners:
        raise AggregateError(f"row {row.name}: no corner to hold at")
    if len(set(corners)) != len(corners):
        raise AggregateError(f"row {row.name}: a corner is listed twice in {corners}")

    for corner in figures:
        if corner not in corners:
            raise AggregateError(f"row {row.name}: {row.figure} given at unknown corner {corner}")

    for corner in corners:
        if corner not in figures:
            raise AggregateError(f"row {row.name}: no {row.figure} at corner {corner}")
        values = figures[corner]
        if not isinstance(values, (list, tuple)):
            raise AggregateError(f"row {row.name}: {row.figure} at corner {corner} is {values!r}, not a list of values")
        if not values:
            raise AggregateError(f"row {row.name}: {row.figure} at corner {corner} has no value")
        for index, value in enumerate(values, 1):
            if not _finite(value):
                raise AggregateError(
                    f"row {row.name}: {row.figure} at corner {corner}, value {index}, is {value!r}, not a finite number")

    return {corner: list(figures[corner]) for corner in corners}


def worst(row, figures, corners) -> Worst:
    """Worst value of `row` over `corners`. `figures` maps each corner to every value printed
    under the row's figure there. A tie goes to the corner listed first."""
    low, high = _limits(row)
    corners = list(corners)
    values = _values(row, figures, corners)

    # extremes over the values, then over the corners
    highest = {corner: max(values[corner]) for corner in corners}
    lowest = {corner: min(values[corner]) for corner in corners}
    greatest_corner = max(corners, key=highest.__getitem__)
    least_corner = min(corners, key=lowest.__getitem__)
    greatest = highest[greatest_corner]
    least = lowest[least_corner]

    # normalised margin
    if low is None:
        side, margin = "max", (high - greatest) / _scale(row, high)
        least = least_corner = None
    elif high is None:
        side, margin = "min", (least - low) / _scale(row, low)
        greatest = greatest_corner = None
    else:
        # A window of zero width (min = max) is normalised as a one-sided limit would be.
        half = (high - low) / 2 or _scale(row, high)
        above = (high - greatest) / half
        below = (least - low) / half
        side, margin = ("max", above) if above <= below else ("min", below)

    return Worst(row.name, side, margin, margin >= 0, bool(row.stretch),
                 greatest, greatest_corner, least, least_corner)


def worst_all(rows, figures_by_row, corners_by_row) -> dict[str, Worst]:
    """worst() of every row, by row name. Figures of a row that is not in `rows` fail."""
    names = [row.name for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise AggregateError(f"row {name} is given twice")
    for name in figures_by_row:
        if name not in names:
            raise AggregateError(f"figures given for row {name}, which is not a row")

    results = {}
    for row in rows:
        for what, table in (("figures", figures_by_row), ("corners", corners_by_row)):
            if row.name not in table:
                raise AggregateError(f"row {row.name}: no {what} given")
        results[row.name] = worst(row, figures_by_row[row.name], corners_by_row[row.name])
    return results


def shortfall(result: Worst) -> float:
    return max(0.0, -result.margin)
