import argparse
import math
import os
import sys
from pathlib import Path

from . import biasstep, compression, modechange, noise, noise_split, operating, powerdown, sparams, transient, twotone
from .reader import DataError


def span(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected START:STOP, got {text!r}") from None
    if not start < stop:
        raise argparse.ArgumentTypeError(f"{text!r} does not rise")
    return start, stop


def parse(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR") or None,
                        help="folder of the data files (default $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(prog="rfmeas", description="Figures from the LNA benches' data files.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    sp = kinds.add_parser("sp", parents=[common], help="S21, S11, Rollett K and delta from sp.dat")
    sp.add_argument("--freq", type=float, default=2.4e9)
    sp.add_argument("--match-band", type=span, default=(2.4e9, 2.5e9))
    sp.add_argument("--stability-band", type=span, default=(1e9, 6e9))

    sp_step = kinds.add_parser("sp_step", parents=[common],
                               help="the figures of sp for the gain step from sp_step.dat, and its drop of S21 against sp_hg.dat")
    sp_step.add_argument("--freq", type=float, default=2.4e9)
    sp_step.add_argument("--match-band", type=span, default=(2.4e9, 2.5e9), help="band of S11 and of the least gain step")
    sp_step.add_argument("--stability-band", type=span, default=(1e9, 6e9))

    compress = kinds.add_parser("compression", parents=[common],
                                help="gain drop of a large tone against a small one and M1's peak current, from large.dat and small.dat")
    compress.add_argument("--window", type=span, default=(10e-9, 40e-9))
    compress.add_argument("--freq", type=float, default=2.44e9)
    compress.add_argument("--rs", type=float, default=50.0)

    nf = kinds.add_parser("noise", parents=[common], help="noise figure from noise.dat")
    nf.add_argument("--freq", type=float, default=2.4e9)
    nf.add_argument("--t0", type=float, default=290.0)
    nf.add_argument("--rs", type=float, default=50.0)

    split = kinds.add_parser("noise_split", parents=[common], help="noise figure and each group's share from contrib.txt")
    split.add_argument("--t0", type=float, default=290.0)
    split.add_argument("--rs", type=float, default=50.0)

    iip3 = kinds.add_parser("iip3", parents=[common], help="two-tone IIP3 from tone_a.dat, tone_b.dat, sink.dat")
    iip3.add_argument("--window", type=span, default=twotone.WINDOW)
    iip3.add_argument("--f1", type=float, default=2.44e9)
    iip3.add_argument("--f2", type=float, default=2.46e9)
    iip3.add_argument("--rs", type=float, default=50.0)
    iip3.add_argument("--rl", type=float, default=50.0)

    tran = kinds.add_parser("tran", parents=[common], help="gain, power and bias in both modes from tran.dat")
    tran.add_argument("--freq", type=float, default=2.44e9)
    tran.add_argument("--hg", type=span, default=(30e-9, 80e-9))
    tran.add_argument("--lp", type=span, default=(380e-9, 430e-9))
    tran.add_argument("--vb2-column", default="v(vb2)", help="column of the M2 gate bias")
    tran.add_argument("--cg2-column", default="v(cg2)", help="column of the M2 cascode gate")

    mode = kinds.add_parser("mode", parents=[common],
                            help="supply current in each state, settling after each change of MODE, STEP and EN, "
                                 "and the gates that must stay off, from mode.dat")
    mode.add_argument("--final", type=float, default=100e-9, help="window before the next change that gives the final value (s)")
    mode.add_argument("--tolerance", type=float, default=0.02, help="band around the final supply current, as a fraction")
    mode.add_argument("--pd-limit", type=float, default=1e-6,
                      help="supply current that a change into power-down must stay below (A)")
    mode.add_argument("--column", default="v(xdut.{node})", help="column of each node, {node} is vb2, cg2, cga or cgb")

    down = kinds.add_parser("powerdown", parents=[common],
                            help="supply current with EN low, after settling, from powerdown.dat")
    down.add_argument("--final", type=float, default=2e-6, help="window at the end that gives the current (s)")
    down.add_argument("--rise", type=float, default=0.05,
                      help="rise allowed from the window before it, as a fraction, for a settled reading")

    wake = kinds.add_parser("wakeup", parents=[common],
                            help="time after EN rises until VB1, VB2, VBF, G1 and G2 stay near their operating point, "
                                 "and the twin's gates, from wakeup.dat and wakeup_op.dat")
    wake.add_argument("--tolerance", type=float, default=0.01, help="band around the operating point, as a fraction of it")
    wake.add_argument("--record", type=float, default=1.5e-6, help="record needed after EN rises (s)")
    wake.add_argument("--column", default="v(xdut.{node})", help="column of each node, {node} is vb1, vb2, vbf, g1, g2 or cgb")

    bias = kinds.add_parser("bias", parents=[common],
                            help="start-up and IREF step of VB1, VB2 and VBF, from bias.dat and bias_op.dat")
    bias.add_argument("--final", type=float, default=100e-9, help="window before the step and before the end (s)")
    bias.add_argument("--start-tolerance", type=float, default=0.01,
                      help="start-up band around the operating point, as a fraction of it")
    bias.add_argument("--step-tolerance", type=float, default=0.01,
                      help="settling band around the final value, as a fraction of the step")
    bias.add_argument("--column", default="v(xdut.{node})", help="column of each node, {node} is vb1, vb2 or vbf")

    kinds.add_parser("dc", parents=[common], help="RF currents against their replicas and the stack's headroom from dc.dat, M1's current in each mode from dc.dat and dc_lp.dat")
    kinds.add_parser("ports", parents=[common],
                     help="largest shift of the core's port voltages and supply current, ports.dat against ports_netlist.dat")

    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("no --dir and no SIGNOFF_DIR")
    return args


def measure(args):
    if args.kind == "sp":
        return sparams.measure(args.dir, args.freq, args.match_band, args.stability_band)
    if args.kind == "sp_step":
        return sparams.measure_step(args.dir, args.freq, args.match_band, args.stability_band)
    if args.kind == "compression":
        return compression.measure(args.dir, args.window, args.freq, args.rs)
    if args.kind == "noise":
        return noise.measure(args.dir, args.freq, args.t0, args.rs)
    if args.kind == "noise_split":
        return noise_split.measure(args.dir, args.t0, args.rs)
    if args.kind == "dc":
        return operating.measure(args.dir)
    if args.kind == "bias":
        return biasstep.measure(args.dir, args.final, args.start_tolerance, args.step_tolerance, args.column)
    if args.kind == "mode":
        return modechange.measure(args.dir, args.final, args.tolerance, args.pd_limit, column=args.column)
    if args.kind == "powerdown":
        return powerdown.measure(args.dir, args.final, args.rise)
    if args.kind == "wakeup":
        return powerdown.wake(args.dir, args.tolerance, args.record, args.column)
    if args.kind == "ports":
        return operating.compare(args.dir)
    if args.kind == "iip3":
        return twotone.measure(args.dir, args.window, args.f1, args.f2, args.rs, args.rl)
    return transient.measure(args.dir, args.freq, args.hg, args.lp, args.vb2_column, args.cg2_column)


def main(argv=None):
    args = parse(argv)
    try:
        figures = measure(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise DataError(f"{name} came out as {value}")
    except DataError as error:
        print(f"rfmeas {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
