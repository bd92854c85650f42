# =============================================================================
# measure.py  Thresholds, linearity and code records of eucwin
# =============================================================================

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable, Iterator, Sequence, Union

import numpy as np

# -----------------------------------------------------------------------------
# Windows and the ideal quantiser
# -----------------------------------------------------------------------------
COMPARATORS = 15
CODES       = COMPARATORS + 1
CENTRE      = 8

LSB = {
    "fine":   0.010,
    "coarse": 0.040,
}


class MeasureError(ValueError):
    """A record or argument that cannot be measured."""


def _lsb(window: Union[str, float]) -> float:
    if isinstance(window, str):
        if window not in LSB:
            raise MeasureError(f"unknown window {window!r}, expected one of {sorted(LSB)}")
        return LSB[window]
    lsb = float(window)
    if not math.isfinite(lsb) or lsb <= 0.0:
        raise MeasureError(f"LSB must be a positive number, got {window!r}")
    return lsb


def ideal_thresholds(window: Union[str, float]) -> np.ndarray:
    """Thresholds (k - 8) LSB of comparators k = 1..15, in volts."""
    lsb = _lsb(window)
    return (np.arange(1, COMPARATORS + 1) - CENTRE) * lsb


def ideal_codes(inputs: Iterable[float], window: Union[str, float]) -> np.ndarray:
    """Number of ideal thresholds strictly below each input."""
    values = _finite_array(inputs, "inputs")
    thresholds = ideal_thresholds(window)
    return np.searchsorted(thresholds, values, side="left").astype(int)


# -----------------------------------------------------------------------------
# Threshold search
# -----------------------------------------------------------------------------
Decision = Union[Callable[[float], object], Sequence[object], Iterator[object]]


def find_threshold(decide: Decision, low: float, high: float, tolerance: float,
                   max_steps: int = 64) -> float:
    """Transition of a comparator that reads 1 above its threshold.

    decide is either a callable taking the input, or the decisions a bisection
    run made, in order, at the midpoints of [low, high]. The search stops once
    the bracket is no wider than tolerance and returns its midpoint.
    """
    low = float(low)
    high = float(high)
    tolerance = float(tolerance)
    if not (math.isfinite(low) and math.isfinite(high)) or not high > low:
        raise MeasureError(f"bad search range [{low}, {high}]")
    if not math.isfinite(tolerance) or tolerance <= 0.0:
        raise MeasureError(f"tolerance must be positive, got {tolerance}")

    steps = math.ceil(math.log2((high - low) / tolerance)) if high - low > tolerance else 0
    if steps > max_steps:
        raise MeasureError(f"{steps} steps needed, more than max_steps = {max_steps}")

    if callable(decide):
        ask = decide
        answers = None
    else:
        answers = iter(decide)
        ask = None

    def answer(x: float) -> bool:
        if ask is not None:
            return _as_decision(ask(x), x)
        try:
            value = next(answers)
        except StopIteration:
            raise MeasureError(
                f"decision record ended after too few entries: {steps} needed "
                f"to reach {tolerance:g} in [{low:g}, {high:g}]") from None
        return _as_decision(value, x)

    bottom, top = low, high
    seen_low = seen_high = False
    for _ in range(steps):
        middle = 0.5 * (bottom + top)
        if answer(middle):
            top, seen_high = middle, True
        else:
            bottom, seen_low = middle, True

    # An end that no decision confirmed is checked directly where possible.
    if not seen_low:
        if ask is None or _as_decision(ask(low), low):
            raise MeasureError(f"no transition above {low:g}: every decision was 1")
    if not seen_high:
        if ask is None or not _as_decision(ask(high), high):
            raise MeasureError(f"no transition below {high:g}: every decision was 0")
    return 0.5 * (bottom + top)


def _as_decision(value: object, x: float) -> bool:
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, float, np.integer, np.floating)) and value in (0, 1):
        return bool(value)
    raise MeasureError(f"decision at {x:g} is {value!r}, expected 0 or 1")


# -----------------------------------------------------------------------------
# Thresholds to linearity
# -----------------------------------------------------------------------------
def dnl(thresholds: Iterable[float], window: Union[str, float]) -> np.ndarray:
    """DNL of the inner codes 1..14 in LSB, from thresholds in ascending order."""
    values = _finite_array(thresholds, "thresholds")
    if values.size < 2:
        raise MeasureError(f"DNL needs at least two thresholds, got {values.size}")
    return np.diff(values) / _lsb(window) - 1.0


def threshold_errors(thresholds: Iterable[float], window: Union[str, float]) -> np.ndarray:
    """Each threshold against (k - 8) LSB, in LSB."""
    values = _finite_array(thresholds, "thresholds")
    if values.size != COMPARATORS:
        raise MeasureError(f"expected {COMPARATORS} thresholds, got {values.size}")
    return (values - ideal_thresholds(window)) / _lsb(window)


def worst(values: Iterable[float]) -> float:
    """Entry of largest magnitude, with its sign."""
    array = _finite_array(values, "values")
    if array.size == 0:
        raise MeasureError("no values to take the worst of")
    return float(array[np.argmax(np.abs(array))])


# -----------------------------------------------------------------------------
# Code records
# -----------------------------------------------------------------------------
def thermometer_bits(words, width: int = COMPARATORS) -> np.ndarray:
    """Rows of comparator bits (column k-1 is C_k) from integers or 0/1 rows."""
    array = np.asarray(words)
    if array.size == 0:
        raise MeasureError("empty record of thermometer words")
    if array.ndim == 1:
        if not np.issubdtype(array.dtype, np.integer):
            raise MeasureError(f"thermometer words must be integers, got {array.dtype}")
        if np.any(array < 0) or np.any(array >= 1 << width):
            raise MeasureError(f"thermometer word outside 0..{(1 << width) - 1}")
        return ((array[:, None] >> np.arange(width)) & 1).astype(bool)
    if array.ndim == 2 and array.shape[1] == width:
        if not np.all(np.isin(array, (0, 1))):
            raise MeasureError("thermometer rows must hold only 0 and 1")
        return array.astype(bool)
    raise MeasureError(f"thermometer record of shape {array.shape}, expected (n,) or (n, {width})")


def bubbles(words, width: int = COMPARATORS) -> int:
    """Samples whose word is not of the form C_1..C_k = 1, the rest 0."""
    bits = thermometer_bits(words, width)
    ones = bits.sum(axis=1)
    clean = np.arange(width)[None, :] < ones[:, None]
    return int(np.count_nonzero(np.any(bits != clean, axis=1)))


def missing_codes(codes, levels: int = CODES) -> list[int]:
    """Codes 0..levels-1 that never occur in the record."""
    array = _code_array(codes, levels)
    return sorted(set(range(levels)) - set(int(code) for code in array))


def code_errors(inputs, codes, window: Union[str, float]) -> np.ndarray:
    """Output code minus the ideal code of each input."""
    values = _finite_array(inputs, "inputs")
    array = _code_array(codes, CODES)
    if values.shape != array.shape:
        raise MeasureError(f"{values.size} inputs against {array.size} codes")
    return array - ideal_codes(values, window)


def worst_code_error(inputs, codes, window: Union[str, float]) -> int:
    """Largest code error against the ideal quantiser, in LSB, with its sign."""
    return int(worst(code_errors(inputs, codes, window)))


def ramp_thresholds(inputs, codes) -> np.ndarray:
    """Thresholds of comparators 1..15 from a rising ramp, in volts.

    Threshold k lies halfway between the last input before the code first
    reaches k and the input where it does. A code that is reached at the
    first sample or never cannot be placed.
    """
    values = _finite_array(inputs, "inputs")
    array = _code_array(codes, CODES)
    if values.shape != array.shape:
        raise MeasureError(f"{values.size} inputs against {array.size} codes")
    if np.any(np.diff(values) <= 0.0):
        raise MeasureError("the ramp inputs must rise at every sample")
    found = np.empty(COMPARATORS)
    for k in range(1, COMPARATORS + 1):
        reached = np.nonzero(array >= k)[0]
        if reached.size == 0 or reached[0] == 0:
            raise MeasureError(f"code {k} is {'never reached' if reached.size == 0 else 'reached at the first sample'}")
        first = reached[0]
        found[k - 1] = 0.5 * (values[first - 1] + values[first])
    return found


def _code_array(codes, levels: int) -> np.ndarray:
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("codes must be a non-empty list")
    if not np.issubdtype(array.dtype, np.integer):
        if not np.all(np.isfinite(array)) or not np.all(array == np.round(array)):
            raise MeasureError("codes must be whole numbers")
        array = array.astype(int)
    if np.any(array < 0) or np.any(array >= levels):
        raise MeasureError(f"code outside 0..{levels - 1}")
    return array


def _finite_array(values, what: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} are not numbers: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be a flat list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} hold a value that is not finite")
    return array


# -----------------------------------------------------------------------------
# ngspice wrdata files
# -----------------------------------------------------------------------------
@dataclass
class Waveforms:
    time: np.ndarray
    signals: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.signals:
            raise MeasureError(f"no signal {name!r}, the file holds {sorted(self.signals)}")
        return self.signals[name]

    def at(self, name: str, times: Iterable[float]) -> np.ndarray:
        """Values of a signal at the given times, linearly interpolated."""
        points = _finite_array(times, "times")
        if points.size and (points.min() < self.time[0] or points.max() > self.time[-1]):
            raise MeasureError(f"times outside the record {self.time[0]:g} .. {self.time[-1]:g}")
        return np.interp(points, self.time, self[name])


def read_wrdata(path: Union[str, Path], names: Sequence[str] | None = None) -> Waveforms:
    """Read the text that ngspice's wrdata writes.

    The default layout repeats the scale before every vector (time a time b),
    and wr_singlescale gives it once (time a b). A header from wr_vecnames is
    used when present, otherwise names must list the vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"wrdata file {path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"wrdata file {path} is empty")

    header = None
    if not _numeric(lines[0][0]):
        header = lines[0]
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"wrdata file {path} holds a header and no data")

    columns = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != columns:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    if header is not None:
        if len(header) != columns:
            raise MeasureError(f"{path}: header has {len(header)} names for {columns} columns")
        scale = header[0]
        paired = header.count(scale) > 1
        vectors = header[1::2] if paired else header[1:]
        if paired and header[0::2] != [scale] * (columns // 2):
            raise MeasureError(f"{path}: header {' '.join(header)!r} is neither paired nor single-scale")
        if names is not None and list(names) != vectors:
            raise MeasureError(f"{path}: header names {vectors}, expected {list(names)}")
    else:
        if names is None:
            raise MeasureError(f"{path} has no header (wr_vecnames), so names must be given")
        vectors = list(names)
        if columns == 2 * len(vectors):
            paired = True
        elif columns == len(vectors) + 1:
            paired = False
        else:
            raise MeasureError(f"{path}: {columns} columns for {len(vectors)} vectors")

    if paired and columns % 2:
        raise MeasureError(f"{path}: {columns} columns cannot be scale and value pairs")
    time = data[:, 0]
    if paired:
        for index in range(2, columns, 2):
            if not np.array_equal(data[:, index], time):
                raise MeasureError(f"{path}: scale column {index + 1} differs from the first")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    if len(time) > 1 and np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the scale is not in ascending order")
    if len(set(vectors)) != len(vectors):
        raise MeasureError(f"{path}: repeated vector names {vectors}")
    return Waveforms(time=time, signals={name: values[:, i] for i, name in enumerate(vectors)})


_COST = {
    "cpu_s":     re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)"),
    "iterations": re.compile(r"^Transient iterations = *([0-9]+)"),
    "accepted":  re.compile(r"^Accepted timepoints = *([0-9]+)"),
    "rejected":  re.compile(r"^Rejected timepoints = *([0-9]+)"),
}


def simulation_cost(log: Union[str, Path], cycles: float) -> dict[str, float]:
    """CPU seconds, Newton iterations and accepted and rejected time points per
    cycle, from the last 'rusage all' report in an ngspice log."""
    if not math.isfinite(cycles) or cycles <= 0:
        raise MeasureError(f"cycles must be a positive number, got {cycles!r}")
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"no ngspice log {path}")
    found: dict[str, float] = {}
    for line in path.read_text(errors="replace").splitlines():
        for key, pattern in _COST.items():
            match = pattern.match(line.strip())
            if match:
                found[key] = float(match.group(1))
    missing = sorted(set(_COST) - set(found))
    if missing:
        raise MeasureError(f"the log has no rusage figures for {', '.join(missing)}")
    return {key: value / cycles for key, value in found.items()}


def printed_value(log: Union[str, Path], name: str) -> float:
    """The number that an ngspice log prints once as 'name = number' (a .meas
    result). A missing, repeated or non-numeric value raises MeasureError."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"no ngspice log {path}")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)")
    found = [match.group(1) for line in path.read_text(errors="replace").splitlines()
             if (match := pattern.match(line.strip()))]
    if not found:
        raise MeasureError(f"{path} prints no '{name} = number'")
    for token in found:
        if not _numeric(token) or not math.isfinite(float(token)):
            raise MeasureError(f"{path}: {name} = {token} is not a finite number")
    if len({float(token) for token in found}) > 1:
        raise MeasureError(f"{path} prints {name} {len(found)} times with different values")
    return float(found[0])


def read_thresholds(path: Union[str, Path]) -> np.ndarray:
    """The fifteen thresholds, comparator 1 first, of a 'comparator threshold_v' table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no threshold table {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["comparator", "threshold_v"]:
        raise MeasureError(f"{path}: the first line must be 'comparator threshold_v'")
    values: dict[int, float] = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2 or not fields[0].isdigit() or not _numeric(fields[1]):
            raise MeasureError(f"{path}, line {number}: expected a comparator number and a voltage")
        comparator, value = int(fields[0]), float(fields[1])
        if comparator in values or not 1 <= comparator <= COMPARATORS or not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: comparator {comparator} repeated, out of range or not finite")
        values[comparator] = value
    if len(values) != COMPARATORS:
        raise MeasureError(f"{path}: {len(values)} comparators, {COMPARATORS} expected")
    return np.array([values[k] for k in range(1, COMPARATORS + 1)])


def threshold_shifts(reference: Iterable[float], other: Iterable[float], window: Union[str, float]) -> np.ndarray:
    """Each threshold of other minus the same one of reference, in LSB."""
    first = _finite_array(reference, "thresholds")
    second = _finite_array(other, "thresholds")
    if first.shape != second.shape:
        raise MeasureError(f"{first.size} and {second.size} thresholds cannot be compared")
    return (second - first) / _lsb(window)


def logic_levels(volts: Iterable[float], vdd: float, margin: float = 0.3) -> np.ndarray:
    """0/1 from node voltages, refusing any between margin and 1 - margin of vdd."""
    values = _finite_array(volts, "voltages")
    low = values <= margin * vdd
    high = values >= (1.0 - margin) * vdd
    if not np.all(low | high):
        index = int(np.argmax(~(low | high)))
        raise MeasureError(f"sample {index} at {values[index]:g} V is not a logic level at vdd = {vdd:g} V")
    return high.astype(int)


def _numeric(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True
