import numpy as np

from .reader import read_table
from .sweep import band_values, db, value_at


def measure(folder, frequency=2.4e9, match_band=(2.4e9, 2.5e9), stability_band=(1e9, 6e9)):
    table = read_table(folder / "sp.dat")
    table.expect_scale("frequency")
    f = table.scale
    s11, s21, s12, s22 = (table.column(name, complex_valued=True)
                          for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"))

    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        rollett_k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))

    return {
        "s21_db": value_at(f, db(s21), frequency, table.path),
        "s11_max_db": band_values(f, db(s11), match_band, table.path).max(),
        "s22_max_db": band_values(f, db(s22), match_band, table.path).max(),
        "s12_max_db": band_values(f, db(s12), match_band, table.path).max(),
        "k_min": band_values(f, rollett_k, stability_band, table.path).min(),
        "delta_max": band_values(f, abs(delta), stability_band, table.path).max(),
    }
