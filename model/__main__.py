import argparse
import json
import os
import sys
from pathlib import Path

from rfmeas import noise, sparams, twotone
from rfmeas.reader import DataError

from . import fit, lna, sweeps
from .simulate import BENCHES, Setting, SimulationError, run

# Levels of MODE and STEP in each mode. The row model_s21 holds high gain and low power; the
# gain step is printed beside the transistors.
MODES = {"hg": {"mode_level": "{vdd}", "step_level": 0},
         "lp": {"mode_level": 0, "step_level": 0},
         "step": {"mode_level": "{vdd}", "step_level": "{vdd}"}}
HELD_MODES = ("hg", "lp")


def fit_mode(setting, mode, passives, temp):
    """Block simulations of the core and the buffer in one mode, and the model fitted to them."""
    levels = MODES[mode]
    blocks = fit.read_blocks(run(BENCHES / "model_blocks.sp", "blocks.dat", setting, f"blocks_{mode}", **levels))
    operating = fit.read_operating(setting.folder / "operating.dat")
    run(BENCHES / "model_poly.sp", "follower.dat", setting, f"poly_{mode}", **levels,
        vs0=operating.source, vd0=operating.drain, vout0=operating.output)
    branch1 = fit.read_source_polynomial(setting.folder / "branch1.dat")
    branch2 = fit.read_drain_polynomial(setting.folder / "branch2.dat")
    follower = fit.read_follower_surface(setting.folder / "follower.dat", operating)
    run(BENCHES / "model_noise.sp", "follower_noise.dat", setting, f"noise_{mode}", **levels)
    return lna.Model(blocks, passives, branch1, branch2, follower,
                     fit.read_noise_current(setting.folder / "drain_noise.dat"),
                     fit.read_noise_current(setting.folder / "follower_noise.dat"), temp)


def transistors(setting, mode):
    """S21, NF and IIP3 of the whole LNA on the same netlist, from the benches' own decks. sp_step
    runs high gain and then the step, and writes each to its own file. The two-tone deck runs its
    first level alone, since the model's IIP3 needs no slope."""
    folder = setting.inside(f"transistors_{mode}")
    if mode == "step":
        run(BENCHES / "sp_step.sp", "sp_step.dat", folder)
        s21 = sparams.measure_step(folder.folder)["s21_db"]
    else:
        run(BENCHES / f"sp_{mode}.sp", "sp.dat", folder)
        s21 = sparams.measure(folder.folder)["s21_db"]
    run(BENCHES / f"noise_{mode}.sp", "noise.dat", folder)
    run(BENCHES / f"iip3_{mode}.sp", "tone_a.dat", folder, levels=1)
    _, sides, worse = twotone.single(folder.folder)
    return s21, noise.measure(folder.folder)["nf_db"], float(twotone.iip3(sides[worse]))


def bench(args):
    setting = Setting.from_environment()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise SimulationError("SIGNOFF_TEMP not set")
    temp = float(os.environ["SIGNOFF_TEMP"])
    passives = fit.read_passives(run(BENCHES / "model_passives.sp", "passives.dat", setting))

    figures, record = {}, {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": os.environ.get("SIGNOFF_VDD", ""),
                           "temp": temp, "passives": fit.flatten(passives)}
    errors = []
    for mode in MODES:
        model = fit_mode(setting, mode, passives, temp)
        s21 = float(lna.db(lna.response(lna.F0, model.blocks, passives, temp).s21[0]))
        nf = float(lna.noise_figure(lna.F0, model))
        iip3 = float(lna.iip3_dbm(model))
        figures |= {f"s21_{mode}_db": s21, f"nf_{mode}_db": nf, f"iip3_{mode}_dbm": iip3}
        if not args.fit_only:
            s21_transistors, nf_transistors, iip3_transistors = transistors(setting, mode)
            if mode in HELD_MODES:
                errors.append(abs(s21 - s21_transistors))
            else:
                figures["s21_step_error_db"] = s21 - s21_transistors
            figures |= {f"transistor_s21_{mode}_db": s21_transistors, f"transistor_nf_{mode}_db": nf_transistors,
                        f"nf_{mode}_error_db": nf - nf_transistors, f"transistor_iip3_{mode}_dbm": iip3_transistors,
                        f"iip3_{mode}_error_db": iip3 - iip3_transistors}
        record[mode] = {name: fit.flatten(getattr(model, name))
                        for name in ("blocks", "branch1", "branch2", "follower", "drain_noise", "follower_noise")}
    if errors:
        figures["s21_error_db"] = max(errors)

    (setting.folder / "model_fit.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model", description="The LNA's model: fit, check and sweeps.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="signoff command bench: block simulations, fit, model against the transistors")
    command.add_argument("--fit-only", action="store_true", help="the fit and the model's figures, without the transistors' runs")
    sweep = commands.add_parser("sweeps", help="the model over mode, supply and temperature at each process, against the limits")
    sweep.add_argument("--output", type=Path, default=Path("build/sweeps.json"))
    args = parser.parse_args(argv)
    try:
        {"bench": bench, "sweeps": lambda args: sweeps.run(args.output.resolve())}[args.command](args)
    except (SimulationError, DataError, OSError, ValueError, KeyError, FloatingPointError, ArithmeticError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
