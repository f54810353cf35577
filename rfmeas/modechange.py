import numpy as np

from .reader import DataError, read_table
from .waveform import time_mean


def crossings(time, values, level):
    above = values > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in changes:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


def settling(time, values, edge, end, final, band):
    # Time from the edge until the value last leaves the band. A value still outside the band at
    # the end of the interval gives the whole interval, which no row can take for settled.
    inside = (time > edge) & (time <= end)
    t, v = time[inside], values[inside]
    if len(t) < 2:
        raise DataError(f"fewer than two points between {edge:g} and {end:g} s")
    outside = np.flatnonzero(np.abs(v - final) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return end - edge
    # Linear crossing of the band's edge between the last point outside and the next one.
    e0, e1 = abs(v[last] - final) - band, abs(v[last + 1] - final) - band
    return t[last] + e0 * (t[last + 1] - t[last]) / (e0 - e1) - edge


def measure(folder, final=100e-9, tolerance=0.02, vb2_column="v(vb2)", cg2_column="v(cg2)"):
    table = read_table(folder / "mode.dat")
    table.expect_scale("time")
    time = table.scale
    mode = table.column("v(mode)")
    idd = -table.column("vdd#branch", "i(vdd)")
    vb2 = table.column(vb2_column)
    cg2 = table.column(cg2_column)

    swing = mode.max() - mode.min()
    if not swing > 0.5:
        raise DataError(f"{table.path}: MODE swings by {swing:.3g} V, no mode change")
    edges = crossings(time, mode, mode.min() + swing / 2)
    if [kind for _, kind in edges] != ["fall", "rise"]:
        raise DataError(f"{table.path}: MODE must fall once and then rise once, found {[k for _, k in edges]}")
    fall, rise = edges[0][0], edges[1][0]
    end = time[-1]
    for start, stop in ((fall, rise), (rise, end)):
        if stop - start < 2 * final:
            raise DataError(f"{table.path}: {1e9 * (stop - start):.0f} ns between edges, too short "
                            f"for a final window of {1e9 * final:.0f} ns")

    low_window = (rise - final, rise)
    high_window = (end - final, end)
    idd_lp = time_mean(time, idd, low_window)
    idd_hg = time_mean(time, idd, high_window)
    return {
        "idd_hg_ma": 1e3 * idd_hg,
        "idd_lp_ma": 1e3 * idd_lp,
        "idd_drop_ma": 1e3 * (idd_hg - idd_lp),
        "vb2_lp_mv": 1e3 * time_mean(time, vb2, low_window),
        "cg2_lp_mv": 1e3 * time_mean(time, cg2, low_window),
        "settle_fall_ns": 1e9 * settling(time, idd, fall, rise, idd_lp, tolerance * abs(idd_lp)),
        "settle_rise_ns": 1e9 * settling(time, idd, rise, end, idd_hg, tolerance * abs(idd_hg)),
    }
