import argparse
import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.simulate import SimulationError  # noqa: E402
from model.sweeps import source as commit_state  # noqa: E402
from rfmeas.modechange import crossings  # noqa: E402
from rfmeas.noise import BOLTZMANN  # noqa: E402
from rfmeas.reader import DataError, read_table  # noqa: E402
from rfmeas.sweep import db  # noqa: E402

CONFIG = "signoff/lna.toml"
PLOTS = ["sparameters", "noise", "mode", "model"]
SWEEPS = ROOT / "build" / "sweeps.json"
MODES = {"hg": ("high gain", "-"), "lp": ("low power", "-.")}
DPI = 100


class PlotError(Exception):
    pass


# RUNS
def simulate(bench, corner, data_file):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    print("plots: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        raise PlotError(f"{bench} at {corner}: signoff sim ended with {result.returncode}\n"
                        + "\n".join(output[-15:]))
    for line in result.stdout.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            print("  " + line)

    path = ROOT / "build/signoff" / f"lna.sim.{bench}" / "spec" / bench / corner / data_file
    try:
        return read_table(path)
    except DataError as error:
        raise PlotError(f"{bench} at {corner}: {error}") from None


def sweep(table, low, high):
    table.expect_scale("frequency")
    if table.scale[0] > low * (1 + 1e-9) or table.scale[-1] < high * (1 - 1e-9):
        raise PlotError(f"{table.path}: sweep runs from {table.scale[0]:g} to {table.scale[-1]:g} Hz, "
                        f"expected {low:g} to {high:g} Hz")
    return table.scale / 1e9


def source_line():
    try:
        state = commit_state()
    except SimulationError as error:
        raise PlotError(str(error)) from None
    return f"doc/plots.py, signoff sim --samples 0, signed-off view of lna_core, {state}"


def save(figure, name, source):
    figure.text(0.995, 0.005, source, ha="right", va="bottom", fontsize=6, color="0.4")
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"plots: wrote doc/{name}, {size} bytes")
    if size > 150_000:
        raise PlotError(f"doc/{name} is {size} bytes, above 150 kB")


def band(axes):
    axes.axvspan(2.4, 2.5, color="0.9", zorder=0)


# S-PARAMETERS
def plot_sparameters(corners, colours, source):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 4.6))
    for mode, (label, style) in (MODES | {"step": ("gain step", ":")}).items():
        for corner in corners:
            # sp_step writes high gain and the step to files of their own
            table = simulate(f"sp_{mode}", corner, "sp_step.dat" if mode == "step" else "sp.dat")
            frequency = sweep(table, 1e9, 6e9)
            s21 = table.column("s_2_1", complex_valued=True)
            s11 = table.column("s_1_1", complex_valued=True)
            gain.plot(frequency, db(s21), style, color=colours[corner], label=f"{label}, {corner}")
            match.plot(frequency, db(s11), style, color=colours[corner])

    # Limits
    gain.axhline(12, ls="--", color="k", lw=1, label="limit, high gain")
    gain.axhline(8, ls="--", color="0.5", lw=1, label="limit, low power")
    match.hlines(-7, 2.4, 2.5, ls="--", color="k", lw=2)
    match.hlines(-6, 2.4, 2.5, ls="--", color="0.5", lw=2)
    gain.set_ylim(bottom=-10)

    gain.set_title("S21, limits at 2.4 GHz", fontsize=9)
    match.set_title("S11, limits from 2.4 to 2.5 GHz (shaded)", fontsize=9)
    gain.set_ylabel("S21 (dB)")
    match.set_ylabel("S11 (dB)")
    for axes in (gain, match):
        band(axes)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_xlim(1, 6)
        axes.grid(alpha=0.3)
    figure.legend(loc="lower center", bbox_to_anchor=(0.5, 0.01), ncol=4, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.2, 1, 1))
    save(figure, "plot_sparameters.png", source)


# NOISE FIGURE
def plot_noise(corners, colours, source):
    figure, axes = plt.subplots(figsize=(6.5, 4))
    for mode, (label, style) in MODES.items():
        for corner in corners:
            table = simulate(f"noise_sweep_{mode}", corner, "noise.dat")
            frequency = sweep(table, 1.5e9, 3.5e9)
            inoise = table.column("inoise_spectrum")
            nf_db = 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * 290 * 50))
            axes.plot(frequency, nf_db, style, color=colours[corner], label=f"{label}, {corner}")

    axes.axhline(4, ls="--", color="k", lw=1, label="limit at 2.4 GHz, high gain")
    axes.set_title("Noise figure, IEEE, source at 290 K", fontsize=9)
    band(axes)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_xlim(1.5, 3.5)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    figure.legend(loc="lower center", bbox_to_anchor=(0.5, 0.03), ncol=3, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.15, 1, 1))
    save(figure, "plot_noise.png", source)


# STATE CHANGES
def plot_mode(corner, source):
    table = simulate("mode", corner, "mode.dat")
    table.expect_scale("time")
    time = table.scale * 1e9
    pins = {name: table.column(f"v({name})") for name in ("mode", "step", "en")}
    edges = sorted((edge, name) for name, values in pins.items()
                   for edge, _ in crossings(time, values, (values.max() + values.min()) / 2))
    if len(edges) != 12:
        raise PlotError(f"{table.path}: {len(edges)} pin edges, the mode bench makes 12 changes")

    traces = [
        (-1e3 * table.column("vdd#branch"), "Supply\ncurrent (mA)"),
        (table.column("v(xdut.cga)"), "CGA (V)"),
        (table.column("v(xdut.cgb)"), "CGB (V)"),
        (table.column("v(xdut.cg2)"), "CG2 (V)"),
    ] + [(values, f"{name.upper()} (V)") for name, values in pins.items()]
    figure, panels = plt.subplots(len(traces), 1, sharex=True, figsize=(8, 7.5))
    for axes, (values, label) in zip(panels, traces):
        axes.plot(time, values, color="tab:blue", lw=1)
        for edge, name in edges:
            # A change into or out of power-down is held to 1000 ns, the others to 300 ns
            window = 1000 if name == "en" else 300
            axes.axvspan(edge, edge + window, color="tab:orange", alpha=0.15, lw=0)
        axes.set_ylabel(label, fontsize=8)
        axes.grid(alpha=0.3)
    panels[0].set_title(f"State changes at {corner}, shaded: the settling window after each pin edge "
                        "(300 ns, 1000 ns for EN)", fontsize=9)
    panels[-1].set_xlabel("Time (ns)")
    panels[-1].set_xlim(time[0], time[-1])
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, "plot_mode.png", source)


# MODEL OVER SUPPLY AND TEMPERATURE
def plot_model():
    try:
        sweeps = json.loads(SWEEPS.read_text())
        points = [point for point in sweeps["points"] if point["mode"] == "hg"]
    except (OSError, ValueError, KeyError) as error:
        raise PlotError(f"{SWEEPS.relative_to(ROOT)} cannot be read ({error}); run make sweeps first") from None
    if not points:
        raise PlotError(f"{SWEEPS.relative_to(ROOT)} holds no high-gain point")

    figure, (linearity, noise) = plt.subplots(1, 2, figsize=(9, 4))
    colours = dict(zip(sorted({point["process"] for point in points}), plt.get_cmap("tab10").colors))
    supplies = sorted({point["vdd"] for point in points})
    styles = {supplies[0]: ":", supplies[len(supplies) // 2]: "-", supplies[-1]: "--"}
    for process, colour in colours.items():
        for vdd, style in styles.items():
            chosen = sorted((point for point in points if point["process"] == process and point["vdd"] == vdd),
                            key=lambda point: point["temp"])
            temps = [point["temp"] for point in chosen]
            linearity.plot(temps, [point["iip3_dbm"] for point in chosen], style, color=colour, label=f"{process}, {vdd:.2f} V")
            noise.plot(temps, [point["nf_db"] for point in chosen], style, color=colour)

    linearity.axhline(-12, ls="--", color="k", lw=1, label="limit")
    noise.axhline(4, ls="--", color="k", lw=1)
    linearity.set_title("Model IIP3, high gain, tones at 2.44 and 2.46 GHz", fontsize=9)
    noise.set_title("Model NF at 2.4 GHz, high gain", fontsize=9)
    linearity.set_ylabel("IIP3 (dBm)")
    noise.set_ylabel("Noise figure (dB)")
    noise.set_ylim(bottom=0)
    for axes in (linearity, noise):
        axes.set_xlabel("Temperature (C)")
        axes.grid(alpha=0.3)
    figure.legend(loc="lower center", bbox_to_anchor=(0.5, 0.03), ncol=5, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.15, 1, 1))
    save(figure, "plot_model.png", f"doc/plots.py from build/sweeps.json, python3 -m model sweeps, {sweeps.get('source', 'run not named')}")


def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots into doc/ from signoff sim runs.")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold",
                        help="corners of the S-parameter and noise plots, comma-separated (default tt,ss_hot,ff_cold)")
    parser.add_argument("--mode-corner", default="tt", help="corner of the state-change plot (default tt)")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(PLOTS)} (default all)")
    args = parser.parse_args()
    plots = args.plots or PLOTS
    for name in plots:
        if name not in PLOTS:
            parser.error(f"no plot {name!r}, choose from {', '.join(PLOTS)}")
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners:
        parser.error("--corners names no corner")

    colours = dict(zip(corners, plt.get_cmap("tab10").colors))
    try:
        source = source_line()
        if "sparameters" in plots:
            plot_sparameters(corners, colours, source)
        if "noise" in plots:
            plot_noise(corners, colours, source)
        if "mode" in plots:
            plot_mode(args.mode_corner, source)
        if "model" in plots:
            plot_model()
    except (PlotError, DataError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
