"""Prints the crossings tables of the note Corners and crossings, and the README's table of the
core's three views, from the files of `make crossings` and `make views`."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas.modechange import settle_name  # noqa: E402

CASES = [
    ("lna_crossings_ss_wcs_cold", "ss_wcs_cold"),
    ("lna_crossings_ss_wcs_hot", "ss_wcs_hot"),
    ("lna_crossings_ff_bcs_cold", "ff_bcs_cold"),
    ("lna_crossings_ff_bcs_hot", "ff_bcs_hot"),
    ("lna_ff_hot_vdd-1.08", "ff_hot at 1.08 V"),
    ("lna_tt_vdd-1.08", "tt at 1.08 V"),
    ("lna_tt_vdd-1.32", "tt at 1.32 V"),
    ("lna_ff_hot_iref-18u", "ff_hot, IREF 18 uA"),
    ("lna_ff_hot_iref-22u", "ff_hot, IREF 22 uA"),
    ("lna_crossings_ss_wcs_cold_iref-18u", "ss_wcs_cold, IREF 18 uA"),
    ("lna_crossings_ss_wcs_cold_iref-22u", "ss_wcs_cold, IREF 22 uA"),
    ("lna_crossings_ss_wcs_hot_iref-18u", "ss_wcs_hot, IREF 18 uA"),
    ("lna_crossings_ss_wcs_hot_iref-22u", "ss_wcs_hot, IREF 22 uA"),
]

HEADER = ["Case", "S21 hg / lp (dB)", "S21 hg / lp, grounds 0.1 to 0.5 nH (dB)",
          "S11 hg / lp (dB)", "K hg / lp", "NF hg (dB)", "IIP3 hg / lp (dBm)", "Headroom (mV)",
          "M1 shift (%)", "Mode: drop (mA), settling fall / rise (ns)",
          "Bias: settling VB1 / VB2 / VBF, start-up (ns)"]

LIMITS = ["Limit", "12 / 8 min", "13 / 9 min (project)", "-7 / -6 max", "1 min", "4 max",
          "-12 min", "100 min", "-2 to 2", "1.2 min, 300 max", "500 max, 1000 max"]


def lines(path):
    """Each line of figures as (bench, where, figures), and every other line apart."""
    parsed, misses = [], []
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) ([^:]+): (.*)$", line)
        if not match or match.group(1) == "row":
            misses.append(line)
            continue
        values = dict(pair.split("=") for pair in match.group(3).split(", "))
        parsed.append((match.group(1), match.group(2), {name: float(value) for name, value in values.items()}))
    return parsed, misses


def read(path):
    """Figures of each bench, and of the ground benches a list over the wire values."""
    parsed, misses = lines(path)
    figures = {}
    for bench, _, values in parsed:
        figures.setdefault(bench, []).append(values)
    return figures, misses


def row(name, figures):
    one = {bench: runs[0] for bench, runs in figures.items()}
    ground_hg = min(run["s21_db"] for run in figures["sp_ground_hg"])
    ground_lp = min(run["s21_db"] for run in figures["sp_ground_lp"])
    mode, bias = one["mode"], one["bias"]
    return [
        name,
        f"{one['sp_hg']['s21_db']:.2f} / {one['sp_lp']['s21_db']:.2f}",
        f"{ground_hg:.2f} / {ground_lp:.2f}",
        f"{one['sp_hg']['s11_max_db']:.1f} / {one['sp_lp']['s11_max_db']:.1f}",
        f"{one['sp_hg']['k_min']:.1f} / {one['sp_lp']['k_min']:.1f}",
        f"{one['noise_hg']['nf_db']:.2f}",
        f"{one['iip3_hg']['iip3_dbm']:.2f} / {one['iip3_lp']['iip3_dbm']:.2f}",
        f"{one['dc']['headroom_mv']:.0f}",
        f"{one['dc']['m1_mode_shift_pct']:.2f}",
        f"{mode['idd_drop_ma']:.2f}, {mode['settle_fall_ns']:.0f} / {mode['settle_rise_ns']:.0f}",
        f"{bias['vb1_settle_ns']:.0f} / {bias['vb2_settle_ns']:.0f} / {bias['vbf_settle_ns']:.0f}, "
        f"{bias['startup_ns']:.0f}",
    ]


STEP_HEADER = ["Case", "Gain step (dB)", "S11 step (dB)", "IIP3 step (dBm)", "Compression at -12 dBm (dB)",
               "Step less low power (mA)", "Power-down (uA)", "Wake-up G1 / VB1 (ns)",
               "Slowest change between active states (ns)", "Slowest change into / out of power-down (ns)"]

STEP_LIMITS = ["Limit", "15 min", "-6 max", "-2 min", "-1 to 1", "0 max", "1 max", "1000 max", "300 max",
               "1000 max"]

ACTIVE = ("hg", "lp", "step")


def step_row(name, figures):
    one = {bench: runs[0] for bench, runs in figures.items()}
    mode, wake = one["mode"], one["wakeup"]
    between = max(mode[settle_name(old, new)] for old in ACTIVE for new in ACTIVE if old != new)
    into = max(mode[settle_name(state, "pd")] for state in ACTIVE)
    out = max(mode[settle_name("pd", state)] for state in ACTIVE)
    return [
        name,
        f"{one['sp_step']['gain_step_db']:.2f}",
        f"{one['sp_step']['s11_max_db']:.1f}",
        f"{one['iip3_step']['iip3_dbm']:.2f}",
        f"{one['compression_step']['gain_drop_db']:.2f}",
        f"{mode['step_over_lp_ma']:.2f}",
        f"{one['powerdown']['idd_pd_ua']:.3f}",
        f"{wake['g1_wake_ns']:.0f} / {wake['vb1_wake_ns']:.0f}",
        f"{between:.0f}",
        f"{into:.0f} / {out:.0f}",
    ]


VIEWS = [("schematic", "Schematic"), ("magic", "Magic's netlist"), ("signed_off", "Signed-off view")]
VIEW_FIGURES = [("sp_hg", "s21_db", "S21 hg (dB)", "{:.2f}"), ("sp_hg", "s11_max_db", "S11 hg (dB)", "{:.1f}"),
                ("sp_lp", "s21_db", "S21 lp (dB)", "{:.2f}"), ("sp_lp", "s11_max_db", "S11 lp (dB)", "{:.1f}"),
                ("noise_hg", "nf_db", "NF hg (dB)", "{:.2f}"), ("noise_lp", "nf_db", "NF lp (dB)", "{:.2f}"),
                ("iip3_hg", "iip3_dbm", "IIP3 hg (dBm)", "{:.2f}")]


def views(folder, corners=("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")):
    """One row a view and corner, each figure as printed by its bench."""
    print("| View | Corner | " + " | ".join(label for _, _, label, _ in VIEW_FIGURES) + " |")
    print("|---|---|" + "---|" * len(VIEW_FIGURES))
    for stem, name in VIEWS:
        parsed, misses = lines(Path(folder) / f"{stem}.txt")
        figures = {(bench, corner): values for bench, corner, values in parsed}
        for corner in corners:
            cells = [form.format(figures[(bench, corner)][key]) for bench, key, _, form in VIEW_FIGURES]
            print(f"| {name} | {corner} | " + " | ".join(cells) + " |")
        for line in misses:
            print(f"\n{name}, not a line of figures: {line}")


def list_table(rows):
    print(".. list-table::\n   :header-rows: 1\n")
    for cells in rows:
        print("\n".join(f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)))


def crossings(folder):
    rows, step_rows, notes = [HEADER, LIMITS], [STEP_HEADER, STEP_LIMITS], []
    for stem, name in CASES:
        figures, misses = read(Path(folder) / f"{stem}.txt")
        rows.append(row(name, figures))
        step_rows.append(step_row(name, figures))
        notes += [f"{name}: {line}" for line in misses]
    list_table(rows)
    print()
    list_table(step_rows)
    for note in notes:
        print(f"\nNot a line of figures: {note}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("crossings", "views"):
        sys.exit("usage: python3 doc/tables.py crossings|views")
    if sys.argv[1] == "crossings":
        crossings("build/crossings")
    else:
        views("build/views")
