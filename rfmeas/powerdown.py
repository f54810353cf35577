from .modechange import crossings, settling
from .reader import DataError, read_table
from .waveform import time_mean

WAKE_NODES = ("vb1", "vb2", "vbf", "g1", "g2")


def single_edge(table, values, kind):
    swing = values.max() - values.min()
    edges = crossings(table.scale, values, values.min() + swing / 2)
    if not swing > 0.5 or [way for _, way in edges] != [kind]:
        raise DataError(f"{table.path}: EN must {kind} exactly once, found {[way for _, way in edges]} "
                        f"with a swing of {swing:.3g} V")
    return edges[0][0]


def measure(folder, final=2e-6, rise=0.05, floor=1e-9):
    table = read_table(folder / "powerdown.dat")
    table.expect_scale("time")
    time = table.scale
    idd = -table.column("vdd#branch", "i(vdd)")
    fall = single_edge(table, table.column("v(en)"), "fall")
    end = time[-1]
    if end - fall < 3 * final:
        raise DataError(f"{table.path}: {1e9 * (end - fall):.0f} ns after EN falls, too short for two "
                        f"windows of {1e9 * final:.0f} ns after the first")

    # The current must have stopped rising, or the reading is not the settled one.
    last = time_mean(time, idd, (end - final, end))
    before = time_mean(time, idd, (end - 2 * final, end - final))
    if last > (1 + rise) * before + floor:
        raise DataError(f"{table.path}: supply current still rising in power-down, "
                        f"{1e6 * before:.4g} then {1e6 * last:.4g} uA")
    return {"idd_pd_ua": 1e6 * last}


def wake(folder, tolerance=0.01, record=1.5e-6, column="v(xdut.{node})"):
    operating = read_table(folder / "wakeup_op.dat")
    table = read_table(folder / "wakeup.dat")
    table.expect_scale("time")
    time = table.scale
    edge = single_edge(table, table.column("v(en)"), "rise")
    end = time[-1]
    if end - edge < record:
        raise DataError(f"{table.path}: {1e9 * (end - edge):.0f} ns after EN rises, "
                        f"{1e9 * record:.0f} ns needed")

    figures = {}
    for node in WAKE_NODES:
        dc = operating.single(column.format(node=node))
        if not dc > 0:
            raise DataError(f"{operating.path}: {node} is {dc:g} V at the operating point")
        values = table.column(column.format(node=node))
        figures[f"{node}_wake_ns"] = 1e9 * settling(time, values, edge, end, dc, tolerance * dc)

    # The twin's gates, and with them the input shunt's switch, share the step's decode and must
    # stay off on the way into high gain.
    after = time >= edge
    figures["cgb_peak_mv"] = 1e3 * table.column(column.format(node="cgb"))[after].max()
    return figures
