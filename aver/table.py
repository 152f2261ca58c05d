"""Lookup tables."""

from __future__ import annotations

import numpy as np

__all__ = ["Table"]


class Table:
    """A Liberty lookup table with up to two indices.

    `values` has the shape (len(index_1), len(index_2)), or (len(index_1),)
    for a table without index_2. Rows follow index_1, as in a Liberty values
    attribute. A table with neither index is a scalar, such as the kit's
    tables on the "scalar" template, and holds one value.
    """

    def __init__(self, index_1, index_2=None, values=None):
        if index_1 is None and index_2 is not None:
            raise ValueError("a table with index_2 needs index_1")
        self.index_1 = None if index_1 is None else _axis(index_1, "index_1")
        self.index_2 = None if index_2 is None else _axis(index_2, "index_2")
        if values is None:
            raise ValueError("a table needs values")
        self.values = np.array(values, dtype=float)

        # check the shape against the indices
        if self.index_1 is None:
            expected = ()
            if self.values.size == 1:
                self.values = self.values.reshape(())
        elif self.index_2 is None:
            expected = (len(self.index_1),)
        else:
            expected = (len(self.index_1), len(self.index_2))
        if self.values.shape != expected:
            raise ValueError(f"values have the shape {self.values.shape}, the indices call for {expected}")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("values hold a number that is not finite")

    def __repr__(self) -> str:
        shape = "x".join(str(size) for size in self.values.shape) or "scalar"
        return f"Table({shape})"

    def __eq__(self, other: object) -> bool:
        if not isinstance(other, Table):
            return NotImplemented
        return (_same_axis(self.index_1, other.index_1)
                and _same_axis(self.index_2, other.index_2)
                and np.array_equal(self.values, other.values))

    __hash__ = None

    @property
    def dimensions(self) -> int:
        """0 for a scalar, 1 for a table on index_1 alone, 2 for one on index_1 and index_2."""
        if self.index_1 is None:
            return 0
        return 1 if self.index_2 is None else 2

    def lookup(self, x: float, y: float | None = None) -> float:
        """Interpolate the table at index_1 = x and index_2 = y.

        Inside the grid this is bilinear interpolation in the cell that holds
        the point. Outside it the end cell's bilinear form is carried on, which
        is linear extrapolation along each axis, the same rule as OpenSTA's
        table_lookup delay model. An index with a single point leaves the
        table constant along that axis.
        """
        if self.index_1 is None:
            return float(self.values)
        if self.index_2 is None:
            if y is not None:
                raise ValueError("this table has no index_2")
            lower, fraction = _locate(self.index_1, x)
            if fraction is None:
                return float(self.values[0])
            return float((1 - fraction) * self.values[lower] + fraction * self.values[lower + 1])

        if y is None:
            raise ValueError("this table needs a value on index_2")
        row, along_x = _locate(self.index_1, x)
        column, along_y = _locate(self.index_2, y)
        values = self.values

        # reduce single-point axes
        if along_x is None and along_y is None:
            return float(values[0, 0])
        if along_x is None:
            return float((1 - along_y) * values[0, column] + along_y * values[0, column + 1])
        if along_y is None:
            return float((1 - along_x) * values[row, 0] + along_x * values[row + 1, 0])

        # weigh the four corners
        return float((1 - along_x) * (1 - along_y) * values[row, column]
                     + along_x * (1 - along_y) * values[row + 1, column]
                     + (1 - along_x) * along_y * values[row, column + 1]
                     + along_x * along_y * values[row + 1, column + 1])


def _same_axis(first: np.ndarray | None, second: np.ndarray | None) -> bool:
    if first is None or second is None:
        return first is None and second is None
    return np.array_equal(first, second)


def _axis(points, name: str) -> np.ndarray:
    axis = np.array(points, dtype=float)
    if axis.ndim != 1 or len(axis) == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds a number that is not finite")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return axis


def _locate(axis: np.ndarray, point: float) -> tuple[int, float | None]:
    """The interval used for a point and the point's fraction along it.

    A point below the axis uses the first interval and one above it the last,
    so the fraction falls below 0 or above 1 there. A single-point axis has
    no interval and gives None.
    """
    if len(axis) == 1:
        return 0, None
    lower = int(np.searchsorted(axis, point, side="right")) - 1
    lower = min(max(lower, 0), len(axis) - 2)
    return lower, (point - axis[lower]) / (axis[lower + 1] - axis[lower])
