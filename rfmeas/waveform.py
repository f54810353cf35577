import math

import numpy as np

from .reader import DataError

POINTS_PER_PERIOD = 64


def check_window(time, window, fastest, path):
    start, stop = window
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise DataError(f"{path}: window {start:g}:{stop:g} s is outside the data "
                        f"({time[0]:g} to {time[-1]:g} s)")
    inside = time[(time > start) & (time < stop)]
    edges = np.concatenate(([start], inside, [stop]))
    if np.max(np.diff(edges)) > 0.25 / fastest:
        raise DataError(f"{path}: time steps in {start:g}:{stop:g} s are too long for {fastest:g} Hz")


def time_mean(time, values, window):
    start, stop = window
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start)


def resample(time, values, window, fastest):
    start, stop = window
    count = max(POINTS_PER_PERIOD, math.ceil((stop - start) * fastest * POINTS_PER_PERIOD))
    grid = start + (stop - start) * np.arange(count) / count
    return grid, cubic(time, values, grid)


def cubic(time, values, grid):
    # Four-point Lagrange through the simulator's own points. Linear interpolation on
    # ngspice's uneven steps leaves spurs within about 20 dB of a -60 dBc product.
    later = np.append(np.diff(time) > 0, True)
    time, values = time[later], values[later]
    if len(time) < 4:
        raise DataError(f"{len(time)} distinct time points, too few to interpolate")
    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = first[:, None] + np.arange(4)
    t = time[nodes]
    result = np.zeros(len(grid))
    for k in range(4):
        weight = np.ones(len(grid))
        for m in range(4):
            if m != k:
                weight *= (grid - t[:, m]) / (t[:, k] - t[:, m])
        result += weight * values[nodes[:, k]]
    return result


def tone_amplitudes(time, values, window, frequencies):
    fastest = max(frequencies)
    grid, samples = resample(time, values, window, fastest)
    return np.array([2 * abs(np.mean(samples * np.exp(-2j * np.pi * f * grid))) for f in frequencies])


def peak(time, values, window, fastest):
    start, stop = window
    grid, samples = resample(time, values, window, fastest)
    inside = (time >= start) & (time <= stop)
    return max(np.max(np.abs(samples)), np.max(np.abs(values[inside]), initial=0.0))
