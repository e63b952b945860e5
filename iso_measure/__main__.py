import argparse
import math
import os
import sys

from . import loop, noise, pulse, ripple, settle, train
from .wrdata import MeasureError


def parser():
    main = argparse.ArgumentParser(prog="python3 -m iso_measure")
    commands = main.add_subparsers(dest="command", required=True)

    command = commands.add_parser("pulse", help="peak, FWHM and baseline of one shaped CSA step")
    command.add_argument("--file", required=True)
    command.add_argument("--step-ns", type=float, required=True)
    command.add_argument("--vref", type=float, help="reference in V (default: $SIGNOFF_VREF)")

    command = commands.add_parser("residual", help="worst residual of a three-pulse train")
    command.add_argument("--files", nargs=3, required=True, metavar="FILE")
    command.add_argument("--step-ns", type=float, required=True)
    command.add_argument("--spacing-ns", type=float, required=True)

    command = commands.add_parser("loop", help="phase and gain margin of the restorer loop over the eight codes")
    command.add_argument("--files", nargs="+", required=True, metavar="FILE")

    command = commands.add_parser("ripple", help="supply ripple rejection at one frequency")
    command.add_argument("--file", required=True)
    command.add_argument("--freq-hz", type=float, required=True)
    command.add_argument("--cycles", type=int, required=True)

    command = commands.add_parser("settle", help="power-up settling time of out")
    command.add_argument("--file", required=True)
    command.add_argument("--band-mv", type=float, required=True)
    command.add_argument("--tail-us", type=float, required=True)
    command.add_argument("--step-us", type=float, help="time of a code step, which settles again from there")

    command = commands.add_parser("noise", help="output noise by block from a .noise run's device shares")
    command.add_argument("--shares", required=True, help="the noise2 plot as printed by 'print all'")
    command.add_argument("--netlist", required=True, help="the simulated netlist, for the nets of extracted devices")
    return main


def reference(value):
    if value is not None:
        return value
    text = os.environ.get("SIGNOFF_VREF")
    if text is None:
        raise MeasureError("no reference voltage: give --vref or set SIGNOFF_VREF")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VREF is '{text}', not a voltage") from None


def positive(value, name):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive, got {value:g}")
    return value


def figures(arguments):
    if arguments.command == "pulse":
        step = positive(arguments.step_ns, "--step-ns") * 1e-9
        return pulse.from_file(arguments.file, step, reference(arguments.vref))
    if arguments.command == "residual":
        step = positive(arguments.step_ns, "--step-ns") * 1e-9
        spacing = positive(arguments.spacing_ns, "--spacing-ns") * 1e-9
        return train.from_files(arguments.files, step, spacing)
    if arguments.command == "loop":
        return loop.from_files(arguments.files)
    if arguments.command == "ripple":
        frequency = positive(arguments.freq_hz, "--freq-hz")
        return ripple.from_file(arguments.file, frequency, int(positive(arguments.cycles, "--cycles")))
    if arguments.command == "noise":
        return noise.from_files(arguments.shares, arguments.netlist)
    band = positive(arguments.band_mv, "--band-mv") * 1e-3
    tail = positive(arguments.tail_us, "--tail-us") * 1e-6
    step = None if arguments.step_us is None else positive(arguments.step_us, "--step-us") * 1e-6
    return settle.from_file(arguments.file, band, tail, step)


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        results = figures(arguments)
        for name, value in results.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"iso_measure {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
