from .reader import DataError, read_table

STACK = ("m1", "m2", "m3", "m4", "m5", "m6")
# Fingers of each RF device per finger of its replica, as cells/lna_pair.spice and
# cells/lna_buffer.spice draw them (M6: 34 fingers of its replica, 29 and 5 on their own footers)
REPLICA_RATIOS = {"m1": 20, "m2": 20, "m6": 34}


def measure(folder, ratios=REPLICA_RATIOS):
    table = read_table(folder / "dc.dat")
    figures = {}
    for device, ratio in ratios.items():
        rf = table.single(f"i_{device}")
        replica = table.single(f"i_{device}r")
        if replica <= 0:
            raise DataError(f"{table.path}: replica current of {device} is {replica:g} A")
        figures[f"ratio_{device}"] = rf / (ratio * replica)

    figures["i_sink_ma"] = 1e3 * table.single("i_m6")

    margins = [table.single(f"vds_{device}") - table.single(f"vdsat_{device}") for device in STACK]
    figures["headroom_mv"] = 1e3 * min(margins)
    figures.update(mode_shift(table, read_table(folder / "dc_lp.dat")))
    return figures


def mode_shift(high_gain, low_power):
    # M1's current in each mode. M2 is off in low-power mode, so a branch that still conducts
    # there means that the second file is not low power.
    hg = high_gain.single("i_m1")
    lp = low_power.single("i_m1")
    for table, current in ((high_gain, hg), (low_power, lp)):
        if current <= 0:
            raise DataError(f"{table.path}: M1 carries {current:g} A")
    if abs(low_power.single("i_m2")) > 0.01 * hg:
        raise DataError(f"{low_power.path}: M2 carries {low_power.single('i_m2'):g} A in low-power mode")
    return {
        "i_m1_hg_ma": 1e3 * hg,
        "i_m1_lp_ma": 1e3 * lp,
        "m1_mode_shift_pct": 100 * (lp - hg) / hg,
    }


def compare(folder, first="ports.dat", second="ports_netlist.dat"):
    reference = read_table(folder / first)
    other = read_table(folder / second)
    if set(reference.columns) != set(other.columns):
        raise DataError(f"{other.path}: columns {sorted(other.columns)} differ from {sorted(reference.columns)}")
    voltages = [name for name in reference.columns if name.startswith("v(")]
    currents = [name for name in reference.columns if name not in voltages]
    if not voltages or not currents:
        raise DataError(f"{reference.path}: needs node voltages and the supply current")
    return {
        "op_shift_mv": 1e3 * max(abs(reference.single(name) - other.single(name)) for name in voltages),
        "idd_shift_ua": 1e6 * max(abs(reference.single(name) - other.single(name)) for name in currents),
    }
