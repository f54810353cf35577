import numpy as np

from .reader import DataError, read_table
from .waveform import time_mean

STATES = ("hg", "lp", "step", "pd")

# Gate groups and bias nodes held at VSS in each state. CGB drives the twin and shares its decode
# with the input shunt's switch, so it stands for both.
OFF = {
    "hg": {"cgb"},
    "lp": {"cgb", "cg2", "vb2"},
    "step": {"cga", "cg2", "vb2"},
    "pd": {"cga", "cgb", "cg2", "vb2"},
}
NODES = ("vb2", "cg2", "cga", "cgb")

# The settling figures of the two MODE edges keep the names that they had before STEP and EN.
NAMES = {("hg", "lp"): "settle_fall_ns", ("lp", "hg"): "settle_rise_ns"}


def settle_name(old, new):
    return NAMES.get((old, new), f"settle_{old}_{new}_ns")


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


def decode(mode, step, en):
    if not en:
        return "pd"
    if step:
        return "step"
    return "hg" if mode else "lp"


def changes(table, time, pins):
    # Every change of state, in time order, as (edge, old state, new state), where the edge is the
    # changing pin's crossing of its mid-level.
    levels = {}
    events = []
    for name, values in pins.items():
        swing = values.max() - values.min()
        if not swing > 0.5:
            raise DataError(f"{table.path}: {name} swings by {swing:.3g} V, never changes")
        middle = values.min() + swing / 2
        levels[name] = values[0] > middle
        events += [(edge, name, kind == "rise") for edge, kind in crossings(time, values, middle)]
    state = decode(**levels)
    found = []
    for edge, name, high in sorted(events):
        levels[name] = high
        new = decode(**levels)
        if new != state:
            found.append((edge, state, new))
            state = new
    return found


def measure(folder, final=100e-9, tolerance=0.02, pd_limit=1e-6, guard=5e-9, column="v(xdut.{node})"):
    table = read_table(folder / "mode.dat")
    table.expect_scale("time")
    time = table.scale
    pins = {name: table.column(f"v({name})") for name in ("mode", "step", "en")}
    idd = -table.column("vdd#branch", "i(vdd)")
    nodes = {node: table.column(column.format(node=node)) for node in NODES}

    found = changes(table, time, pins)
    pairs = [(old, new) for _, old, new in found]
    missing = [f"{old}>{new}" for old in STATES for new in STATES if old != new and (old, new) not in pairs]
    if missing:
        raise DataError(f"{table.path}: the record never makes the change {', '.join(missing)}")
    # A state's record ends a little ahead of the next edge. The LNA answers the pin before its
    # mid-level, and the driver's input edge kicks the pin through the inverter's Miller
    # capacitance before the pin moves.
    ends = [edge - guard for edge, _, _ in found[1:]] + [time[-1]]
    for (edge, old, new), end in zip(found, ends):
        if end - edge < 2 * final:
            raise DataError(f"{table.path}: {1e9 * (end - edge):.0f} ns in {new} after {old}>{new}, too short "
                            f"for a final window of {1e9 * final:.0f} ns")

    # FINAL CURRENTS, SETTLING AND GATES THAT STAY OFF
    visits = {state: [] for state in STATES}
    settle = {}
    peak = -np.inf
    for (edge, old, new), end in zip(found, ends):
        current = time_mean(time, idd, (end - final, end))
        visits[new].append(current)
        if new == "pd":
            ns = 1e9 * settling(time, idd, edge, end, 0.0, pd_limit)
        else:
            ns = 1e9 * settling(time, idd, edge, end, current, tolerance * abs(current))
        settle[old, new] = max(settle.get((old, new), 0.0), ns)
        inside = (time >= edge) & (time <= end)
        for node in OFF[old] & OFF[new]:
            peak = max(peak, nodes[node][inside].max())
        if (old, new) == ("hg", "lp"):
            idd_lp = current
            low_window = (end - final, end)
        if (old, new) == ("lp", "hg"):
            idd_hg = current

    idd_step = max(visits["step"])
    spread = max((max(values) - min(values)) / abs(np.mean(values))
                 for state, values in visits.items() if state != "pd")
    figures = {
        "idd_hg_ma": 1e3 * idd_hg,
        "idd_lp_ma": 1e3 * idd_lp,
        "idd_drop_ma": 1e3 * (idd_hg - idd_lp),
        "vb2_lp_mv": 1e3 * time_mean(time, nodes["vb2"], low_window),
        "cg2_lp_mv": 1e3 * time_mean(time, nodes["cg2"], low_window),
        "idd_step_ma": 1e3 * idd_step,
        "step_over_lp_ma": 1e3 * (idd_step - idd_lp),
        "idd_pd_ua": 1e6 * max(visits["pd"]),
        "visit_spread_pct": 100 * spread,
        "gate_off_peak_mv": 1e3 * peak,
    }
    for old in STATES:
        for new in STATES:
            if old != new:
                figures[settle_name(old, new)] = settle[old, new]
    return figures
