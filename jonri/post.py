"""Figures that the hd2, state, dc and slice_startup testbenches leave to Python, printed as 'name = value'."""

import argparse
import os
import pathlib
import sys

import numpy as np

from jonri import measure


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def midpoint(values):
    return (float(values.max()) + float(values.min())) / 2


def hd2(args):
    data = measure.read_wrdata(args.dir / "hd2.dat")
    time, names = data[next(iter(data))], list(data)
    dbc, amplitude = measure.harmonic_dbc(time, data[names[1]], args.frequency)
    print(f"hd2_dbc = {dbc:.2f}")
    print(f"hd2_fundamental_mv = {amplitude * 1e3:.2f}")


def state(args):
    data = measure.read_wrdata(args.dir / "state.dat")
    time, clock, plus, minus = (data[name] for name in list(data)[:4])
    delays = measure.edge_delays(time, clock, midpoint(clock), "fall", plus - minus, 0.0)
    print(f"dac_delay_ns = {measure.worst(delays) * 1e9:.3f}")
    print(f"dac_edges = {len(delays)}")


def dc(args):
    data = measure.read_wrdata(args.dir / "dc.dat")
    time, clock, q = (data[name] for name in list(data)[:3])
    bits = measure.sample_at_edges(time, clock, q, midpoint(clock), "rise")
    if abs(len(bits) - args.clocks) > 1:
        raise measure.MeasureError(f"{len(bits)} rising clock edges in dc.dat, expected {args.clocks}")
    bits = bits[-args.clocks:] if len(bits) > args.clocks else bits
    estimate = measure.dc_estimate_mv(bits, args.dac_mv)
    print(f"u_estimate_mv = {estimate:.3f}")
    print(f"u_error_mv = {estimate - args.input_mv:.3f}")
    print(f"bits = {len(bits)}")


def slice_startup(args):
    data = measure.read_wrdata(args.dir / "slice_startup.dat")
    if len(data) < 5:
        raise measure.MeasureError(f"slice_startup.dat holds {len(data)} columns, expected time, rst_b, outp, outn, vcm")
    time, reset, plus, minus, common = (data[name] for name in list(data)[:5])
    releases = measure.crossings(time, reset, midpoint(reset), "rise")
    if len(releases) != 1:
        raise measure.MeasureError(f"rst_b rises {len(releases)} times in slice_startup.dat, expected once")
    settle = measure.settle_time(time, plus - minus, args.band_mv * 1e-3, releases[0], args.hold_ns * 1e-9)

    # Two outputs stuck at one rail have no differential state, so the common mode is held too.
    hold = time >= time[-1] - args.hold_ns * 1e-9
    error = float(np.max(np.abs((plus[hold] + minus[hold]) / 2 - common[hold])))
    print(f"cm_error_mv = {error * 1e3:.2f}")
    if error > args.cm_band_mv * 1e-3:
        raise measure.MeasureError(f"the output common mode is {error * 1e3:.1f} mV from vcm over the hold, "
                                   f"more than {args.cm_band_mv:g} mV")
    print(f"settle_ns = {settle * 1e9:.2f}")


def bits(args):
    data = measure.read_wrdata(args.dir / "state.dat")
    names = list(data)
    found = [name for name in names if name.lower().endswith("q)")]
    if not found:
        raise measure.MeasureError("state.dat holds no v(...q) column")
    clock = data[names[1]]
    stream = measure.sample_at_edges(data[names[0]], clock, data[found[0]], midpoint(clock), "rise")
    print("bitstream: " + "".join(str(bit) for bit in stream))
    print(f"bitstream mean: {measure.bitstream_mean(stream):+.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=pathlib.Path, help="run folder (default: $SIGNOFF_DIR)")
    commands = parser.add_subparsers(dest="bench", required=True)
    command = commands.add_parser("hd2")
    command.add_argument("--frequency", type=float, default=1e6)
    command.set_defaults(action=hd2)
    command = commands.add_parser("state")
    command.set_defaults(action=state)
    command = commands.add_parser("dc")
    command.add_argument("--input-mv", type=float, required=True)
    command.add_argument("--dac-mv", type=float, required=True)
    command.add_argument("--clocks", type=int, default=400)
    command.set_defaults(action=dc)
    command = commands.add_parser("slice_startup")
    command.add_argument("--band-mv", type=float, required=True)
    command.add_argument("--hold-ns", type=float, required=True)
    command.add_argument("--cm-band-mv", type=float, default=50.0)
    command.set_defaults(action=slice_startup)
    command = commands.add_parser("bits", help="print the bitstream of a state run")
    command.set_defaults(action=bits)
    args = parser.parse_args(argv)
    try:
        if args.dir is None:
            args.dir = run_dir()
        args.action(args)
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
