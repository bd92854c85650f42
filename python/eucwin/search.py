# ==============================================================================
# search.py  Parallel threshold bisection on DC inputs
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError


@dataclass
class Thresholds:
    values: np.ndarray
    bracketed: np.ndarray

    @property
    def all_bracketed(self):
        return bool(np.all(self.bracketed))


def find_thresholds(decide, lows, highs, tolerance):
    """Bisect the thresholds of several comparators at once.

    decide takes one input per comparator and returns whether each reads 1,
    which a comparator does above its threshold. Every comparator takes the
    same number of steps, enough for the widest bracket to shrink below
    tolerance. A comparator that never read both 0 and 1 is not bracketed,
    and its value is only the end of its range that it ran to.
    """
    low = np.asarray(lows, dtype=float).copy()
    high = np.asarray(highs, dtype=float).copy()
    if low.ndim != 1 or low.shape != high.shape or low.size == 0:
        raise MeasureError(f"ranges of shapes {low.shape} and {high.shape}; one flat list each, of equal length")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(high <= low):
        raise MeasureError("every range needs finite ends with high above low")
    if not (isinstance(tolerance, (int, float)) and math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"tolerance must be a positive number, got {tolerance!r}")

    steps = max(0, math.ceil(math.log2(float(np.max(high - low)) / tolerance)))
    seen_one = np.zeros(low.size, dtype=bool)
    seen_zero = np.zeros(low.size, dtype=bool)
    for _ in range(steps):
        middle = (low + high) / 2
        reads = _decisions(decide(middle), low.size)
        high = np.where(reads, middle, high)
        low = np.where(reads, low, middle)
        seen_one |= reads
        seen_zero |= ~reads
    return Thresholds((low + high) / 2, seen_one & seen_zero)


def _decisions(reads, count):
    array = np.asarray(reads)
    if array.shape != (count,):
        raise MeasureError(f"{array.size} decisions for {count} comparators")
    if array.dtype != bool:
        if not np.issubdtype(array.dtype, np.number) or not np.all(np.isin(array, (0, 1))):
            raise MeasureError(f"decisions must be 0 or 1, got {array.tolist()}")
        array = array.astype(bool)
    return array


# ---------------------------------------------------------------- faults
class SearchFaults:
    """Cases that leave a bench without a figure.

    A conversion that started or ended late, a decision left between the
    rails and a threshold that its bisection never bracketed each name the
    case (the search under way) and the comparator, numbered from 1.
    """

    def __init__(self):
        self.found = []

    def late(self, case, edge):
        self.found.append(f"{case}: the conversion of the edge at {edge * 1e9:.1f} ns was late")

    def off_rail(self, case, comparators):
        for number in comparators:
            self.found.append(f"{case}: comparator {number} left its decision between the rails")

    def unbracketed(self, case, thresholds):
        for index in np.flatnonzero(~np.asarray(thresholds.bracketed, dtype=bool)):
            self.found.append(f"{case}: comparator {index + 1} did not bracket its threshold")

    def check(self):
        if self.found:
            raise MeasureError("; ".join(self.found))
