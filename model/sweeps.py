import itertools
import json
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from rfmeas.reader import DataError

from . import fit, lna
from .simulate import ROOT, SimulationError

CONFIG = ROOT / "signoff" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
RUNS = ROOT / "build" / "sweeps"

# A corner for each process and passive extreme, which brings that process's passives. Its own
# supply and temperature are replaced by the fitted grid. The locked corners pair slow transistors
# with low passives and fast with high, and the crossings' configuration holds the other pairs.
PROCESSES = {"tt": ("signoff/lna.toml", "tt"),
             "ss_bcs": ("signoff/lna.toml", "ss_hot"), "ss_wcs": ("signoff/crossings/lna_crossings.toml", "ss_wcs_hot"),
             "ff_bcs": ("signoff/crossings/lna_crossings.toml", "ff_bcs_hot"), "ff_wcs": ("signoff/lna.toml", "ff_hot")}
FITTED_SUPPLIES = (1.08, 1.2, 1.32)
FITTED_TEMPS = (-20.0, 27.0, 85.0)
SUPPLIES = np.round(np.arange(1.08, 1.3201, 0.04), 2)
TEMPS = np.arange(-20.0, 85.1, 7.5)
MODES = ("hg", "lp", "step")

# Rows that the sweep checks: figure of the model, row, mode. The IIP3 rows of low power and the
# step are the project's own.
CHECKS = [("s21_db", "s21_hg", "hg"), ("s21_db", "s21_lp", "lp"), ("nf_db", "nf_hg", "hg"), ("iip3_dbm", "iip3_hg", "hg"),
          ("iip3_dbm", "iip3_lp", "lp"), ("iip3_dbm", "step_iip3", "step")]


def limits():
    rows = {}
    for path in (LIMITS, CONFIG):
        rows |= {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    missing = [name for _, name, _ in CHECKS if name not in rows]
    if missing:
        raise DataError(f"{LIMITS.name} and {CONFIG.name} have no row {', '.join(missing)}")
    return {name: (rows[name].get("min"), rows[name].get("max")) for _, name, _ in CHECKS}


def fit_grid(process):
    """The model's fit at every fitted supply and temperature of one process, through signoff."""
    config, corner = PROCESSES[process]
    folder = RUNS / process
    command = ["signoff", "sim", config, "model_fit", "--corner", corner, "--samples", "0", "-j", "2", "--out", str(folder),
               "--at", "vdd=" + ",".join(map(str, FITTED_SUPPLIES)), "--at", "temp=" + ",".join(f"{t:g}" for t in FITTED_TEMPS)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"signoff sim ended {done.returncode} for {corner}: {done.stdout[-400:]}{done.stderr[-400:]}")
    records = {}
    for path in sorted((folder / "spec" / "model_fit").glob(f"{corner}_*/model_fit.json")):
        record = json.loads(path.read_text())
        records[(round(float(record["vdd"]), 2), round(float(record["temp"]), 1))] = record
    wanted = set(itertools.product([round(v, 2) for v in FITTED_SUPPLIES], FITTED_TEMPS))
    if set(records) != wanted:
        raise DataError(f"fits of {corner} at {sorted(records)}, expected {sorted(wanted)}")
    return records


def weights(nodes, value):
    """Lagrange weights of a quadratic through three nodes."""
    return [np.prod([(value - other) / (node - other) for other in nodes if other != node]) for node in nodes]


def blend(items, coefficients):
    first = items[0]
    if isinstance(first, dict):
        return {key: blend([item[key] for item in items], coefficients) for key in first}
    if isinstance(first, list):
        return (sum(c * np.array(item) for c, item in zip(coefficients, items))).tolist()
    if isinstance(first, (int, float)):
        return float(sum(c * item for c, item in zip(coefficients, items)))
    return first


def model_at(records, mode, vdd, temp):
    """The model at any supply and temperature: every fitted parameter is quadratic in both
    between the fitted points, while coils and thermal noise take the temperature itself."""
    keys, coefficients = [], []
    for (supply, weight_v), (corner_temp, weight_t) in itertools.product(
            zip(FITTED_SUPPLIES, weights(FITTED_SUPPLIES, vdd)), zip(FITTED_TEMPS, weights(FITTED_TEMPS, temp))):
        keys.append((round(supply, 2), corner_temp))
        coefficients.append(weight_v * weight_t)
    data = blend([records[key][mode] for key in keys], coefficients)
    passives = blend([records[key]["passives"] for key in keys], coefficients)
    return lna.Model(fit.blocks_from(data["blocks"]), fit.passives_from(passives),
                     *(fit.Polynomial(**data[name]) for name in ("branch1", "branch2")), fit.surface_from(data["follower"]),
                     fit.noise_from(data["drain_noise"]), fit.noise_from(data["follower_noise"]), float(temp))


def figures(model):
    return {"s21_db": float(lna.db(lna.response(lna.F0, model.blocks, model.passives, model.temp).s21[0])),
            "nf_db": float(lna.noise_figure(lna.F0, model)), "iip3_dbm": float(lna.iip3_dbm(model))}


def judge(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def source():
    """The commit of the working tree, and whether it has local changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise SimulationError("git cannot name the commit of the runs") from None
    return f"commit {commit.stdout.strip()}" + (" with local changes" if changed.stdout.strip() else "")


def run(output):
    bounds = limits()
    points = []
    for process in PROCESSES:
        records = fit_grid(process)
        for mode, vdd, temp in itertools.product(MODES, SUPPLIES, TEMPS):
            point = {"process": process, "mode": mode, "vdd": float(vdd), "temp": float(temp),
                     **figures(model_at(records, mode, vdd, temp))}
            point["missed"] = [row for figure, row, row_mode in CHECKS
                               if row_mode == mode and not judge(point[figure], bounds[row])]
            points.append(point)
    commit = source()
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({"source": commit, "points": points}, indent=1) + "\n")

    print(f"{len(points)} points, {len(SUPPLIES)} supplies from {SUPPLIES[0]} to {SUPPLIES[-1]} V, "
          f"{len(TEMPS)} temperatures from {TEMPS[0]:g} to {TEMPS[-1]:g} C, modes {', '.join(MODES)}, "
          f"processes with passives {', '.join(PROCESSES)}")
    for figure, row, mode in CHECKS:
        chosen = [point for point in points if point["mode"] == mode]
        low, high = bounds[row]
        worst = min(chosen, key=lambda p: p[figure]) if low is not None else max(chosen, key=lambda p: p[figure])
        failed = [point for point in chosen if row in point["missed"]]
        print(f"{row}: worst {worst[figure]:.2f} at {worst['process']} {worst['vdd']:.2f} V {worst['temp']:g} C, "
              f"limit {'min ' + str(low) if low is not None else 'max ' + str(high)}, {len(failed)} of {len(chosen)} points miss")
        for point in failed:
            print(f"  missed {row}: {point[figure]:.2f} at {point['process']} {point['vdd']:.2f} V {point['temp']:g} C")
    print(f"written {output.relative_to(ROOT)}, {commit}")
