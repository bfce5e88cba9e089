"""width_estimate against widths measured on Magic's GDS."""
import math
from pathlib import Path

import pytest

from sizer.layout import LayoutError, width_estimate
from sizer.netlists import read_sizes

ROOT = Path(__file__).resolve().parents[1]

# Figures below are the top cell's bounding box in KLayout, read from the GDS that
# layout/sa_ci_cell.tcl wrote. The committed sizes were drawn by `make layout`, the other points
# by the same Magic command on a copy of layout/ whose params.tcl had the sizes given.
COMMITTED_WIDTH = 11.11
SECOND_POINT = {"caz_w": 7.0, "mci_w": 1.0, "mci_l": 6.0, "p1_w": 2.0}
SECOND_WIDTH = 12.49


@pytest.fixture
def sizes():
    return read_sizes(ROOT / "sizing" / "column_adc.sizes.toml")["sa_ci_cell"]


def width(sizes, **changes):
    return width_estimate({**sizes, **changes})


def test_committed_sizes(sizes):
    assert width(sizes) == pytest.approx(COMMITTED_WIDTH, abs=0.01)


def test_second_point(sizes):
    assert width(sizes, **SECOND_POINT) == pytest.approx(SECOND_WIDTH, abs=0.01)


def test_missing_size(sizes):
    del sizes["mci_l"]
    with pytest.raises(LayoutError, match="mci_l"):
        width_estimate(sizes)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_bad_size(sizes, value):
    with pytest.raises(ValueError, match="p1_l"):
        width(sizes, p1_l=value)


def test_bad_width_of_a_device(sizes):
    with pytest.raises(LayoutError, match="mci_w"):
        width(sizes, mci_w=math.nan)


def test_larger_caz_is_wider(sizes):
    assert width(sizes, caz_w=7.0) > width(sizes, caz_w=6.0) > COMMITTED_WIDTH


def test_logic_pitch_sets_committed_width(sizes):
    # C_az alone would give 10.99 um here, so small changes to caz_w leave the width alone
    assert width(sizes, caz_w=5.4) == width(sizes, caz_w=5.6) == width(sizes)
    assert width(sizes, lg_l=0.18) > width(sizes)


def test_widths_of_mosfets_do_not_count(sizes):
    assert width(sizes, mci_w=3.0, p1_w=8.0, n1_w=4.0) == width(sizes)


# The script keeps W for these rows. Magic draws 11.11 um at both values of each pair, clean at
# the first and with met2.2 errors at the second: SC's source against the VSS shield, N1's drain
# against the CLKD line, the VTOP line against the TCI spine.
@pytest.mark.parametrize("key, clean, colliding", [
    ("p1_l", 0.96, 0.97),
    ("n1_l", 3.18, 3.19),
    ("mci_l", 5.77, 5.78),
])
def test_collision_makes_it_wider(sizes, key, clean, colliding):
    assert width(sizes, **{key: clean}) == pytest.approx(COMMITTED_WIDTH, abs=0.001)
    assert width(sizes, **{key: colliding}) > COMMITTED_WIDTH + 0.001


# Colliding points, and the widths Magic drew clean once a larger caz_w moved xk out
# (caz_w 6.16 and 9.35).
@pytest.mark.parametrize("changes, clean_width", [
    ({"p1_l": 1.5}, 11.65),
    ({"mci_l": 8.0, "mcas_l": 2.0}, 14.84),
])
def test_width_a_clean_layout_needs(sizes, changes, clean_width):
    assert width(sizes, **changes) == pytest.approx(clean_width, abs=0.01)
