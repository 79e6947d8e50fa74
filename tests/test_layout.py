#------------------------------------------------------------------------------
# test_layout.py
# Centroids of the matched groups in the core layout
#------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "nanobias_core.py"
spec = importlib.util.spec_from_file_location("nanobias_core_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

TOLERANCE = 0.001    # um

# Groups centred on their own array, the fixed DAC group aside
CENTRED = {
    "ptat":         "12",
    "ctat":         "ms",
    "ptat_copy":    "ab",
    "dac":          "s01234",
    "mirror_ptat":  "ab",
    "mirror_ctat":  "ab",
    "cascode_ptat": "ab",
    "cascode_ctat": "ab",
}


def mean(points):
    points = list(points)
    if not points:
        raise ValueError("empty group")
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def centre(units, array):
    xs = [unit.x for unit in units if unit.array == array]
    ys = [unit.y for unit in units if unit.array == array]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def centroid(units, array, letter):
    return mean((unit.x, unit.y) for unit in units if unit.array == array and unit.letter == letter)


def off_centre(units):
    """Every matched group whose centroid misses its array's centre: [(array, letter, dx, dy)]."""
    misses = []
    for array, letters in CENTRED.items():
        cx, cy = centre(units, array)
        for letter in letters:
            x, y = centroid(units, array, letter)
            if abs(x - cx) > TOLERANCE or abs(y - cy) > TOLERANCE:
                misses.append((array, letter, x - cx, y - cy))
    return misses


def dac_pitch(units):
    return sorted({round(unit.x, 6) for unit in units if unit.array == "dac"})[1:3]


def strip_centroids(order):
    strips = layout.floorplan(order=order).strips
    return {letter: mean((x, 0.0) for (x, _), s in zip(strips, order) if s == letter)[0] for letter in "pc"}


@pytest.fixture(scope="module")
def units():
    return layout.floorplan().units


def test_groups_are_centred(units):
    assert off_centre(units) == []


def test_dac_groups_are_point_symmetric(units):
    cx, cy = centre(units, "dac")
    where = {(round(unit.x, 3), round(unit.y, 3)): unit.letter for unit in units if unit.array == "dac"}
    unpaired = [(x, y, letter) for (x, y), letter in where.items()
                if where.get((round(2 * cx - x, 3), round(2 * cy - y, 3))) != letter]
    left, right = dac_pitch(units)
    assert sorted(letter for _, _, letter in unpaired) == ["d", "f"]
    assert all(abs(abs(x - cx) - (right - left)) < TOLERANCE and abs(y - cy) < TOLERANCE for x, y, _ in unpaired)


def test_group_sizes(units):
    count = lambda array, letter: sum(unit.array == array and unit.letter == letter for unit in units)
    assert (count("ptat", "1"), count("ptat", "2")) == (1, 8)
    assert [count("dac", letter) for letter in "sf01234"] == [28, 45, 1, 2, 4, 8, 16]


def test_bit0_takes_the_centre_cell(units):
    cells = [unit for unit in units if unit.array == "dac" and unit.letter == "0"]
    assert len(cells) == 1
    assert abs(cells[0].x - centre(units, "dac")[0]) < TOLERANCE
    assert abs(cells[0].y - centre(units, "dac")[1]) < TOLERANCE


def test_fixed_group_is_one_cell_off_centre(units):
    cx, cy = centre(units, "dac")
    left, right = dac_pitch(units)
    x, y = centroid(units, "dac", "f")
    assert abs(x - cx - (right - left) / 45) < TOLERANCE
    assert abs(y - cy) < TOLERANCE


def test_resistor_centroids_coincide():
    found = strip_centroids(layout.RES_ORDER)
    middle = (len(layout.RES_ORDER) - 1) / 2 * layout.STRIP_PITCH
    assert found["p"] == pytest.approx(middle, abs=TOLERANCE)
    assert found["c"] == pytest.approx(middle, abs=TOLERANCE)
    assert layout.RES_ORDER.count("p") == layout.RP_SEGMENTS
    assert layout.RES_ORDER.count("c") == layout.RC_SEGMENTS
    assert layout.RES_ORDER[0] == layout.RES_ORDER[-1] == "d"


def swapped(rows, row, a, b):
    """A copy of a list of strings with two cells of one row swapped."""
    garbled = list(rows)
    cells = list(garbled[row])
    cells[a], cells[b] = cells[b], cells[a]
    garbled[row] = "".join(cells)
    return garbled


def test_moved_bit0_fails():
    dac = layout.DAC_ARRAY
    row = len(dac) // 2
    column = dac[row].index("0")
    garbled = swapped(dac, row, column, column - 1)
    units = layout.floorplan(rows=layout.core_rows(garbled)).units
    assert ("dac", "0") in [(array, letter) for array, letter, _, _ in off_centre(units)]


def test_swapped_dac_unit_fails():
    dac = layout.DAC_ARRAY
    row = next(i for i, cells in enumerate(dac) if "4" in cells and "f" in cells)
    garbled = swapped(dac, row, dac[row].index("4"), dac[row].rindex("f"))
    units = layout.floorplan(rows=layout.core_rows(garbled)).units
    assert {("dac", "4")} <= {(array, letter) for array, letter, _, _ in off_centre(units)}


def test_swapped_resistor_strip_fails():
    order = layout.RES_ORDER
    p = order.index("p")
    found = strip_centroids(swapped([order], 0, p, p + 1)[0])
    assert abs(found["p"] - found["c"]) > TOLERANCE


def test_odd_resistor_counts_fail():
    with pytest.raises(ValueError, match="both odd"):
        layout.resistor_order(5, 27)
