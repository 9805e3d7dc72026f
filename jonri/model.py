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
    # OTA as a differential two-port: voltages are differential (p minus n), admittances per side,
    # currents into the OTA pins p minus n. The inverter on inp drives outn, so y = +A e.
    gm: float                 # transconductance at DC, S (Y21 = -gm/(1 + s tau_gm) + s c_gd)
    g_out: float              # net output conductance at DC, S, positive (Y22 = g_out + s (c_out + c_gd))
    tau_gm: float             # second pole of the transconductance, s
    c_gs: float               # OTA input to ground, F (Y11 = s (c_gs + c_gd))
    c_gd: float               # OTA input to the opposite-side output, F (Y12 = s c_gd)
    c_out: float              # OTA output to ground, its own drains and CMFB sense, F
    # network and loads, from the passive decks
    r_in: float               # input resistor, ohm
    r_dac: float              # DAC resistor with its transmission gate, ohm
    c_f: float                # feedback capacitor, vg to the opposite-side output, F
    c_vg: float = 0.0         # virtual ground to ground outside the OTA (resistor ends, wiring), F
    c_load: float = 0.0       # output to ground outside the OTA (next stage, comparator input, network wiring), F
    r_source: float = 100.0   # bench source resistance in series with each input resistor
    r_feedback: float = math.inf   # resistor across each feedback capacitor (the hd2 setup)
    # static terms from the OTA's DC transfer: e = offset + y/A0 + k2 y^2 + k3 y^3 + k4 y^4 + k5 y^5
    offset: float = 0.0
    k2: float = 0.0
    k3: float = 0.0
    k4: float = 0.0
    k5: float = 0.0
    # input-referred OTA noise, S(f) = noise_white + noise_flicker / f, V^2/Hz
    noise_white: float = 0.0
    noise_flicker: float = 0.0
    # comparator and DAC
    comparator_offset: float = 0.0   # state at which the decision flips, V
    dac_delay_rise: float = 0.0      # falling clock edge to DAC switched, q going high, s
    dac_delay_fall: float = 0.0      # the same, q going low
    dac_level: float = 0.2           # refp - refn, V
    sampling_delay: float = 0.0      # rising clock edge to the instant the comparator samples, s
    c_dac: float = 0.0               # across each DAC resistor, F, also part of c_vg

    @property
    def a0(self):
        return self.gm / self.g_out


def conductance(resistance):
    return 0.0 if math.isinf(resistance) else 1 / resistance


def check_pole(p):
    # A negative time constant is a pole in the right half plane, which no transistor fit means.
    if not p.tau_gm >= 0:
        raise ValueError(f"tau_gm = {p.tau_gm:g} s: the transconductor's pole must be at or above zero delay")


# small signal

def ota_admittances(p, frequency):
    """Y11, Y12, Y21, Y22 of the OTA, differential and per side."""
    check_pole(p)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y11 = s * (p.c_gs + p.c_gd)
    y12 = s * p.c_gd
    y21 = -p.gm / (1 + s * p.tau_gm) + s * p.c_gd
    y22 = p.g_out + s * (p.c_out + p.c_gd)
    return y11, y12, y21, y22


def in_place_gain(p, frequency):
    """y/e with the output loaded by the next stage and the feedback network."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    _, _, y21, y22 = ota_admittances(p, frequency)
    feedback = conductance(p.r_feedback) + s * p.c_f

    # output: Y21 e + Y22 y + s Cload y + (1/Rfb + s Cf)(e + y) = 0
    return -(y21 + feedback) / (y22 + s * p.c_load + feedback)


def closed_loop_gain(p, frequency):
    """y/u with the DAC held, u taken at the input resistors."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y11, y12, _, _ = ota_admittances(p, frequency)
    feedback = conductance(p.r_feedback) + s * p.c_f
    gain = in_place_gain(p, frequency)

    # virtual ground: Y11 e + Y12 y + (1/Rin + 1/Rdac + s Cvg) e + (1/Rfb + s Cf)(e + y) = u/Rin
    node = y11 + 1 / p.r_in + 1 / p.r_dac + s * p.c_vg + feedback
    return gain / p.r_in / (node + (y12 + feedback) * gain)


# Every voltage is differential: u at the source, e at the virtual ground (vgp - vgn), y at the
# OTA output (outp - outn, the state) and s at the DAC resistors. The OTA noise is an estimate
# from .noise, because ngspice has no periodic noise analysis.
#
# State and inputs of the linear system between events
#   x = [e, y, i_g, sine, cosine, s, d, i_n]
#   i_g: transconductor current, a state only when tau_gm > 0
#   u = u_peak * sine, with the cosine as its quadrature
#   s: DAC level, d: OTA input disturbance (offset, static terms, noise), i_n: resistor noise current
E, Y, G, SINE, COSINE, S, D, N = range(8)


def mass_matrix(p):
    """The capacitances that take the currents into the virtual ground and the output, for e and y."""
    c_cross = p.c_gd + p.c_f
    c_input, c_output = p.c_vg + p.c_gs, p.c_load + p.c_out
    if not c_input * c_output + c_cross * (c_input + c_output) > 0:
        raise ValueError("the capacitances leave e and y without a mass matrix: "
                         "give the virtual ground or the output a capacitance to ground")
    return np.array([[c_input + c_cross, c_cross], [c_cross, c_output + c_cross]])


def charge_step(p):
    """The jump of e and y for each volt that the DAC level steps, from the charge across the DAC resistors."""
    return np.linalg.solve(mass_matrix(p), [p.c_dac, 0.0])


def system_matrix(p, u_peak, frequency):
    """F such that dx/dt = F x. Inputs are states that do not move between events."""
    check_pole(p)
    r1 = p.r_in + p.r_source
    g_feedback = conductance(p.r_feedback)
    mass = mass_matrix(p)
    currents = np.zeros((2, 8))

    # virtual ground: (u - e)/R1 + (s - e)/Rdac - (e + y)/Rfb + i_n
    currents[0, SINE] = u_peak / r1
    currents[0, E] = -1 / r1 - 1 / p.r_dac - g_feedback
    currents[0, S] = 1 / p.r_dac
    currents[0, Y] = -g_feedback
    currents[0, N] = 1.0

    # output: i_g - g_out y - (e + y)/Rfb
    currents[1, Y] = -p.g_out - g_feedback
    currents[1, E] = -g_feedback

    # transconductor: tau i_g' = gm (e - d) - i_g, or i_g = gm (e - d) when tau_gm = 0
    f = np.zeros((8, 8))
    if p.tau_gm > 0:
        currents[1, G] = 1.0
        f[G, E] = p.gm / p.tau_gm
        f[G, D] = -p.gm / p.tau_gm
        f[G, G] = -1 / p.tau_gm
    else:
        currents[1, E] += p.gm
        currents[1, D] = -p.gm

    # both capacitive nodes through the mass matrix
    f[[E, Y]] = np.linalg.solve(mass, currents)

    # input sine
    omega = 2 * math.pi * frequency
    f[SINE, COSINE] = omega
    f[COSINE, SINE] = -omega
    return f


def propagators(f, step, count):
    """exp(F k step) for k = 1..count, stacked."""
    one = scipy.linalg.expm(f * step)
    out = [one]
    for _ in range(count - 1):
        out.append(one @ out[-1])
    return np.stack(out)


def disturbance(p, y):
    return p.offset + p.k2 * y ** 2 + p.k3 * y ** 3 + p.k4 * y ** 4 + p.k5 * y ** 5


def dac(p, q):
    """q high takes the DAC level off the virtual ground."""
    return -p.dac_level if q else p.dac_level


# noise

def resistor_noise_density(p):
    """Differential noise current into the virtual ground, A^2/Hz: Rin with the source, and Rdac, each side."""
    temperature = p.temp_c + 273.15
    return 2 * 4 * BOLTZMANN * temperature * (1 / (p.r_in + p.r_source) + 1 / p.r_dac)


def noise_sample(p, rng, length):
    """OTA input noise voltage and resistor noise current, white, held for LENGTH.

    White noise held over a piece of length T has a variance of density / (2 T).
    """
    voltage = math.sqrt(p.noise_white / (2 * length)) * rng.standard_normal()
    current = math.sqrt(resistor_noise_density(p) / (2 * length)) * rng.standard_normal()
    return voltage, current


def flicker_sequence(rng, count, step, level):
    """Samples held for STEP with a density of level / f, from 1/(count step) up to 1/(2 step)."""
    if level <= 0 or count < 2:
        return np.zeros(count)
    frequency = np.fft.rfftfreq(count, step)
    amplitude = np.zeros(frequency.size)
    amplitude[1:] = np.sqrt(level / frequency[1:] * count / (2 * step))
    phases = rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size)
    return np.fft.irfft(amplitude * phases / math.sqrt(2), n=count)


# the clocked loop

@dataclasses.dataclass
class StateRecord:
    time: np.ndarray      # the first rising edge, then every sub-step, s
    state: np.ndarray     # y at those instants, V
    bits: np.ndarray      # decision at each rising edge, 1 for q high
    clock_period: float
    edges: np.ndarray     # y at each rising edge and at the end, V
    q_start: int = 0      # q when the record starts, 1 for high
    sampled: np.ndarray = None   # y at each sampling instant, V


@dataclasses.dataclass
class Replay:
    edges: np.ndarray     # y at each rising edge and at the end, V
    sampled: np.ndarray   # y at each sampling instant, V


class Loop:
    """Propagators of one clock: rising edge, sampling instant, falling edge, DAC switched after its delay.

    Each clock takes 2 SUBSTEPS steps: those up to the sampling instant, the rest of the first half
    clock, then half a clock from the falling edge, each piece split at the DAC's switching.
    """

    def __init__(self, p, u_peak, frequency, clock_period, substeps):
        self.p, self.clock_period, self.substeps = p, clock_period, substeps
        self.f = system_matrix(p, u_peak, frequency)
        self.jump = charge_step(p)
        half, sample = clock_period / 2, p.sampling_delay
        if not 0 <= sample < half:
            raise ValueError(f"sampling delay {sample:g} s does not fall in the first half clock")
        before = min(max(1, round(substeps * sample / half)), substeps - 1) if sample > 0 else 0
        if before == 0 and sample > 0:
            raise ValueError(f"{substeps} sub-steps leave no step before the sampling instant")
        self.before = (sample, self.stack(sample, before)) if before else None
        after = substeps - before
        held = half - sample
        self.pieces = {None: ((held, self.stack(held, after)), (half, self.stack(half, substeps)))}
        for going_high, delay in ((True, p.dac_delay_rise), (False, p.dac_delay_fall)):
            first, second = held + delay, half - delay
            if not (0 < first and 0 < second < clock_period):
                raise ValueError(f"DAC delay {delay:g} s does not fit between the sampling instant and the next edge")
            self.pieces[going_high] = ((first, self.stack(first, after)), (second, self.stack(second, substeps)))

    def stack(self, length, count):
        return propagators(self.f, length / count, count)

    def step(self, x, piece, start, flicker_index, noise, times, states):
        length, stack = piece
        x[D] = disturbance(self.p, x[Y])
        if noise is not None:
            rng, flicker = noise
            voltage, x[N] = noise_sample(self.p, rng, length)
            x[D] += voltage + flicker[flicker_index]
        trajectory = stack @ x
        times.append(start + length * np.arange(1, len(stack) + 1) / len(stack))
        states.append(trajectory[:, Y])
        return trajectory[-1], start + length

    def run(self, x, q, decide, clocks, first=0, noise=None):
        """CLOCKS clocks from rising edge FIRST. decide(k, y) is the q that the flip-flop takes after edge k,
        from y at the sampling instant.

        Returns the state and q at the end, the decisions, y with its times from the first edge on, and y
        at each sampling instant.
        """
        x = x.copy()
        times, states, bits, sampled = [np.array([first * self.clock_period])], [np.array([x[Y]])], [], []
        for clock in range(first, first + clocks):
            start = clock * self.clock_period
            if self.before:
                x, start = self.step(x, self.before, start, 2 * clock, noise, times, states)
            sampled.append(x[Y])
            decision = bool(decide(clock, x[Y]))
            bits.append(int(decision))
            for index, piece in enumerate(self.pieces[decision if decision != q else None]):
                if index == 1:
                    q = decision
                    level = dac(self.p, q)
                    x[[E, Y]] += self.jump * (level - x[S])
                    x[S] = level
                x, start = self.step(x, piece, start, 2 * clock + index, noise, times, states)
        return (x, q, np.array(bits, dtype=int), np.concatenate(times), np.concatenate(states),
                np.array(sampled))

    def start(self, y, q, sine, cosine, e=None):
        """A state at a rising edge from y, or from y and e.

        The states left unknown (e and i_g, or i_g alone) are set so that as many of the OTA's fastest
        modes are at rest. From y alone that assumes they have died out by the rising edge, half a clock
        less the DAC delay after the DAC last switched.
        """
        x = np.zeros(8)
        x[Y], x[S], x[SINE], x[COSINE] = y, dac(self.p, q), sine, cosine
        x[D] = disturbance(self.p, y)
        unknown = [E] if e is None else []
        if e is not None:
            x[E] = e
        if self.p.tau_gm > 0:
            unknown.append(G)
        if unknown:
            values, left = np.linalg.eig(self.f.T)
            fast = left[:, np.argsort(values.real)[:len(unknown)]].T
            x[unknown] = np.linalg.solve(fast[:, unknown], -fast @ x).real
        return x


def run_slice(p, clocks, u_peak=0.1, frequency=2e6, clock_period=5e-9, substeps=10,
              noise=False, seed=1, settle=30, reset=3, phase=0.0):
    """The closed loop for SETTLE + CLOCKS periods, the flip-flop held low for the first RESET.

    The input starts at PHASE degrees after SETTLE and holds its starting value before that, as in
    the state testbench. A DC input (frequency 0) is there at once.
    """
    angle = math.radians(phase)
    loop = Loop(p, u_peak, frequency, clock_period, substeps)
    held = loop if frequency == 0 else Loop(p, u_peak * math.sin(angle), 0.0, clock_period, substeps)
    rng = np.random.default_rng(seed)
    total = settle + clocks
    flicker = flicker_sequence(rng, 2 * total, clock_period / 2, p.noise_flicker)
    chance = (rng, flicker) if noise else None

    def decide(clock, y):
        return clock >= reset and y > p.comparator_offset

    x = np.zeros(8)
    x[S] = dac(p, False)
    x[SINE] = 1.0
    x, q, *_ = held.run(x, False, decide, settle, 0, chance)
    if frequency > 0:
        x[SINE], x[COSINE] = math.sin(angle), math.cos(angle)
    _, _, bits, times, states, sampled = loop.run(x, q, decide, clocks, settle, chance)
    return StateRecord(times, states, bits, clock_period, states[::2 * substeps], int(q), sampled)


def replay_record(p, q_bits, y_start, q_start, u_peak=0.1, frequency=2e6, clock_period=5e-9,
                  phase_time=0.0, substeps=10, e_start=None):
    """y at each rising edge and at each sampling instant, the DAC driven by Q_BITS instead of the
    model's own decisions.

    The replay starts at a rising edge with the state Y_START and the flip-flop at Q_START, and
    q_bits[k] is the q taken on the falling edge after rising edge k. PHASE_TIME is the time from the
    input sine's zero phase to the first edge. E_START, when given, is the virtual ground's difference
    at that edge, and only the transconductor's current is then solved for.
    """
    loop = Loop(p, u_peak, frequency, clock_period, substeps)
    omega = 2 * math.pi * frequency
    if frequency == 0:
        sine, cosine = 1.0, 0.0
    else:
        sine, cosine = math.sin(omega * phase_time), math.cos(omega * phase_time)
    x = loop.start(y_start, bool(q_start), sine, cosine, e_start)
    bits = np.asarray(q_bits, dtype=bool)
    _, _, _, _, states, sampled = loop.run(x, bool(q_start), lambda clock, y: bits[clock], len(bits))
    return Replay(states[::2 * substeps], sampled)


def replay(p, q_bits, y_start, q_start, u_peak=0.1, frequency=2e6, clock_period=5e-9,
           phase_time=0.0, substeps=10, e_start=None):
    """y at each rising edge with the DAC driven by Q_BITS, as replay_record: len(q_bits) + 1 states,
    the first being Y_START."""
    return replay_record(p, q_bits, y_start, q_start, u_peak, frequency, clock_period, phase_time, substeps,
                         e_start).edges


def decision_misses(p, sampled, bits, margin=4e-3):
    """Clocks at which the model's decision on SAMPLED disagrees with BITS and y is more than MARGIN
    from the comparator's offset."""
    sampled, bits = np.asarray(sampled, dtype=float), np.asarray(bits, dtype=bool)
    if sampled.shape != bits.shape:
        raise ValueError(f"{sampled.size} sampled states for {bits.size} bits")
    wrong = (sampled > p.comparator_offset) != bits
    return np.nonzero(wrong & (np.abs(sampled - p.comparator_offset) > margin))[0]


def peak(record, clocks=None):
    """Largest |y| over the record, or over its first CLOCKS periods."""
    if clocks is None:
        return float(np.max(np.abs(record.state)))
    end = record.time[0] + clocks * record.clock_period
    return float(np.max(np.abs(record.state[record.time <= end + 1e-15])))


def run_open_loop(p, u_peak, frequency=1e6, points=256, periods=64, settle_periods=3):
    """The hd2 setup: DAC at vcm, Rfb across Cf, a sine from zero phase. Returns y over PERIODS."""
    f = system_matrix(p, u_peak, frequency)
    one = scipy.linalg.expm(f * (1 / (frequency * points)))
    x = np.zeros(8)
    x[COSINE] = 1.0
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
