import math

import numpy as np

from .reader import DataError, read_table
from .waveform import check_window, time_mean, tone_amplitudes


def whole_periods(window, frequency):
    start, stop = window
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) <= 0.01:
        return window
    # Cut the window back to the last whole period from its start, because a partial
    # period spreads the tone over neighbouring bins and lowers the measured gain.
    if cycles < 1:
        raise DataError(f"window {start:g}:{stop:g} s is shorter than one period of {frequency:g} Hz")
    return start, start + math.floor(cycles) / frequency


def measure(folder, frequency=2.44e9, hg=(30e-9, 80e-9), lp=(380e-9, 430e-9),
            vb2_column="v(vb2)", cg2_column="v(cg2)"):
    table = read_table(folder / "tran.dat")
    table.expect_scale("time")
    time = table.scale
    source = table.column("v(src)")
    output = table.column("v(out)")
    vdd = table.column("v(vdd)")
    idd = -table.column("vdd#branch", "i(vdd)")
    vb2 = table.column(vb2_column)
    cg2 = table.column(cg2_column)

    hg = whole_periods(hg, frequency)
    lp = whole_periods(lp, frequency)
    for window in (hg, lp):
        check_window(time, window, frequency, table.path)

    def gain_db(window):
        a_src, a_out = (tone_amplitudes(time, wave, window, [frequency])[0] for wave in (source, output))
        return 20 * np.log10(a_out / (a_src / 2))

    def mean(values, window):
        return time_mean(time, values, window)

    return {
        "gain_hg_db": gain_db(hg),
        "gain_lp_db": gain_db(lp),
        "p_hg_mw": 1e3 * mean(vdd * idd, hg),
        "p_lp_mw": 1e3 * mean(vdd * idd, lp),
        "idd_drop_ma": 1e3 * (mean(idd, hg) - mean(idd, lp)),
        "vb2_lp_mv": 1e3 * mean(vb2, lp),
        "cg2_lp_mv": 1e3 * mean(cg2, lp),
    }
