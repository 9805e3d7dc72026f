"""The model's command bench: block simulations at the corner, the model's parameters, and its records."""

import argparse
import math
import sys

import numpy as np

from jonri import measure, model
from jonri.decks import DECKS, ROOT, BenchError, Corner, at, complex_columns, printed


TEST_FREQUENCY = 20e6
BAND = (1e6, 100e6)
STATE_DECK = ROOT / "benches" / "state.sp"
CLOCK_PERIOD = 5e-9
RECORD_START = 150e-9
RECORD_CLOCKS = 100
DAC_LEVEL = 0.2
INPUT_PEAK = 0.1
INPUT_FREQUENCY = 2e6
HD2_FREQUENCY = 1e6

# comparator ramp: 0.4 mV a clock, offsets up to 6.4 mV
OFFSET_SPAN = 16e-3
OFFSET_RAMP = 40


# single-pole fit of the OTA gain in place

def single_pole(frequency, gain):
    """A0 at the lowest frequency, and f_u = A0 times the -3 dB frequency."""
    magnitude = np.abs(gain)
    a0 = magnitude[0]
    if frequency[0] > 100 or not a0 > 1:
        raise measure.MeasureError(f"no DC gain: |A| = {a0:g} at {frequency[0]:g} Hz")
    below = np.nonzero(magnitude < a0 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the gain never falls 3 dB below its DC value")
    k = below[0]
    # log-log interpolation across the -3 dB point
    slope = (math.log(magnitude[k]) - math.log(magnitude[k - 1])) / (math.log(frequency[k]) - math.log(frequency[k - 1]))
    pole = frequency[k - 1] * math.exp((math.log(a0 / math.sqrt(2)) - math.log(magnitude[k - 1])) / slope)
    return float(a0), float(a0 * pole)


def input_capacitances(frequency, e, y, current, low=1e6, high=300e6):
    """Least-squares Cgs and Cgd from the OTA input current, i = j w (Cgs e + Cgd (e + y)) / 2."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise measure.MeasureError("too few AC points between 1 and 300 MHz")
    omega = 2 * np.pi * frequency[band]
    columns = np.column_stack([1j * omega * e[band] / 2, 1j * omega * (e[band] + y[band]) / 2])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([current[band].real, current[band].imag])
    (c_gs, c_gd), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return float(c_gs), float(c_gd)


def network(data, currents):
    """Rin, Cf and the OTA input capacitances of the integrator in place, from its AC currents.

    CURRENTS names the other currents into the virtual ground besides the input resistor's.
    """
    frequency = data["frequency"]
    e, y, u, i_in, i_ota = (complex_columns(data, name) for name in ("e", "y", "u", "iin", "iota"))
    r_in = float(np.real(at(frequency, (u - e) / 2 / i_in, 10e6)))
    # Kirchhoff at the virtual ground gives the feedback capacitor's current.
    i_f = i_in - i_ota + sum(complex_columns(data, name) for name in currents)
    c_f = float(np.imag(at(frequency, i_f / ((e + y) / 2), 10e6)) / (2 * np.pi * 10e6))
    c_gs, c_gd = input_capacitances(frequency, e, y, i_ota)
    return dict(r_in=r_in, c_f=c_f + c_gd, c_in=c_gs), c_gd


def loop(corner):
    """The integrator in place with the DAC held: parameters and the transistors' gain at 20 MHz."""
    folder, log = corner.simulate(DECKS / "loop.sp")
    data = measure.read_wrdata(folder / "loop.dat")
    values, c_gd = network(data, ["idac"])
    values["a0"], values["fu_hz"] = single_pole(data["frequency"], complex_columns(data, "a"))
    values["r_dac"] = (printed(log, "rdac_ohm") + printed(log, "rdacn_ohm")) / 2
    transistors = complex(printed(log, "h20_re"), printed(log, "h20_im"))
    return values, transistors, c_gd


def linearity(corner):
    """The hd2 setup in place: the model's parameters with the static terms e(y) from a DC sweep."""
    folder, _ = corner.simulate(DECKS / "linearity.sp")
    data = measure.read_wrdata(folder / "linearity_ac.dat")
    frequency = data["frequency"]
    values, _ = network(data, ["idac", "ifb"])
    values["a0"], values["fu_hz"] = single_pole(frequency, complex_columns(data, "a"))
    values["r_dac"] = float(np.real(at(frequency, complex_columns(data, "rdac"), 10e6)))
    values["r_feedback"] = float(np.real(at(frequency, complex_columns(data, "rfb"), 10e6)))
    closed = complex(at(frequency, complex_columns(data, "h"), HD2_FREQUENCY))
    sweep = measure.read_wrdata(folder / "linearity_dc.dat")
    names = list(sweep)
    values["offset"], values["k2"], values["k3"] = static_terms(sweep[names[1]], sweep[names[2]], values["a0"])
    return values, closed


def static_terms(e, y, a0):
    """Offset, k2 and k3 of e = offset + y/A0 + k2 y^2 + k3 y^3, with the linear term fitted too."""
    if len(e) < 8:
        raise measure.MeasureError("too few DC points for the static terms")
    if np.ptp(y) < 0.2:
        raise measure.MeasureError(f"the DC sweep moved the output by {np.ptp(y) * 1e3:.1f} mV only")
    coefficients = np.polyfit(y, e, 3)
    k3, k2, linear, offset = (float(value) for value in coefficients)
    if not 0.5 < linear * a0 < 2:
        raise measure.MeasureError(f"DC slope 1/{1 / linear:.1f} disagrees with A0 = {a0:.1f}")
    return offset, k2, k3


def noise(corner):
    """White and flicker terms of the OTA input noise, S = white + flicker / f, from 1 kHz to 10 MHz."""
    folder, _ = corner.simulate(DECKS / "noise.sp")
    data = measure.read_wrdata(folder / "noise.dat")
    names = list(data)
    return noise_terms(data[names[0]], data[names[1]])


def noise_terms(frequency, density, high=10e6):
    band = frequency <= high
    if np.count_nonzero(band) < 4:
        raise measure.MeasureError("too few noise points below 10 MHz")
    if np.any(density[band] <= 0):
        raise measure.MeasureError("a noise density is not positive")
    # relative error, so that the flicker end does not outweigh the floor
    weight = 1 / density[band]
    matrix = np.column_stack([np.ones(np.count_nonzero(band)), 1 / frequency[band]]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, density[band] * weight, rcond=None)
    if white <= 0 or flicker < 0:
        raise measure.MeasureError(f"noise fit gave white {white:g}, flicker {flicker:g}")
    return dict(noise_white=float(white), noise_flicker=float(flicker))


def offset(corner, span, ramp, clock_period=5e-9, start=20e-9):
    """Comparator offset and hysteresis from a slow ramp up and down."""
    folder, _ = corner.simulate(DECKS / "offset.sp", span=span, ramp=ramp)
    data = measure.read_wrdata(folder / "offset.dat")
    time, clock, decision, outp, outn = (data[name] for name in list(data)[:5])
    return ramp_thresholds(time, clock, decision, outp - outn, span, ramp, clock_period, start)


def ramp_thresholds(time, clock, decision, state, span, ramp, clock_period, start):
    """The input at which the decision flips going up and going down, read before each falling edge."""
    half = (np.max(clock) + np.min(clock)) / 2
    rises = measure.crossings(time, clock, half, "rise")
    rises = rises[(rises > start) & (rises < start + 2 * ramp * clock_period)]
    if abs(len(rises) - 2 * ramp) > 1:
        raise measure.MeasureError(f"{len(rises)} rising edges in the ramp, expected {2 * ramp}")
    inputs = np.interp(rises, time, state)
    bits = np.interp(rises + 0.45 * clock_period, time, decision) > half
    up = rises < start + ramp * clock_period
    thresholds = []
    for part, rising in ((up, True), (~up, False)):
        changes = np.nonzero(bits[part][1:] != bits[part][:-1])[0]
        if len(changes) != 1:
            raise measure.MeasureError(f"the decision changed {len(changes)} times on the "
                                       f"{'rising' if rising else 'falling'} ramp, expected once")
        k = changes[0]
        if bits[part][k + 1] != rising:
            raise measure.MeasureError("the decision moved against the ramp")
        thresholds.append((inputs[part][k] + inputs[part][k + 1]) / 2)
    middle = float(np.mean(thresholds))
    if abs(middle) > 0.4 * span:
        raise measure.MeasureError(f"offset {middle * 1e3:.2f} mV is near the end of the ramp")
    return middle, float(thresholds[0] - thresholds[1])


def dac_delays(corner):
    """Falling clock edge to the DAC switched (swp - swn through zero), the worst each way."""
    folder, _ = corner.simulate(DECKS / "edges.sp")
    data = measure.read_wrdata(folder / "edges.dat")
    time, clock, q, _, _, swp, swn = (data[name] for name in list(data)[:7])
    return switch_delays(time, clock, q, swp - swn)


def switch_delays(time, clock, q, dac, least=2):
    half = (np.max(clock) + np.min(clock)) / 2
    falls = measure.crossings(time, clock, half, "fall")
    delays = {True: [], False: []}
    for start, stop in zip(falls, np.append(falls[1:], time[-1])):
        window = (time > start) & (time < stop)
        after = measure.crossings(time[window], dac[window], 0.0, "either")
        if after.size:
            going_high = bool(np.interp(stop - 1e-12, time, q) > half)
            delays[going_high].append(after[0] - start)
    for going_high, found in delays.items():
        if len(found) < least:
            raise measure.MeasureError(f"{len(found)} DAC switches with q going {'high' if going_high else 'low'}, "
                                       f"expected {least} or more")
    return measure.worst(delays[True]), measure.worst(delays[False])


# the bench's commands

def parameters(corner):
    values, transistors, c_gd = loop(corner)
    values.update(noise(corner))
    values["comparator_offset"], _ = offset(corner, OFFSET_SPAN, OFFSET_RAMP)
    values["dac_delay_rise"], values["dac_delay_fall"] = dac_delays(corner)
    p = model.Parameters(corner=corner.name, temp_c=corner.temp_c, dac_level=DAC_LEVEL, **values)
    return p, transistors, c_gd


def report(p, c_gd):
    print(f"a0_db = {20 * math.log10(p.a0):.3f}")
    print(f"fu_mhz = {p.fu_hz / 1e6:.2f}")
    print(f"r_in_kohm = {p.r_in / 1e3:.4f}")
    print(f"r_dac_kohm = {p.r_dac / 1e3:.4f}")
    print(f"c_f_pf = {p.c_f * 1e12:.4f}")
    print(f"c_gd_pf = {c_gd * 1e12:.4f}")
    print(f"c_in_pf = {p.c_in * 1e12:.4f}")
    print(f"tau_ns = {p.r_in * (p.c_f - c_gd) * 1e9:.3f}")
    print(f"noise_white_nv = {math.sqrt(p.noise_white) * 1e9:.3f}")
    print(f"noise_1mhz_nv = {math.sqrt(p.noise_white + p.noise_flicker / 1e6) * 1e9:.3f}")
    print(f"comparator_offset_mv = {p.comparator_offset * 1e3:.3f}")
    print(f"dac_delay_rise_ns = {p.dac_delay_rise * 1e9:.3f}")
    print(f"dac_delay_fall_ns = {p.dac_delay_fall * 1e9:.3f}")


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


def replay_error(p, rises, state, taken, first, start, clock_period):
    """Worst difference between the model's state and the transistors' at the rising edges, replaying their q."""
    replayed = model.replay(p, taken, state[0], first, u_peak=INPUT_PEAK, frequency=INPUT_FREQUENCY,
                            clock_period=clock_period, phase_time=rises[0] - start)
    replayed = np.asarray(replayed)[:len(state)]
    return float(np.max(np.abs(replayed - state))), replayed


def agreement(args):
    """Parameters from the block decks, then the model against the transistors on the closed loop and the slice."""
    corner = args.corner()
    p, extra = parameters(corner)
    report(p, extra)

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

    # The state testbench itself, replayed through the model's DAC with the transistors' own q
    folder, log = corner.simulate(STATE_DECK)
    rises, state, taken, first = slice_edges(measure.read_wrdata(folder / "state.dat"), RECORD_START,
                                             RECORD_CLOCKS, CLOCK_PERIOD)
    error, _ = replay_error(p, rises, state, taken, first, RECORD_START, CLOCK_PERIOD)
    print(f"replay_error_mv = {error * 1e3:.3f}")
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
    p, extra = parameters(corner)
    report(p, extra)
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


def linearity_record(args):
    """HD2 and HD3 against output amplitude in the hd2 setup, and the transistors at 200 mV."""
    corner = args.corner()
    values, closed = linearity(corner)
    p = model.Parameters(corner=corner.name, temp_c=corner.temp_c, **values)
    print(f"a0_db = {20 * math.log10(p.a0):.3f}")
    print(f"fu_mhz = {p.fu_hz / 1e6:.2f}")
    print(f"r_feedback_kohm = {p.r_feedback / 1e3:.4f}")
    print(f"offset_mv = {p.offset * 1e3:.4f}")
    print(f"k2_per_v = {p.k2:.5g}")
    print(f"k3_per_v2 = {p.k3:.5g}")
    gain = abs(model.closed_loop_gain(p, HD2_FREQUENCY))
    print(f"gain1_error_db = {abs(20 * math.log10(gain / abs(closed))):.4f}")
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
