"""The model's command bench: block simulations at the corner, the model's parameters, and its records."""

import argparse
import dataclasses
import json
import math
import sys

import numpy as np

from jonri import blocks, measure, model
from jonri.decks import DECKS, ROOT, BenchError, Corner, complex_columns, printed


TEST_FREQUENCY = 20e6
BAND = (1e6, 100e6)
STATE_DECK = ROOT / "benches" / "state.sp"
CLOCK_PERIOD = 5e-9
RECORD_START = 150e-9
RECORD_CLOCKS = 100
INPUT_PEAK = 0.1
INPUT_FREQUENCY = 2e6
HD2_FREQUENCY = 1e6

# A decision with the state within this of the comparator's offset may go either way.
DECISION_MARGIN = 4e-3


# the transistors' side of each comparison

def closed_loop(corner):
    """The transistor integrator's closed-loop gain over the band and at the test frequency."""
    folder, log = corner.simulate(DECKS / "loop.sp")
    data = measure.read_wrdata(folder / "loop.dat")
    frequency = data["frequency"]
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise measure.MeasureError(f"loop.dat runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                                   f"short of {BAND[0]:g} to {BAND[1]:g} Hz")
    return frequency, complex_columns(data, "h"), complex(printed(log, "h20_re"), printed(log, "h20_im"))


def gain_errors(model_gain, transistor_gain):
    """Magnitude error in dB and phase error in degrees, model against transistors."""
    ratio = np.asarray(model_gain) / np.asarray(transistor_gain)
    return 20 * np.log10(np.abs(ratio)), np.angle(ratio, deg=True)


def band_error(frequency, model_gain, transistor_gain):
    """Worst magnitude error over the band, the frequency where it falls, and the worst phase error."""
    magnitude, phase = gain_errors(model_gain, transistor_gain)
    worst = int(np.argmax(np.abs(magnitude)))
    return float(abs(magnitude[worst])), float(frequency[worst]), float(np.max(np.abs(phase)))


def slice_edges(data, start, clocks, clock_period):
    """The state at each rising clock edge from START, the q taken after each, and q at the first edge."""
    for name in ("v(clk)", "v(q)", "v(outp)", "v(outn)"):
        if name not in data:
            raise measure.MeasureError(f"the slice record holds no {name}")
    time, clock, q = data["time"], data["v(clk)"], data["v(q)"]
    threshold = (float(np.max(clock)) + float(np.min(clock))) / 2
    rises = measure.crossings(time, clock, threshold, "rise")
    rises = rises[rises >= start - 0.1 * clock_period][:clocks]
    if len(rises) < clocks or rises[-1] + 0.95 * clock_period > time[-1]:
        raise measure.MeasureError(f"{len(rises)} whole clocks in the slice record from {start * 1e9:g} ns, "
                                   f"expected {clocks}")
    if np.any(np.abs(np.diff(rises) - clock_period) > 0.01 * clock_period):
        raise measure.MeasureError("the slice record's rising edges are not one clock period apart")
    state = np.interp(rises, time, data["v(outp)"] - data["v(outn)"])
    taken = np.interp(rises + 0.95 * clock_period, time, q) > threshold
    first = bool(np.interp(rises[0], time, q) > threshold)
    return rises, state, taken.astype(int), first


@dataclasses.dataclass
class SliceRecord:
    rises: np.ndarray     # rising clock edges, s
    state: np.ndarray     # y at each, V
    taken: np.ndarray     # q taken after each, 1 for high
    first: bool           # q at the first edge
    e_first: float        # vgp - vgn at the first edge, V


def slice_record(data, start, clocks, clock_period):
    """slice_edges, and the virtual ground's difference at the first edge."""
    for name in ("v(xdut.vgp)", "v(xdut.vgn)"):
        if name not in data:
            raise measure.MeasureError(f"the slice record holds no {name}")
    rises, state, taken, first = slice_edges(data, start, clocks, clock_period)
    e_first = float(np.interp(rises[0], data["time"], data["v(xdut.vgp)"] - data["v(xdut.vgn)"]))
    return SliceRecord(rises, state, taken, first, e_first)


def record_replay(p, record, start, clock_period):
    """The transistors' record replayed from their own y and e: the worst state error at the rising edges,
    and the clocks at which the model's own decision would have differed beyond the margin."""
    replayed = model.replay_record(p, record.taken, record.state[0], record.first, u_peak=INPUT_PEAK,
                                   frequency=INPUT_FREQUENCY, clock_period=clock_period,
                                   phase_time=record.rises[0] - start, e_start=record.e_first)
    error = float(np.max(np.abs(replayed.edges[:len(record.state)] - record.state)))
    misses = model.decision_misses(p, replayed.sampled, record.taken, DECISION_MARGIN)
    return error, misses, replayed


def closed_loop_figures(corner, p):
    """The model's closed-loop gain against the transistors', at 20 MHz and over the band."""
    frequency, transistors, at_test = closed_loop(corner)
    magnitude, phase = gain_errors(model.closed_loop_gain(p, TEST_FREQUENCY), at_test)
    print(f"gain20_transistor_db = {20 * math.log10(abs(at_test)):.4f}")
    print(f"gain20_model_db = {20 * math.log10(abs(model.closed_loop_gain(p, TEST_FREQUENCY))):.4f}")
    print(f"gain20_error_db = {abs(float(magnitude)):.4f}")
    print(f"gain20_phase_error_deg = {float(phase):.3f}")
    worst_db, worst_hz, worst_deg = band_error(frequency, model.closed_loop_gain(p, frequency), transistors)
    print(f"band_error_db = {worst_db:.4f}")
    print(f"band_error_mhz = {worst_hz / 1e6:.2f}")
    print(f"band_phase_error_deg = {worst_deg:.3f}")


def agreement(args):
    """Parameters from the block decks, then the model against the transistors on the closed loop and the slice."""
    corner = args.corner()
    p, extra = blocks.parameters(corner)
    blocks.report(p, extra)
    (corner.folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(p), indent=1) + "\n")
    closed_loop_figures(corner, p)

    # The state testbench itself, replayed through the model's DAC with the transistors' own q
    folder, log = corner.simulate(STATE_DECK)
    record = slice_record(measure.read_wrdata(folder / "state.dat"), RECORD_START, RECORD_CLOCKS, CLOCK_PERIOD)
    error, misses, replayed = record_replay(p, record, RECORD_START, CLOCK_PERIOD)
    nearest = np.min(np.abs(replayed.sampled - p.comparator_offset))
    print(f"e_first_mv = {record.e_first * 1e3:.4f}")
    print(f"replay_error_mv = {error * 1e3:.3f}")
    print(f"decision_misses = {len(misses)}")
    print(f"decision_nearest_mv = {nearest * 1e3:.3f}")
    for clock in misses:
        print(f"decision missed at clock {clock}: model state {replayed.sampled[clock] * 1e3:.3f} mV, "
              f"transistors' q {record.taken[clock]}")
    closed = model.run_slice(p, RECORD_CLOCKS, u_peak=INPUT_PEAK, frequency=INPUT_FREQUENCY,
                             settle=round(RECORD_START / CLOCK_PERIOD))
    transistor_peak = printed(log, "state_pk_mv")
    model_peak = model.peak(closed, RECORD_CLOCKS) * 1e3
    print(f"state_pk_transistor_mv = {transistor_peak:.2f}")
    print(f"state_pk_model_mv = {model_peak:.2f}")
    print(f"state_pk_difference_mv = {model_peak - transistor_peak:.2f}")
    return p


def state(args):
    """The slice over a long record, with the model's noise off and on."""
    corner = args.corner()
    p, extra = blocks.parameters(corner)
    blocks.report(p, extra)
    closed_loop_figures(corner, p)
    quiet = model.run_slice(p, args.clocks, u_peak=INPUT_PEAK, frequency=INPUT_FREQUENCY)
    noisy = model.run_slice(p, args.clocks, u_peak=INPUT_PEAK, frequency=INPUT_FREQUENCY, noise=True,
                            seed=args.seed)
    print(f"model_clocks = {args.clocks}")
    print(f"model_state_pk_100_mv = {model.peak(quiet, 100) * 1e3:.2f}")
    print(f"model_state_pk_mv = {model.peak(quiet) * 1e3:.2f}")
    print(f"model_state_pk_noise_100_mv = {model.peak(noisy, 100) * 1e3:.2f}")
    print(f"model_state_pk_noise_mv = {model.peak(noisy) * 1e3:.2f}")
    print(f"model_bits_mean = {np.mean(2 * quiet.bits - 1):.5f}")


def hd2_transistors(corner):
    """The hd2 testbench itself, as CI runs it: HD2 and HD3 at its 200 mV output."""
    folder, log = corner.simulate(ROOT / "benches" / "hd2.sp")
    data = measure.read_wrdata(folder / "hd2.dat")
    time, values = (data[name] for name in list(data)[:2])
    samples, periods = measure.whole_periods(time, HD2_FREQUENCY)
    fundamental, levels = measure.harmonic_levels(values[:samples], periods)
    return levels[2], levels[3], fundamental, printed(log, "gain_1mhz")


def linearity_parameters(corner):
    """The model in the hd2 setup: the OTA alone, the setup's own network, and the OTA's static terms."""
    values = blocks.loaded_ota(corner, "network_hd2.sp")
    static, dc_gain = blocks.transfer(corner, values["gm"] / values["g_out"])
    values.update(static)
    return model.Parameters(corner=corner.name, temp_c=corner.temp_c, **values), dc_gain


def linearity_record(args):
    """HD2 and HD3 against output amplitude in the hd2 setup, and the transistors at 200 mV."""
    corner = args.corner()
    p, dc_gain = linearity_parameters(corner)
    print(f"a0_db = {20 * math.log10(p.a0):.3f}")
    print(f"dc_gain_db = {20 * math.log10(dc_gain):.3f}")
    print(f"r_feedback_kohm = {p.r_feedback / 1e3:.4f}")
    print(f"offset_mv = {p.offset * 1e3:.4f}")
    print(f"k2_per_v = {p.k2:.5g}")
    print(f"k3_per_v2 = {p.k3:.5g}")
    print(f"k4_per_v3 = {p.k4:.5g}")
    print(f"k5_per_v4 = {p.k5:.5g}")
    # from the source, as run_open_loop drives it and the hd2 testbench measures it
    gain = abs(model.closed_loop_gain(dataclasses.replace(p, r_in=p.r_in + p.r_source), HD2_FREQUENCY))
    for millivolts in args.amplitudes:
        record = model.run_open_loop(p, millivolts * 1e-3 / gain, HD2_FREQUENCY, periods=args.periods)
        _, levels = measure.harmonic_levels(record, args.periods)
        print(f"model_hd2_{millivolts}mv_dbc = {levels[2]:.2f}")
        print(f"model_hd3_{millivolts}mv_dbc = {levels[3]:.2f}")
    if args.transistors:
        hd2, hd3, fundamental, gain_1mhz = hd2_transistors(corner)
        record = model.run_open_loop(p, fundamental / gain, HD2_FREQUENCY, periods=args.periods)
        _, levels = measure.harmonic_levels(record, args.periods)
        print(f"transistor_vout_pk_mv = {fundamental * 1e3:.2f}")
        print(f"transistor_hd2_dbc = {hd2:.2f}")
        print(f"transistor_hd3_dbc = {hd3:.2f}")
        print(f"model_hd2_dbc = {levels[2]:.2f}")
        print(f"model_hd3_dbc = {levels[3]:.2f}")
        print(f"transistor_gain_1mhz = {gain_1mhz:.5f}")
        print(f"gain1_error_db = {abs(20 * math.log10(gain / gain_1mhz)):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="corner header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature with --header, C")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("agreement", help="closed-loop gain at 20 MHz, model against transistors")
    command.set_defaults(action=agreement)
    command = commands.add_parser("state", help="state record of the slice, noise off and on")
    command.add_argument("--clocks", type=int, default=100000)
    command.add_argument("--seed", type=int, default=1, help="seed of the model's noise")
    command.set_defaults(action=state)
    command = commands.add_parser("linearity", help="HD2 and HD3 against amplitude in the hd2 setup")
    command.add_argument("--amplitudes", type=int, nargs="+", default=[50, 100, 150, 200, 250, 300],
                         help="differential output peaks, mV")
    command.add_argument("--periods", type=int, default=128)
    command.add_argument("--transistors", action="store_true", help="also run the hd2 testbench")
    command.set_defaults(action=linearity_record)
    args = parser.parse_args(argv)

    def corner():
        if args.header:
            return Corner(args.header, args.netlist, args.dir, args.temp, "local")
        return Corner.from_environment()

    args.corner = corner
    try:
        args.action(args)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
