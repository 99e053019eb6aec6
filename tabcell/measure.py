import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _points(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError("x and y must be flat sequences")
    if len(x) != len(y):
        raise ValueError(f"x has {len(x)} points and y has {len(y)}")
    if len(x) < 2:
        raise ValueError(f"at least two points are needed, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x and y must be finite")
    return x, y


def _waveform(t, v):
    t, v = _points(t, v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase from sample to sample")
    return t, v


def fit(x, y):
    """Least-squares line through the points, as (slope, intercept)."""
    x, y = _points(x, y)
    if np.all(x == x[0]):
        raise ValueError("all x are equal, so the line has no slope")

    # offset y by its first value so that a flat curve gives a slope of exactly 0
    dx = x - x.mean()
    slope = float(np.sum(dx * (y - y[0])) / np.sum(dx * dx))
    intercept = float(y.mean() - slope * x.mean())
    return slope, intercept


def gain(shifts_mv, vdiff_mv):
    """Least-squares slope of Vdiff against the emulated shift, in mV/mV."""
    slope, _ = fit(shifts_mv, vdiff_mv)
    return slope


def linearity_pct(x, y):
    """Largest distance of y from its least-squares line, in percent of the line's span over x.

    A line with zero span gives None, and the bench then leaves the figure out.
    """
    slope, intercept = fit(x, y)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    span = abs(slope) * float(x.max() - x.min())
    if span == 0:
        return None

    deviation = float(np.max(np.abs(y - (slope * x + intercept))))
    return 100 * deviation / span


def resolution_mv(shifts_mv, vdiff_mv):
    """Shift that moves Vdiff by 1 mV, from the slope between the 0 and 0.5 mV points.

    A flat or falling slope gives None. The other points are not used.
    """
    shifts, vdiff = _points(shifts_mv, vdiff_mv)

    # pick the two points
    picked = []
    for target in (0.0, 0.5):
        found = [index for index, shift in enumerate(shifts) if math.isclose(shift, target, abs_tol=1e-9)]
        if len(found) != 1:
            raise ValueError(f"expected one point at {target} mV of shift, found {len(found)}")
        picked.append(vdiff[found[0]])

    slope = (picked[1] - picked[0]) / 0.5
    if slope <= 0:
        return None
    return float(1 / slope)


def worst(values, larger):
    """The worst of {label: value}, the largest where `larger` is true and the least otherwise.

    An undefined value (None) makes the worst undefined, so that a bench leaves the figure out.
    """
    if not values:
        raise ValueError("there is no value to pick the worst of")
    numbers = list(values.values())
    if any(value is None for value in numbers):
        return None
    if not all(math.isfinite(value) for value in numbers):
        raise ValueError(f"values must be finite, got {values}")
    return max(numbers) if larger else min(numbers)


def change_pct(values, reference):
    """Largest less smallest of {label: value}, in percent of the value at `reference`; None where that is 0."""
    if reference not in values:
        raise ValueError(f"there is no value at {reference}")
    if len(values) < 2:
        raise ValueError(f"a change needs two values, got {len(values)}")
    numbers = list(values.values())
    if not all(math.isfinite(value) for value in numbers):
        raise ValueError(f"values must be finite, got {values}")
    if values[reference] == 0:
        return None
    return 100 * (max(numbers) - min(numbers)) / abs(values[reference])


def settling_time(t, v, final, tolerance, start):
    """Time from `start` until v enters the band final +- tolerance for good.

    The entry is interpolated between the last sample outside the band and the next one.
    """
    t, v = _waveform(t, v)
    if not all(math.isfinite(value) for value in (final, tolerance, start)):
        raise ValueError(f"final, tolerance and start must be finite, got {final}, {tolerance} and {start}")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    if start < t[0] or start > t[-1]:
        raise ValueError(f"start {start} lies outside the waveform, {t[0]} to {t[-1]}")
    if abs(v[-1] - final) > tolerance:
        raise ValueError(f"the waveform ends at {v[-1]}, outside {final} +- {tolerance}, so it never settles")

    # waveform from start on
    after = t > start
    times = np.concatenate(([start], t[after]))
    values = np.concatenate(([np.interp(start, t, v)], v[after]))

    # last sample outside the band
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]

    # crossing of the band edge on that side
    edge = final + tolerance if values[last] > final else final - tolerance
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - start)


def value_at(t, v, at):
    """v at time `at`, interpolated between the samples on either side."""
    t, v = _waveform(t, v)
    if not math.isfinite(at) or at < t[0] or at > t[-1]:
        raise ValueError(f"time {at} lies outside the waveform, {t[0]} to {t[-1]}")
    return float(np.interp(at, t, v))


def window_average(t, v, t0, t1):
    """Time average of v over [t0, t1], trapezoidal on the samples and interpolated at both edges."""
    t, v = _waveform(t, v)
    if not t1 > t0:
        raise ValueError(f"the window {t0} to {t1} is empty or inverted")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"the window {t0} to {t1} lies outside the waveform, {t[0]} to {t[-1]}")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(times, t, v)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (t1 - t0))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as (time, {name: values}).

    ngspice writes each vector as a pair of columns, time and value, so a file of
    `columns` vectors has twice as many columns. Every time column must agree with the first.
    """
    columns = list(columns)
    if not columns or len(set(columns)) != len(columns):
        raise ValueError(f"columns must be distinct names, got {columns}")
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    # parse the rows
    width = 2 * len(columns)
    rows = []
    numbers = []
    with path.open() as lines:
        for number, line in enumerate(lines, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()}") from None

            # ngspice 45 writes v(c) of a circuit without node c as the speed of light,
            # one value long, and still exits 0. The width check refuses that file.
            if len(row) != width:
                raise WaveformError(f"{path}:{number}: {len(row)} columns, expected {width} for {len(columns)} vectors")
            if not all(math.isfinite(value) for value in row):
                raise WaveformError(f"{path}:{number}: a value is not finite: {line.strip()}")
            rows.append(row)
            numbers.append(number)
    if not rows:
        raise WaveformError(f"{path}: the waveform file holds no rows")

    # check the time columns
    table = np.array(rows)
    time = table[:, 0]
    for index, name in enumerate(columns):
        disagree = np.flatnonzero(table[:, 2 * index] != time)
        if len(disagree):
            raise WaveformError(f"{path}:{numbers[disagree[0]]}: the time column of {name} differs from the first")
    falling = np.flatnonzero(np.diff(time) <= 0)
    if len(falling):
        raise WaveformError(f"{path}:{numbers[falling[0] + 1]}: time does not increase")

    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}
