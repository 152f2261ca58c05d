"""Table interpolation tests."""

import numpy as np
import pytest

from aver.table import Table


@pytest.fixture
def grid():
    # corners that differ and do not lie on a plane
    return Table(
        index_1=[0.0, 1.0, 3.0],
        index_2=[0.0, 2.0, 4.0],
        values=[[1.0, 2.0, 4.0],
                [3.0, 7.0, 6.0],
                [5.0, 8.0, 15.0]],
    )


def test_grid_points(grid):
    print("grid points give the table values")
    for row, x in enumerate(grid.index_1):
        for column, y in enumerate(grid.index_2):
            assert grid.lookup(x, y) == pytest.approx(grid.values[row, column])


def test_first_interval(grid):
    # x = 0.25 lies in [0, 1], dx = 0.25; y = 0.5 lies in [0, 2], dy = 0.25
    # corners v(0,0) = 1, v(1,0) = 3, v(0,1) = 2, v(1,1) = 7
    # 0.75 * 0.75 * 1 + 0.25 * 0.75 * 3 + 0.75 * 0.25 * 2 + 0.25 * 0.25 * 7
    # = 0.5625 + 0.5625 + 0.375 + 0.4375 = 1.9375
    print("lookup at (0.25, 0.5), inside the first interval of both axes")
    assert grid.lookup(0.25, 0.5) == pytest.approx(1.9375)

    # the plane through v(0,0), v(1,0) and v(0,1) gives 1 + 2 * 0.25 + 1 * 0.25 = 1.75 here
    assert grid.lookup(0.25, 0.5) != pytest.approx(1.75)


def test_last_interval(grid):
    # x = 1.5 lies in [1, 3], dx = 0.25; y = 3.5 lies in [2, 4], dy = 0.75
    # corners v(1,1) = 7, v(2,1) = 8, v(1,2) = 6, v(2,2) = 15
    # 0.75 * 0.25 * 7 + 0.25 * 0.25 * 8 + 0.75 * 0.75 * 6 + 0.25 * 0.75 * 15
    # = 1.3125 + 0.5 + 3.375 + 2.8125 = 8.0
    print("lookup at (1.5, 3.5), inside the last interval of both axes")
    assert grid.lookup(1.5, 3.5) == pytest.approx(8.0)


def test_extrapolation(grid):
    # x = 4 lies past [1, 3], dx = (4 - 1) / 2 = 1.5
    # y = -1 lies before [0, 2], dy = (-1 - 0) / 2 = -0.5
    # corners v(1,0) = 3, v(2,0) = 5, v(1,1) = 7, v(2,1) = 8
    # (1 - 1.5)(1 + 0.5) * 3 + 1.5 * (1 + 0.5) * 5 + (1 - 1.5)(-0.5) * 7 + 1.5 * (-0.5) * 8
    # = -2.25 + 11.25 + 1.75 - 6 = 4.75
    print("lookup at (4, -1), outside the grid on both axes")
    assert grid.lookup(4.0, -1.0) == pytest.approx(4.75)


def test_one_dimension():
    table = Table([0.1, 0.5, 1.5], values=[0.2, 0.4, 1.4])

    # 0.3 lies in [0.1, 0.5]: 0.2 + (0.3 - 0.1) / 0.4 * (0.4 - 0.2) = 0.3
    print("1-D lookup inside, above and below the grid")
    assert table.lookup(0.3) == pytest.approx(0.3)

    # 2.0 lies past [0.5, 1.5], slope 1.0: 1.4 + 0.5 * 1.0 = 1.9
    assert table.lookup(2.0) == pytest.approx(1.9)

    # 0.0 lies before [0.1, 0.5], slope 0.5: 0.2 - 0.1 * 0.5 = 0.15
    assert table.lookup(0.0) == pytest.approx(0.15)
    assert table.dimensions == 1


def test_single_point_axis():
    print("a single-point index leaves the table flat along it")
    table = Table([0.5], [0.0, 2.0], values=[[1.0, 3.0]])
    assert table.lookup(9.0, 1.0) == pytest.approx(2.0)
    assert table.lookup(-9.0, 3.0) == pytest.approx(4.0)


def test_scalar():
    print("a scalar table gives its one value everywhere")
    table = Table(None, None, [0.25])
    assert table.dimensions == 0
    assert table.lookup(7.0) == pytest.approx(0.25)


def test_bad_tables():
    print("shapes and indices that do not fit are refused")
    with pytest.raises(ValueError):
        Table([0.0, 1.0], [0.0, 1.0], values=[1.0, 2.0])
    with pytest.raises(ValueError):
        Table([1.0, 0.0], values=[1.0, 2.0])
    with pytest.raises(ValueError):
        Table([0.0, 1.0], values=[1.0, np.nan])
    table = Table([0.0, 1.0], [0.0, 1.0], values=[[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(ValueError):
        table.lookup(0.5)
