import numpy as np

from .reader import DataError


def db(ratio):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(ratio))


def value_at(frequency, values, target, path):
    tolerance = 1e-9 * target
    if target < frequency[0] - tolerance or target > frequency[-1] + tolerance:
        raise DataError(f"{path}: {target:g} Hz is outside the sweep "
                        f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    nearest = np.argmin(np.abs(frequency - target))
    if abs(frequency[nearest] - target) <= tolerance:
        return values[nearest]
    return np.interp(target, frequency, values)


def band_values(frequency, values, band, path):
    low, high = band
    edges = [value_at(frequency, values, low, path), value_at(frequency, values, high, path)]
    inside = (frequency > low * (1 + 1e-9)) & (frequency < high * (1 - 1e-9))
    return np.concatenate((edges, values[inside]))
