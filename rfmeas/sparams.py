import numpy as np

from .reader import DataError, read_table
from .sweep import band_values, db, value_at

NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def read_sweep(path):
    table = read_table(path)
    table.expect_scale("frequency")
    return table.scale, [table.column(name, complex_valued=True) for name in NAMES]


def figures(f, sweep, path, frequency, match_band, stability_band):
    s11, s21, s12, s22 = sweep
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        rollett_k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))

    return {
        "s21_db": value_at(f, db(s21), frequency, path),
        "s11_max_db": band_values(f, db(s11), match_band, path).max(),
        "s22_max_db": band_values(f, db(s22), match_band, path).max(),
        "s12_max_db": band_values(f, db(s12), match_band, path).max(),
        "k_min": band_values(f, rollett_k, stability_band, path).min(),
        "delta_max": band_values(f, abs(delta), stability_band, path).max(),
    }


def measure(folder, frequency=2.4e9, match_band=(2.4e9, 2.5e9), stability_band=(1e9, 6e9)):
    path = folder / "sp.dat"
    f, sweep = read_sweep(path)
    return figures(f, sweep, path, frequency, match_band, stability_band)


def measure_step(folder, frequency=2.4e9, match_band=(2.4e9, 2.5e9), stability_band=(1e9, 6e9)):
    high_path, step_path = folder / "sp_hg.dat", folder / "sp_step.dat"
    f_high, high = read_sweep(high_path)
    f_step, step = read_sweep(step_path)
    if len(f_high) != len(f_step) or np.any(abs(f_high - f_step) > 1e-9 * f_high):
        raise DataError(f"{high_path} and {step_path} are not on one frequency grid")

    # The step is the least drop of S21 across the match band, not only at its lower edge
    drop = db(high[1]) - db(step[1])
    result = figures(f_step, step, step_path, frequency, match_band, stability_band)
    result["s21_hg_db"] = value_at(f_high, db(high[1]), frequency, high_path)
    result["gain_step_db"] = band_values(f_step, drop, match_band, step_path).min()
    return result
