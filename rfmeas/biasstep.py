import numpy as np

from .modechange import crossings, settling
from .reader import DataError, read_table
from .waveform import time_mean

NODES = ("vb1", "vb2", "vbf")


def measure(folder, final=100e-9, start_tolerance=0.01, step_tolerance=0.01, column="v(xdut.{node})"):
    operating = read_table(folder / "bias_op.dat")
    table = read_table(folder / "bias.dat")
    table.expect_scale("time")
    time = table.scale
    control = table.column("v(step)")
    edges = crossings(time, control, (control.min() + control.max()) / 2)
    if control.max() - control.min() < 0.5 or [kind for _, kind in edges] != ["rise"]:
        raise DataError(f"{table.path}: v(step) must rise once from 0 to 1")
    step_time, end = edges[0][0], time[-1]
    if step_time < 2 * final or end - step_time < 2 * final:
        raise DataError(f"{table.path}: step at {1e9 * step_time:.0f} ns leaves no room for "
                        f"{1e9 * final:.0f} ns windows before it and after it")

    figures = {}
    startup = 0.0
    for node in NODES:
        values = table.column(column.format(node=node))
        dc = operating.single(column.format(node=node))
        if not dc > 0:
            raise DataError(f"{operating.path}: {node} is {dc:g} V at the operating point")
        before = time_mean(time, values, (step_time - final, step_time))
        after = time_mean(time, values, (end - final, end))
        step = after - before
        if step == 0:
            raise DataError(f"{table.path}: {node} does not move with the step")

        # Start-up counts from zero time, when the supply starts to ramp.
        startup = max(startup, settling(time, values, time[0], step_time, dc, start_tolerance * dc))
        late = time > step_time
        beyond = np.sign(step) * (values[late] - after)
        figures[f"{node}_start_error_pct"] = 100 * abs(before - dc) / dc
        figures[f"{node}_step_mv"] = 1e3 * step
        figures[f"{node}_overshoot_pct"] = 100 * max(beyond.max(), 0.0) / abs(step)
        figures[f"{node}_settle_ns"] = 1e9 * settling(time, values, step_time, end, after,
                                                       step_tolerance * abs(step))
    figures["startup_ns"] = 1e9 * startup
    return figures
