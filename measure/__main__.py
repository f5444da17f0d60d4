"""Measurement command line for bench post scripts."""

import argparse
import sys

import numpy as np

from .errors import MeasureError
from .eye import find_start, measure_eye
from .pattern import read_bits
from .resistance import error_pct, pulldown_ohm, pullup_ohm, worst
from .return_loss import differential_return_loss
from .wrdata import read_wrdata

USAGE = """Figures are printed on stdout as 'name = number'; progress goes to stderr.

Input files are ngspice wrdata output, with or without wr_singlescale and
wr_vecnames:
  resistance   two real vectors: the pad voltage, then the current that the
               driver sources (pull-up) or sinks (pull-down), positive; one
               row a forced-pad point
  return_loss  four complex vectors from two .ac runs, 1 A into padp then
               1 A into padn: v(padp) v(padn) v(padp) v(padn), which are
               Z11 Z21 Z12 Z22
  eye          one real vector (the differential voltage) or two (padp and
               padn, subtracted) from a transient; the width is taken at a
               fixed slicer threshold, 0 V unless --threshold is given
"""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run_resistance(options):
    values = []
    for path in options.files:
        _, (vpad, current) = read_wrdata(path, 2)
        progress(f"{path}: {vpad.size} point(s)")
        for pad, amps in zip(vpad, current):
            if options.side == "pullup":
                values.append(pullup_ohm(options.vdd, pad, amps))
            else:
                values.append(pulldown_ohm(pad, amps, options.vss))
    figure = options.figure or f"{options.side}_ohm"
    for value in values:
        print(f"{figure} = {value:.6g}")
    if options.error_figure:
        print(f"{options.error_figure} = {error_pct(worst(values)):.6g}")


def run_return_loss(options):
    for path in options.files:
        frequency, (z11, z21, z12, z22) = read_wrdata(path, 4, complex_values=True)
        impedance = np.stack([np.stack([z11, z12], axis=-1), np.stack([z21, z22], axis=-1)], axis=-2)
        loss, where = differential_return_loss(frequency, impedance, options.fmax)
        progress(f"{path}: {frequency.size} points, worst at {where / 1e9:.4g} GHz")
        print(f"{options.figure} = {loss:.6g}")


def run_eye(options):
    time, vectors = read_wrdata(options.file, options.vectors)
    voltage = vectors[0] - vectors[1] if options.vectors == 2 else vectors[0]

    bits = None
    if options.bits:
        pattern = read_bits(options.bits)
        bits = pattern[options.first:options.first + options.count]
        if len(bits) != options.count:
            raise MeasureError(f"{options.bits} holds {len(pattern)} bits, too few from bit {options.first} "
                               f"for {options.count}")
    if options.search:
        if bits is None:
            raise MeasureError("--search needs --bits")
        start = find_start(time, voltage, options.ui, bits, *options.search)
        progress(f"{options.file}: bit {options.first} starts at {start:.6g} s")
    elif options.start is not None:
        start = options.start
    else:
        raise MeasureError("give --start or --search")

    result = measure_eye(time, voltage, options.ui, start, options.count, bits, threshold=options.threshold)
    progress(f"{options.file}: {options.count} bits, best phase {result.phase_ui:.3f} UI, "
             f"{result.floating_width_ui:.4g} UI wide at a threshold that follows the phase")
    print(f"{options.prefix}height_mv = {result.height_mv:.6g}")
    print(f"{options.prefix}width_ui = {result.width_ui:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    resistance = commands.add_parser("resistance", help="output resistance from forced-pad points")
    resistance.add_argument("files", nargs="+")
    resistance.add_argument("--side", choices=("pullup", "pulldown"), required=True)
    resistance.add_argument("--vdd", type=float, help="supply in V (pull-up)")
    resistance.add_argument("--vss", type=float, default=0.0, help="ground in V (pull-down)")
    resistance.add_argument("--figure", help="figure name (default SIDE_ohm)")
    resistance.add_argument("--error-figure", help="also print the worst point's error in %% of 50 ohm")
    resistance.set_defaults(run=run_resistance)

    return_loss = commands.add_parser("return_loss", help="worst differential return loss")
    return_loss.add_argument("files", nargs="+")
    return_loss.add_argument("--fmax", type=float, default=2e9, help="highest frequency in Hz")
    return_loss.add_argument("--figure", default="differential_db")
    return_loss.set_defaults(run=run_return_loss)

    eye = commands.add_parser("eye", help="eye height and width")
    eye.add_argument("file")
    eye.add_argument("--vectors", type=int, choices=(1, 2), default=2)
    eye.add_argument("--ui", type=float, default=250e-12, help="unit interval in s")
    eye.add_argument("--count", type=int, required=True, help="bits measured")
    eye.add_argument("--start", type=float, help="time in s at which the first measured bit starts")
    eye.add_argument("--search", type=float, nargs=2, metavar=("EARLIEST", "LATEST"),
                     help="find the start in this range by correlation with the bits")
    eye.add_argument("--bits", help="stimulus file with a '*bits' line")
    eye.add_argument("--first", type=int, default=0, help="index of the first measured bit in the pattern")
    eye.add_argument("--threshold", type=float, default=0.0, help="slicer threshold in V")
    eye.add_argument("--prefix", default="eye_")
    eye.set_defaults(run=run_eye)

    options = parser.parse_args(argv)
    if options.command == "resistance" and options.side == "pullup" and options.vdd is None:
        parser.error("--vdd is needed for the pull-up")
    try:
        options.run(options)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
