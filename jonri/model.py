"""Behavioural model of the slice, stepped exactly between clock edges."""

import dataclasses
import math

import numpy as np
import scipy.linalg

BOLTZMANN = 1.380649e-23


@dataclasses.dataclass
class Parameters:
    corner: str
    temp_c: float
    a0: float                   # OTA DC gain in place
    fu_hz: float                # unity-gain frequency of the single-pole fit, A0 times the -3 dB frequency
    r_in: float                 # input resistor, ohm
    r_dac: float                # DAC resistor with its transmission gate, ohm
    c_f: float                  # feedback capacitor with the input inverters' gate-drain overlap, F
    c_in: float                 # OTA input to ground, F
    offset: float = 0.0         # OTA input offset, V
    k2: float = 0.0             # input-referred second-order term, e = y/A0 + k2 y^2 + k3 y^3, 1/V
    k3: float = 0.0             # third-order term, 1/V^2
    noise_white: float = 0.0    # OTA input noise density, white part, V^2/Hz
    noise_flicker: float = 0.0  # flicker part at 1 Hz, V^2, so the density is noise_flicker / f
    comparator_offset: float = 0.0    # state at which the decision flips, V
    dac_delay_rise: float = 0.0       # falling clock edge to DAC switched, q going high, s
    dac_delay_fall: float = 0.0       # the same, q going low
    dac_level: float = 0.2            # refp - refn, V
    r_source: float = 100.0           # bench source resistance in series with each input resistor
    r_feedback: float = math.inf      # resistor across each feedback capacitor (the hd2 setup)

    @property
    def tau(self):
        return self.a0 / (2 * math.pi * self.fu_hz)


def ota_gain(p, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return p.a0 / (1 + s * p.tau)


def closed_loop_gain(p, frequency):
    """y/u with the DAC held, u taken at the input resistors."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a = ota_gain(p, frequency)
    feedback = 1 / p.r_feedback + s * p.c_f
    node = 1 / p.r_in + 1 / p.r_dac + s * p.c_in + feedback
    return (1 / p.r_in) / (feedback + node / a)


# Every voltage is differential: u at the input resistors, e at the OTA input (vgp - vgn), y at
# the OTA output (outp - outn, the state) and s at the DAC resistors. The OTA noise is an
# estimate from .noise, because ngspice has no periodic noise analysis.
#
# State and inputs of the linear system between events
#   x = [y, e, c, q, s, d, i]
#   y, e: OTA output and input
#   c, q: input oscillator, u = u_peak * c
#   s: DAC level, d: OTA input disturbance (offset, nonlinear terms, noise), i: resistor noise current
Y, E, C, Q, S, D, I = range(7)


def system_matrix(p, u_peak, frequency, r_source):
    """F such that dx/dt = F x. Inputs are states that do not move between events."""
    r1 = p.r_in + r_source
    g_feedback = 0.0 if math.isinf(p.r_feedback) else 1 / p.r_feedback
    omega = 2 * math.pi * frequency
    f = np.zeros((7, 7))

    # OTA: tau y' = A0 (e - d) - y
    f[Y, Y] = -1 / p.tau
    f[Y, E] = p.a0 / p.tau
    f[Y, D] = -p.a0 / p.tau

    # virtual ground: (Cf + Cin) e' = (u - e)/R1 + (s - e)/Rdac - (y + e)/Rfb + i - Cf y'
    total = p.c_f + p.c_in
    f[E, C] = u_peak / r1 / total
    f[E, E] = -(1 / r1 + 1 / p.r_dac + g_feedback) / total
    f[E, S] = 1 / p.r_dac / total
    f[E, Y] = -g_feedback / total
    f[E, I] = 1 / total
    f[E] -= p.c_f / total * f[Y]

    # input sine, u = u_peak cos(omega t + phase)
    f[C, Q] = -omega
    f[Q, C] = omega
    return f


def propagators(f, step, count):
    """exp(F k step) for k = 1..count, stacked."""
    one = scipy.linalg.expm(f * step)
    out = [one]
    for _ in range(count - 1):
        out.append(one @ out[-1])
    return np.stack(out)


def disturbance(p, y):
    return p.offset + p.k2 * y ** 2 + p.k3 * y ** 3


def flicker_sequence(rng, count, step, level):
    """Samples held for STEP with a density of level / f, from 1/(count step) up to 1/(2 step)."""
    if level <= 0 or count < 2:
        return np.zeros(count)
    frequency = np.fft.rfftfreq(count, step)
    amplitude = np.zeros(frequency.size)
    amplitude[1:] = np.sqrt(level / frequency[1:] * count / (2 * step))
    phases = rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size)
    return np.fft.irfft(amplitude * phases / math.sqrt(2), n=count)


@dataclasses.dataclass
class StateRecord:
    time: np.ndarray      # every sub-step, s
    state: np.ndarray     # y at those instants, V
    bits: np.ndarray      # decision at each rising edge, 1 for q high
    clock_period: float


def run_slice(p, clocks, u_peak=0.1, frequency=2e6, clock_period=5e-9, substeps=10,
              noise=False, seed=1, settle=30, reset=3):
    """The closed loop for SETTLE + CLOCKS periods, the flip-flop held low for the first RESET.

    The input starts at zero phase after SETTLE, as in the state testbench.
    """
    rng = np.random.default_rng(seed)
    half = clock_period / 2
    f = system_matrix(p, u_peak, frequency, p.r_source)

    # Each clock has two intervals: rising edge to DAC switch, DAC switch to the next rising edge.
    # The switch time depends on the direction, so both splits are prepared.
    splits = {}
    for going_high, delay in ((True, p.dac_delay_rise), (False, p.dac_delay_fall)):
        first, second = half + delay, half - delay
        if not 0 < second < clock_period:
            raise ValueError(f"DAC delay {delay:g} s does not fit in half a clock")
        splits[going_high] = (propagators(f, first / substeps, substeps),
                              propagators(f, second / substeps, substeps), first)
    still = propagators(f, half / substeps, 2 * substeps)

    # White noise held over a piece of length T has a variance of density / (2 T).
    total = settle + clocks
    temperature = p.temp_c + 273.15
    current_density = 2 * 4 * BOLTZMANN * temperature * (1 / (p.r_in + p.r_source) + 1 / p.r_dac)
    flicker = np.zeros(2 * total)
    if noise:
        flicker = flicker_sequence(rng, 2 * total, half, p.noise_flicker)

    # A sine starts at zero phase after the settling clocks, and a DC input (frequency 0) at once.
    x = np.zeros(7)
    if frequency == 0:
        x[C] = 1.0
    q = False
    x[S] = p.dac_level
    times, states, bits = [], [], np.zeros(total, dtype=int)

    for clock in range(total):
        if clock == settle and frequency > 0:
            x[C], x[Q] = 0.0, -1.0
        decision = x[Y] > p.comparator_offset and clock >= reset
        bits[clock] = int(decision)
        t0 = clock * clock_period
        if decision != q:
            first, second, switch = splits[decision]
            pieces = [(first, t0, switch), (second, t0 + switch, clock_period - switch)]
        else:
            pieces = [(still, t0, clock_period)]
        for index, (stack, start, length) in enumerate(pieces):
            if index == 1:
                q = decision
                x[S] = -p.dac_level if q else p.dac_level
            slot = 2 * clock + (1 if start - t0 >= half else 0)
            x[D] = disturbance(p, x[Y])
            if noise:
                x[D] += math.sqrt(p.noise_white / (2 * length)) * rng.standard_normal() + flicker[slot]
                x[I] = math.sqrt(current_density / (2 * length)) * rng.standard_normal()
            trajectory = stack @ x
            x = trajectory[-1]
            if clock >= settle:
                count = len(stack)
                times.append(start + length * np.arange(1, count + 1) / count)
                states.append(trajectory[:, Y])

    return StateRecord(np.concatenate(times), np.concatenate(states), bits[settle:], clock_period)


def peak(record, clocks=None):
    """Largest |y| over the record, or over its first CLOCKS periods."""
    if clocks is None:
        return float(np.max(np.abs(record.state)))
    end = record.time[0] + clocks * record.clock_period
    return float(np.max(np.abs(record.state[record.time <= end + 1e-15])))


def run_open_loop(p, u_peak, frequency=1e6, points=256, periods=64, settle_periods=3):
    """The hd2 setup: DAC at vcm, Rfb across Cf, a sine at the input. Returns y over PERIODS."""
    f = system_matrix(p, u_peak, frequency, p.r_source)
    step = 1 / (frequency * points)
    one = scipy.linalg.expm(f * step)
    x = np.zeros(7)
    x[C], x[Q] = 1.0, 0.0
    out = []
    for index in range((settle_periods + periods) * points):
        # predictor and corrector on the OTA's static terms, which act as a slow input
        d_start = disturbance(p, x[Y])
        x[D] = d_start
        guess = one @ x
        x[D] = (d_start + disturbance(p, guess[Y])) / 2
        x = one @ x
        if index >= settle_periods * points:
            out.append(x[Y])
    return np.array(out)

