import numpy as np

from .reader import DataError, read_table
from .transient import whole_periods
from .twotone import dbm
from .waveform import check_window, time_mean, tone_amplitudes


def read_run(folder, name, window, frequency):
    table = read_table(folder / name)
    table.expect_scale("time")
    check_window(table.scale, window, frequency, table.path)
    return table


def tone(table, window, frequency, rs):
    source, output = (tone_amplitudes(table.scale, table.column(name), window, [frequency])[0]
                      for name in ("v(src)", "v(out)"))
    if not source > 0:
        raise DataError(f"{table.path}: no tone at the source")
    return dbm(source ** 2 / (8 * rs)), 20 * np.log10(output / (source / 2))


def measure(folder, window=(10e-9, 40e-9), frequency=2.44e9, rs=50.0):
    window = whole_periods(window, frequency)
    large = read_run(folder, "large.dat", window, frequency)
    small = read_run(folder, "small.dat", window, frequency)

    pin_large, gain_large = tone(large, window, frequency, rs)
    pin_small, gain_small = tone(small, window, frequency, rs)
    if not pin_large - pin_small >= 10:
        raise DataError(f"the large tone is {pin_large - pin_small:.2f} dB above the small one, "
                        "too little for a small-signal reference")

    # M1's current, that of Ls less the input shunt's, which also returns through S. Its bias is
    # the mean of the small-signal run, because a large tone lifts the mean as M1 turns class AB.
    def m1_current(table):
        return table.column("i_source") - table.column("i_shunt")

    bias = time_mean(small.scale, m1_current(small), window)
    if not bias > 0:
        raise DataError(f"{small.path}: M1's mean current is {bias:g} A")
    current = m1_current(large)
    swing = tone_amplitudes(large.scale, current, window, [frequency])[0]

    return {
        "pin_dbm": pin_large,
        "gain_small_db": gain_small,
        "gain_large_db": gain_large,
        "gain_drop_db": gain_small - gain_large,
        "m1_bias_ma": 1e3 * bias,
        "m1_peak_over_bias": swing / bias,
        "m1_mean_rise_pct": 100 * (time_mean(large.scale, current, window) / bias - 1),
    }
