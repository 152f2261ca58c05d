"""The step cap pick of the constraint decks"""

import math

import pytest

from aver import measure
from aver.stepcap import StepCapError, largest_passing, worst_move

STOP = measure.STOP


def test_the_worst_move_in_both_orders():
    coarse = {(0, 0): 95.83e-12, (2, 0): -74.34e-12}
    fine = {(0, 0): 95.95e-12, (2, 0): -73.97e-12}
    print("the larger of two moves wins, whichever run comes first")
    assert worst_move(coarse, fine, "case") == pytest.approx(0.37e-12, abs=1e-18)
    assert worst_move(fine, coarse, "case") == pytest.approx(0.37e-12, abs=1e-18)
    swapped = {(0, 0): -74.34e-12, (2, 0): 95.83e-12}
    swapped_fine = {(0, 0): -73.97e-12, (2, 0): 95.95e-12}
    assert worst_move(swapped, swapped_fine, "case") == pytest.approx(0.37e-12, abs=1e-18)


@pytest.mark.parametrize("coarse, fine", [
    ({}, {}),
    ({(0, 0): 1e-12}, {(0, 2): 1e-12}),
    ({(0, 0): 1e-12}, {(0, 0): math.nan}),
])
def test_missing_or_garbled_runs_fail(coarse, fine):
    with pytest.raises(StepCapError):
        worst_move(coarse, fine, "case")


def test_a_move_at_the_stop_passes_and_one_just_past_fails():
    print("a cap whose worst move equals the stop passes")
    assert largest_passing({5e-12: STOP, 3e-12: 0.1e-12}, STOP) == 5e-12
    print("one just past the stop leaves the next cap down")
    assert largest_passing({5e-12: STOP * 1.01, 3e-12: 0.1e-12}, STOP) == 3e-12


def test_the_largest_passing_cap_in_both_orders():
    assert largest_passing({3e-12: 0.15e-12, 4e-12: 0.37e-12, 2e-12: 0.15e-12}, STOP) == 3e-12
    assert largest_passing({2e-12: 0.15e-12, 4e-12: 0.37e-12, 3e-12: 0.15e-12}, STOP) == 3e-12


@pytest.mark.parametrize("moves", [{}, {5e-12: 0.37e-12, 4e-12: 0.37e-12}])
def test_no_passing_cap_fails(moves):
    with pytest.raises(StepCapError):
        largest_passing(moves, STOP)
