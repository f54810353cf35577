from .reader import DataError, read_table

STACK = ("m1", "m2", "m3", "m4", "m5", "m6")
REPLICA_RATIOS = {"m1": 20, "m2": 20, "m6": 35}


def single(table, name):
    values = table.column(name)
    if len(values) != 1:
        raise DataError(f"{table.path}: {len(values)} rows of {name}, expected one")
    return float(values[0])


def measure(folder, ratios=REPLICA_RATIOS):
    table = read_table(folder / "dc.dat")
    figures = {}
    for device, ratio in ratios.items():
        rf = single(table, f"i_{device}")
        replica = single(table, f"i_{device}r")
        if replica <= 0:
            raise DataError(f"{table.path}: replica current of {device} is {replica:g} A")
        figures[f"ratio_{device}"] = rf / (ratio * replica)

    margins = [single(table, f"vds_{device}") - single(table, f"vdsat_{device}") for device in STACK]
    figures["headroom_mv"] = 1e3 * min(margins)
    return figures
