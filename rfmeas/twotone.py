import numpy as np

from .reader import DataError, read_table
from .waveform import check_window, peak, tone_amplitudes


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(watts / 1e-3)


def check_whole_periods(window, frequencies):
    length = window[1] - window[0]
    for f in frequencies:
        cycles = length * f
        if abs(cycles - round(cycles)) > 1e-4:
            raise DataError(f"window of {length:g} s holds {cycles:.4f} periods of {f:g} Hz, not a whole number")


def read_run(folder, name, window, frequencies):
    table = read_table(folder / name)
    table.expect_scale("time")
    check_window(table.scale, window, max(frequencies), table.path)
    return table


def sides(table, window, f1, f2, rs, rl):
    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    source = tone_amplitudes(table.scale, table.column("v(src)"), window, [f1, f2])
    output = tone_amplitudes(table.scale, table.column("v(out)"), window, [lower, f1, f2, upper])

    p_in = dbm(source ** 2 / (8 * rs))
    p_out = dbm(output ** 2 / (2 * rl))
    return {
        "lower": {"pin": p_in[0], "fund": p_out[1], "im3": p_out[0]},
        "upper": {"pin": p_in[1], "fund": p_out[2], "im3": p_out[3]},
    }


def iip3(side):
    return side["pin"] + (side["fund"] - side["im3"]) / 2


WINDOW = (5e-9, 55e-9)


def single(folder, name="tone_a.dat", window=WINDOW, f1=2.44e9, f2=2.46e9, rs=50.0, rl=50.0):
    """IIP3 of the worse side from one run, and both sides' figures."""
    frequencies = [2 * f1 - f2, f1, f2, 2 * f2 - f1]
    check_whole_periods(window, frequencies)
    run = read_run(folder, name, window, frequencies)
    both = sides(run, window, f1, f2, rs, rl)
    worse = min(both, key=lambda side: iip3(both[side]))
    return run, both, worse


def measure(folder, window=WINDOW, f1=2.44e9, f2=2.46e9, rs=50.0, rl=50.0):
    run_a, a, worse = single(folder, "tone_a.dat", window, f1, f2, rs, rl)
    _, b, _ = single(folder, "tone_b.dat", window, f1, f2, rs, rl)

    sink = read_table(folder / "sink.dat")
    isink = sink.single("isink")
    if not isink > 0:
        raise DataError(f"{sink.path}: sink current {isink:g} A is not positive")

    step = a[worse]["pin"] - b[worse]["pin"]
    if not abs(step) >= 1:
        raise DataError(f"runs a and b differ by {step:.2f} dB in input power, too little for a slope")

    envelope = peak(run_a.scale, run_a.column("v(out)"), window, 2 * f2 - f1)
    return {
        "iip3_dbm": iip3(a[worse]),
        "iip3_lower_dbm": iip3(a["lower"]),
        "iip3_upper_dbm": iip3(a["upper"]),
        "im3_slope": (a[worse]["im3"] - b[worse]["im3"]) / step,
        "sink_margin": isink * rl / envelope,
    }
