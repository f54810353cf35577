import numpy as np

from .reader import read_table
from .sweep import value_at

BOLTZMANN = 1.380649e-23


def measure(folder, frequency=2.4e9, t0=290.0, rs=50.0):
    table = read_table(folder / "noise.dat")
    table.expect_scale("frequency")
    inoise = table.column("inoise_spectrum")

    noise_factor = 1 + inoise ** 2 / (4 * BOLTZMANN * t0 * rs)
    return {"nf_db": value_at(table.scale, 10 * np.log10(noise_factor), frequency, table.path)}
