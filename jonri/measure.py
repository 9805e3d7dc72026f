"""Measurements on ngspice transient data: harmonic distortion, bitstream mean, edge delays."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines, too few for a waveform")
    names = lines[0]
    if is_number(names[0]) or len(set(names)) != len(names):
        raise MeasureError(f"{path} has no header line of vector names (set wr_vecnames)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise monotonically")
    return {name: data[:, column] for column, name in enumerate(names)}


def whole_periods(time, frequency):
    """Samples and period count of a uniform record that spans whole periods."""
    step = np.diff(time)
    if np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise MeasureError("time grid is not uniform (linearize before wrdata)")
    # wrdata after linearize includes both ends of the window, so try the record with and without its last point
    for samples in (len(time) - 1, len(time)):
        periods = samples * step[0] * frequency
        if abs(periods - round(periods)) < 1e-3 and round(periods) >= 1:
            return samples, round(periods)
    raise MeasureError(f"record of {len(time)} points does not span whole periods of {frequency:g} Hz")


def harmonic(values, periods, order):
    """Amplitude of the fundamental and of harmonic ORDER, from a record of whole periods."""
    values = np.asarray(values, dtype=float)
    if periods < 1 or len(values) < 4 * order * periods:
        raise MeasureError(f"{len(values)} samples over {periods} periods are too few for harmonic {order}")
    spectrum = np.fft.rfft(values - np.mean(values)) * 2 / len(values)
    return abs(spectrum[periods]), abs(spectrum[order * periods])


def harmonic_levels(values, periods, orders=(2, 3)):
    """Fundamental amplitude and each harmonic in dBc, from a record of whole periods."""
    levels = {}
    for order in orders:
        fundamental, distortion = harmonic(values, periods, order)
        if fundamental <= 0:
            raise MeasureError("the record has no fundamental")
        levels[order] = 20 * math.log10(max(distortion, 1e-30) / fundamental)
    return fundamental, levels


def harmonic_dbc(time, values, frequency, order=2):
    samples, periods = whole_periods(time, frequency)
    fundamental, levels = harmonic_levels(values[:samples], periods, (order,))
    return levels[order], fundamental


def crossings(time, values, threshold, edge):
    """Times at which VALUES crosses THRESHOLD: edge is 'rise', 'fall' or 'either'."""
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at_edges(time, clock, data, threshold, edge="rise"):
    """DATA taken at each crossing of CLOCK, as 1 above THRESHOLD and 0 below."""
    instants = crossings(time, clock, threshold, edge)
    return (np.interp(instants, time, data) > threshold).astype(int)


def bitstream_mean(bits):
    """Mean of the bits as +-1 levels."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bits")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("a bit is neither 0 nor 1")
    return float(np.mean(2 * bits - 1))


def dc_estimate_mv(bits, dac_mv):
    """Input recovered from the bitstream: q high subtracts dac_mv, so balance gives u = dac_mv * mean."""
    return dac_mv * bitstream_mean(bits)


def edge_delays(time, reference, reference_threshold, reference_edge, signal, signal_threshold):
    """Delay from each reference edge to the next crossing of SIGNAL, where it crosses before the next one."""
    starts = crossings(time, reference, reference_threshold, reference_edge)
    ends = crossings(time, signal, signal_threshold, "either")
    delays = []
    for start, stop in zip(starts, np.append(starts[1:], np.inf)):
        later = ends[(ends > start) & (ends < stop)]
        if later.size:
            delays.append(later[0] - start)
    return np.array(delays)


def worst(values, larger_is_worse=True):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to take the worst of")
    return float(np.max(values) if larger_is_worse else np.min(values))


def settle_time(time, values, band, start, hold):
    """Time from START until |VALUES| stays within BAND to the end, which must leave HOLD in band."""
    time = np.asarray(time, dtype=float)
    values = np.abs(np.asarray(values, dtype=float))
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    after = np.nonzero(time >= start)[0]
    outside = after[values[after] > band]
    if outside.size == 0:
        settled = start
    else:
        last = outside[-1]
        if last == len(time) - 1:
            raise MeasureError(f"outside the {band:g} band at the end of the record")
        fraction = (values[last] - band) / (values[last] - values[last + 1])
        settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < hold:
        raise MeasureError(f"in band for {time[-1] - settled:g} s before the end, {hold:g} s needed to tell")
    return settled - start
