import dataclasses
import math

import numpy as np
import pytest

from jonri import decks, measure, model, modelbench


def parameters(**changes):
    values = dict(corner="test", temp_c=27, gm=4e-3, g_out=20e-6, tau_gm=0.15e-9, c_gs=1.3e-12,
                  c_gd=60e-15, c_out=0.2e-12, r_in=5e3, r_dac=5e3, c_f=1.7e-12, c_vg=5e-15,
                  c_load=0.55e-12, r_source=0.0)
    values.update(changes)
    return model.Parameters(**values)


def ideal(**changes):
    # A0 = 1e6 and only the next stage's load, which the mass matrix needs
    values = dict(gm=1e3, g_out=1e-3, tau_gm=0.0, c_gs=0.0, c_gd=0.0, c_out=0.0, c_vg=0.0,
                  c_load=0.5e-12, c_f=1.75e-12)
    values.update(changes)
    return parameters(**values)


# small signal
def test_admittances_by_hand():
    p = parameters()
    s = 2j * math.pi * 50e6
    y11, y12, y21, y22 = model.ota_admittances(p, 50e6)
    assert y11 == pytest.approx(s * 1.36e-12, rel=1e-12)
    assert y12 == pytest.approx(s * 60e-15, rel=1e-12)
    assert y21 == pytest.approx(-4e-3 / (1 + s * 0.15e-9) + s * 60e-15, rel=1e-12)
    assert y22 == pytest.approx(20e-6 + s * 0.26e-12, rel=1e-12)
    assert p.a0 == pytest.approx(200)


def test_in_place_gain_at_dc_is_a0():
    assert model.in_place_gain(parameters(), 1.0) == pytest.approx(200, rel=1e-6)
    # Rfb takes its current from the output and feeds e + y back
    gain = model.in_place_gain(parameters(r_feedback=20e3), 1.0)
    assert gain == pytest.approx((4e-3 - 50e-6) / (20e-6 + 50e-6), rel=1e-6)


def test_ideal_integrator_gain():
    gain = model.closed_loop_gain(ideal(gm=1e6, g_out=1e-9), 20e6)
    assert abs(gain) == pytest.approx(1 / (2 * math.pi * 20e6 * 5e3 * 1.75e-12), rel=1e-6)
    assert np.angle(gain, deg=True) == pytest.approx(-90, abs=1e-3)


@pytest.mark.parametrize("r_feedback", [math.inf, 40e3])
def test_closed_loop_gain_by_hand(r_feedback):
    # the node equations at 20 MHz for u = 1 V, solved by Cramer's rule
    p = parameters(r_feedback=r_feedback)
    s = 2j * math.pi * 20e6
    g_feedback = 1 / r_feedback
    gm = 4e-3 / (1 + s * 0.15e-9)
    cross = 60e-15 + 1.7e-12
    vg_e = s * (5e-15 + 1.3e-12 + cross) + 1 / 5e3 + 1 / 5e3 + g_feedback
    vg_y = s * cross + g_feedback
    out_e = s * cross + g_feedback - gm
    out_y = s * (0.55e-12 + 0.2e-12 + cross) + 20e-6 + g_feedback
    expected = -out_e * (1 / 5e3) / (vg_e * out_y - vg_y * out_e)
    assert model.closed_loop_gain(p, 20e6) == pytest.approx(expected, rel=1e-9)
    assert abs(expected - 1 / (s * 5e3 * 1.7e-12)) > 0.05 * abs(expected)


def test_right_half_plane_zero_of_the_feedback_capacitance():
    # y/e = (gm - s Cx) / (g_out + s Co) with Cx = Cf + Cgd, so at f = gm / (2 pi Cx) the zero adds
    # 45 deg of lag to the output pole's nearly 90
    p = parameters(tau_gm=0.0)
    cross, output = 1.76e-12, 0.55e-12 + 0.2e-12 + 1.76e-12
    zero = 4e-3 / (2 * math.pi * cross)
    for frequency, zero_lag in ((zero, 45.0), (4 * zero, math.degrees(math.atan(4)))):
        pole_lag = math.degrees(math.atan(2 * math.pi * frequency * output / 20e-6))
        phase = np.angle(model.in_place_gain(p, frequency), deg=True)
        assert phase == pytest.approx(-zero_lag - pole_lag, abs=1e-6)
    assert np.angle(model.in_place_gain(p, zero), deg=True) == pytest.approx(-134.8, abs=0.1)
    assert model.in_place_gain(p, 1e14) == pytest.approx(-cross / output, rel=1e-3)


def test_transconductor_pole_moves_the_phase():
    # With nothing across the OTA, y/u is a divider times gm into the output load, so tau_gm adds
    # exactly atan(w tau) of lag.
    for frequency in (20e6, 100e6, 500e6):
        instant = model.closed_loop_gain(parameters(c_f=0.0, c_gd=0.0, tau_gm=0.0), frequency)
        delayed = model.closed_loop_gain(parameters(c_f=0.0, c_gd=0.0, tau_gm=0.3e-9), frequency)
        lag = math.degrees(math.atan(2 * math.pi * frequency * 0.3e-9))
        assert np.angle(delayed / instant, deg=True) == pytest.approx(-lag, abs=1e-9)
        assert abs(delayed / instant) == pytest.approx(math.cos(math.radians(lag)), rel=1e-9)


@pytest.mark.parametrize("tau_gm", [0.0, 0.15e-9])
def test_stepping_matches_the_small_signal_gain(tau_gm):
    # the DAC at vcm is the held DAC of the small-signal gain, and u = 10 mV sin(w t)
    p = parameters(tau_gm=tau_gm, r_feedback=20e3)
    frequency, points, settle = 20e6, 64, 40
    record = model.run_open_loop(p, 0.01, frequency, points=points, periods=4, settle_periods=settle)
    time = (settle * points + 1 + np.arange(record.size)) / (frequency * points)
    phasor = 2j * np.mean(record * np.exp(-2j * math.pi * frequency * time))
    assert phasor / 0.01 == pytest.approx(model.closed_loop_gain(p, frequency), rel=1e-6)


def test_instantaneous_transconductor_is_the_limit_of_a_short_pole():
    instant, short = parameters(tau_gm=0.0), parameters(tau_gm=1e-16)
    assert model.closed_loop_gain(instant, 100e6) == pytest.approx(model.closed_loop_gain(short, 100e6), rel=1e-6)
    first = model.run_slice(instant, 60)
    second = model.run_slice(short, 60)
    assert np.array_equal(first.bits, second.bits)
    assert np.max(np.abs(first.edges - second.edges)) < 1e-6
    assert np.all(model.system_matrix(instant, 0.1, 2e6)[model.G] == 0)


@pytest.mark.parametrize("tau_gm", [-1e-12, math.nan])
def test_pole_below_zero_delay_is_refused(tau_gm):
    with pytest.raises(ValueError):
        model.closed_loop_gain(parameters(tau_gm=tau_gm), 20e6)
    with pytest.raises(ValueError):
        model.run_slice(parameters(tau_gm=tau_gm), 10)


def test_nodes_without_capacitance_to_ground_are_refused():
    with pytest.raises(ValueError):
        model.run_slice(ideal(c_load=0.0), 10)


# the clocked loop
def test_loop_balances_dc_input():
    # q high takes the DAC level off, so the bits' mean is u / level with Rin = Rdac
    p = ideal(dac_delay_rise=0.4e-9, dac_delay_fall=0.4e-9)
    record = model.run_slice(p, 2000, u_peak=0.05, frequency=0.0)
    assert np.mean(2 * record.bits - 1) == pytest.approx(0.25, abs=0.01)
    negative = model.run_slice(p, 2000, u_peak=-0.05, frequency=0.0)
    assert np.mean(2 * negative.bits - 1) == pytest.approx(-0.25, abs=0.01)


def test_state_peak_of_an_ideal_loop():
    # With no input the state crosses zero just after a rising edge, so it runs on for one clock
    # and a half before the DAC turns it: 1.5 T level / (Rdac Cf).
    record = model.run_slice(ideal(), 200, u_peak=0.0, frequency=0.0)
    step = 0.2 * 5e-9 / (5e3 * 1.75e-12)
    assert model.peak(record) == pytest.approx(1.5 * step, rel=1e-3)


def test_record_starts_at_the_first_edge():
    record = model.run_slice(parameters(), 100, substeps=8)
    assert record.time[0] == pytest.approx(150e-9)
    assert record.time[-1] == pytest.approx(650e-9)
    assert len(record.edges) == 101 and len(record.bits) == 100
    assert np.allclose(record.time[::16], 150e-9 + 5e-9 * np.arange(101))


@pytest.mark.parametrize("frequency", [0.0, 2e6])
def test_replay_of_the_loop_own_bits(frequency):
    p = parameters(dac_delay_rise=0.4e-9, dac_delay_fall=0.3e-9, comparator_offset=1e-3, offset=1e-4)
    record = model.run_slice(p, 100, u_peak=0.08, frequency=frequency)
    for start in (1, 37):
        states = model.replay(p, record.bits[start:], record.edges[start], record.bits[start - 1], 0.08,
                              frequency, phase_time=start * 5e-9)
        assert len(states) == 101 - start

        # The replay starts from the state alone, with the fast modes at rest, so the charge
        # that the finite gain leaves at the virtual ground at that edge is missed and decays
        # over many clocks. It is about 0.1 mV here.
        assert np.max(np.abs(states - record.edges[start:])) < 0.5e-3


# The tt parameter table of the model bench (signoff sim at tt, commit 76c98cb), rounded
TYPICAL = dict(gm=3.9626e-3, g_out=18.934e-6, tau_gm=113.75e-12, c_gs=1.4074e-12, c_gd=57.27e-15,
               c_out=0.48786e-12, r_in=4998.2, r_dac=5082.8, c_f=1.69983e-12, c_vg=0.20191e-12,
               c_load=0.54644e-12, c_dac=95.0e-15, k3=0.010189, k5=0.16367, dac_delay_rise=0.472e-9,
               dac_delay_fall=0.449e-9, sampling_delay=0.491e-9)


@pytest.mark.parametrize("first", [5, 37, 61])
def test_replay_from_y_and_e_follows_the_loop_own_record(first):
    # The replay knows y and e at the edge and solves i_g alone, so the mode that outlives the
    # half clock (0.66 ns at tt) starts where the loop left it.
    p = model.Parameters(corner="tt", temp_c=27, **TYPICAL)
    loop = model.Loop(p, 0.1, 2e6, 5e-9, 10)

    def decide(clock, y):
        return y > p.comparator_offset

    x, q, *_ = loop.run(loop.start(0.0, False, 0.0, 1.0), False, decide, first)
    _, _, bits, _, states, sampled = loop.run(x, q, decide, 60, first)
    replayed = model.replay_record(p, bits, x[model.Y], q, 0.1, 2e6, phase_time=first * 5e-9, e_start=x[model.E])
    assert len(replayed.edges) == 61 and len(replayed.sampled) == 60
    assert np.max(np.abs(replayed.edges - states[::20])) < 0.1e-3
    assert np.max(np.abs(replayed.sampled - sampled)) < 0.1e-3
    assert np.array_equal(model.replay(p, bits, x[model.Y], q, 0.1, 2e6, phase_time=first * 5e-9,
                                       e_start=x[model.E]), replayed.edges)


def test_flipped_bit_moves_the_state_by_the_dac_step():
    # q high for one clock more takes 2 level / Rdac off the virtual ground from that falling edge
    # plus the DAC delay to the next, and Cf holds the charge
    p = ideal(dac_delay_rise=0.3e-9, dac_delay_fall=0.3e-9)
    record = model.run_slice(p, 60, u_peak=0.05, frequency=2e6)
    bits = record.bits[10:]
    base = model.replay(p, bits, record.edges[10], record.bits[9], 0.05, 2e6, phase_time=50e-9)
    flip = 10 + int(np.argmin(bits[10:]))
    assert bits[flip] == 0
    flipped = bits.copy()
    flipped[flip] = 1
    moved = model.replay(p, flipped, record.edges[10], record.bits[9], 0.05, 2e6, phase_time=50e-9) - base
    step = 2 * 0.2 * 5e-9 / (5e3 * 1.75e-12)
    assert np.max(np.abs(moved[:flip + 1])) < 1e-9
    assert moved[flip + 1] == pytest.approx(-step * (2.5e-9 - 0.3e-9) / 5e-9, rel=1e-3)
    assert moved[flip + 2:] == pytest.approx(-step * np.ones(len(moved) - flip - 2), rel=1e-3)


def test_charge_path_advances_the_dac_step():
    # The charge c_dac ds lands at the switching, so a flipped bit moves the next edge as if the DAC
    # had switched Rdac c_dac earlier, and Cf holds the same charge from then on.
    p = ideal(dac_delay_rise=0.3e-9, dac_delay_fall=0.3e-9, c_dac=0.1e-12, c_vg=0.1e-12)
    record = model.run_slice(p, 60, u_peak=0.05, frequency=2e6)
    bits = record.bits[10:]
    base = model.replay(p, bits, record.edges[10], record.bits[9], 0.05, 2e6, phase_time=50e-9)
    flip = 10 + int(np.argmin(bits[10:]))
    flipped = bits.copy()
    flipped[flip] = 1
    moved = model.replay(p, flipped, record.edges[10], record.bits[9], 0.05, 2e6, phase_time=50e-9) - base
    step = 2 * 0.2 * 5e-9 / (5e3 * 1.75e-12)
    assert moved[flip + 1] == pytest.approx(-step * (2.2e-9 + 5e3 * 0.1e-12) / 5e-9, rel=1e-3)
    assert moved[flip + 2:] == pytest.approx(-step * np.ones(len(moved) - flip - 2), rel=1e-3)


def held_state(comparator_offset, state, sampling_delay=0.4e-9):
    """A lossy integrator with the DAC open, settled at STATE by a DC input, and the model's bits on it."""
    p = ideal(r_dac=1e18, r_feedback=5e3, comparator_offset=comparator_offset, sampling_delay=sampling_delay,
              dac_delay_rise=0.3e-9, dac_delay_fall=0.3e-9)
    gain = model.closed_loop_gain(p, 1e-3).real
    return model.run_slice(p, 8, u_peak=state / gain, frequency=0.0, settle=60, reset=0)


@pytest.mark.parametrize("comparator_offset", [2e-3, -2e-3])
@pytest.mark.parametrize("order", [1, -1])
def test_dc_state_about_the_offset_pins_the_decision(comparator_offset, order):
    # The states 1.5 and -1.5 mV lie on the far side of zero from their decisions, so neither the sign
    # of the state nor the offset's sign alone gives the answer.
    for margin in (0.5e-3 * order, -0.5e-3 * order):
        record = held_state(comparator_offset, comparator_offset + margin)
        assert record.sampled == pytest.approx(comparator_offset + margin, abs=1e-6)
        assert np.all(record.bits == (1 if margin > 0 else 0))


def test_decision_is_taken_at_the_sampling_instant():
    # DAC open and a DC input, so y rises by 57 mV a clock, 4.6 mV of it in the 0.4 ns between the
    # rising edge and the sample
    p = ideal(r_dac=1e18, sampling_delay=0.4e-9, dac_delay_rise=0.3e-9, dac_delay_fall=0.3e-9)
    ramp = model.run_slice(p, 12, u_peak=0.1, frequency=0.0, settle=0, reset=0)
    slope = 0.1 / (5e3 * 1.75e-12)
    assert np.diff(ramp.edges) == pytest.approx(slope * 5e-9, rel=1e-4)
    assert ramp.sampled - ramp.edges[:-1] == pytest.approx(slope * 0.4e-9, rel=1e-4)
    between = (ramp.edges[6] + ramp.sampled[6]) / 2
    record = model.run_slice(dataclasses.replace(p, comparator_offset=between), 12, u_peak=0.1, frequency=0.0,
                             settle=0, reset=0)
    assert list(record.bits) == [0] * 6 + [1] * 6


def test_sampling_instant_must_fall_in_the_first_half():
    for delay in (-0.1e-9, 2.5e-9):
        with pytest.raises(ValueError):
            model.run_slice(parameters(sampling_delay=delay), 10)


def test_decision_misses_count_only_clear_states():
    p = parameters(comparator_offset=1e-3)
    sampled = np.array([6e-3, 4.5e-3, -3.5e-3, -2.5e-3, 0.0])
    assert list(model.decision_misses(p, sampled, [0, 0, 1, 1, 1])) == [0, 2]
    assert len(model.decision_misses(p, sampled, [1, 1, 0, 0, 0])) == 0
    with pytest.raises(ValueError):
        model.decision_misses(p, sampled, [1, 0])


def test_delay_must_fit_half_a_clock():
    with pytest.raises(ValueError):
        model.run_slice(parameters(dac_delay_rise=3e-9), 10)
    with pytest.raises(ValueError):
        model.replay(parameters(dac_delay_fall=-2.6e-9), [0, 1], 0.0, 0)


# noise
def within(measured, expected, tolerance=0.1):
    return abs(measured / expected - 1) < tolerance


def held_samples(p, length, count=20000, seed=5):
    rng = np.random.default_rng(seed)
    return np.array([model.noise_sample(p, rng, length) for _ in range(count)]).T


def flicker_ratio(sequence, step, level, low, high):
    """Periodogram over level / f, averaged over the bins LOW to HIGH."""
    spectrum = 2 * step / len(sequence) * np.abs(np.fft.rfft(sequence)) ** 2
    frequency = np.fft.rfftfreq(len(sequence), step)
    return float(np.mean(spectrum[low:high] * frequency[low:high] / level))


@pytest.mark.parametrize("length", [2.5e-9, 2.9e-9])
def test_held_white_noise(length):
    voltage, _ = held_samples(parameters(noise_white=25e-18), length)
    assert within(np.var(voltage), 25e-18 / (2 * length))
    assert abs(np.mean(voltage)) < 5 * math.sqrt(25e-18 / (2 * length) / len(voltage))


@pytest.mark.parametrize("r_in, r_dac", [(5e3, 1e18), (1e18, 5e3), (5e3, 2.5e3)])
def test_resistor_noise_current(r_in, r_dac):
    # 4kT/R from every resistor, one of each on each side of the virtual ground
    p = parameters(r_in=r_in, r_dac=r_dac, r_source=100.0, temp_c=85)
    _, current = held_samples(p, 5e-9)
    expected = 2 * 4 * 1.380649e-23 * 358.15 * (1 / (r_in + 100) + 1 / r_dac)
    assert within(np.var(current) * 2 * 5e-9, expected)


def test_flicker_spectrum():
    sequence = model.flicker_sequence(np.random.default_rng(7), 2 ** 18, 2.5e-9, 1e-11)
    for low, high in ((16, 4096), (4096, 2 ** 17)):
        assert within(flicker_ratio(sequence, 2.5e-9, 1e-11, low, high), 1.0)
    assert not np.any(model.flicker_sequence(np.random.default_rng(7), 64, 2.5e-9, 0.0))


def test_noise_checks_reject_a_factor_of_two(monkeypatch):
    p = parameters(noise_white=25e-18)
    voltage, _ = held_samples(p, 5e-9)
    sequence = model.flicker_sequence(np.random.default_rng(7), 2 ** 18, 2.5e-9, 1e-11)
    for wrong in (2.0, 0.5):
        assert not within(np.var(voltage * math.sqrt(wrong)), 25e-18 / 1e-8)
        assert not within(flicker_ratio(sequence * math.sqrt(wrong), 2.5e-9, 1e-11, 16, 2 ** 17), 1.0)
    monkeypatch.setattr(model, "BOLTZMANN", 2 * model.BOLTZMANN)
    _, current = held_samples(p, 5e-9)
    assert not within(np.var(current) * 1e-8, 2 * 4 * 1.380649e-23 * 300.15 * 2 / 5e3)


def test_noise_raises_the_state_spread():
    p = parameters(noise_white=(50e-9) ** 2, noise_flicker=(50e-9) ** 2 * 1e5)
    quiet = model.run_slice(p, 300, noise=False, seed=3)
    noisy = model.run_slice(p, 300, noise=True, seed=3)
    again = model.run_slice(p, 300, noise=True, seed=3)
    assert not np.array_equal(quiet.state, noisy.state)
    assert np.array_equal(noisy.state, again.state)


# the hd2 setup
def test_hd2_of_a_second_order_term():
    # at 1 kHz Cf is open: y = Rfb (u/Rin - e G), e = k2 y^2, so HD2 = Rfb G k2 Y / 2
    p = ideal(r_feedback=20e3, k2=0.002)
    record = model.run_open_loop(p, 0.05, frequency=1e3, periods=16)
    fundamental, levels = measure.harmonic_levels(record, 16)
    conductance = 2 / 5e3 + 1 / 20e3
    assert fundamental == pytest.approx(0.2, rel=1e-3)
    assert 10 ** (levels[2] / 20) == pytest.approx(20e3 * conductance * 0.002 * 0.2 / 2, rel=0.02)
    assert levels[3] < -100


def test_second_order_term_shifts_the_output_against_its_sign():
    # the mean of e = k2 y^2 is k2 Y^2 / 2, which the loop turns into -Rfb G k2 Y^2 / 2 at the output
    for k2 in (0.002, -0.002):
        p = ideal(r_feedback=20e3, k2=k2)
        record = model.run_open_loop(p, 0.05, frequency=1e3, periods=16)
        assert np.mean(record) == pytest.approx(-20e3 * (2 / 5e3 + 1 / 20e3) * k2 * 0.2 ** 2 / 2, rel=0.02)


# what the decks print
def test_printed_value():
    assert modelbench.printed("rdac_ohm = 5.082e+03\n", "rdac_ohm") == pytest.approx(5082)
    for log in ("", "rdac_ohm = nan\n", "rdac_ohm = five\n", "rdac_ohm = 1\nrdac_ohm = 2\n"):
        with pytest.raises(modelbench.BenchError):
            modelbench.printed(log, "rdac_ohm")


def test_assembled_deck_takes_the_cells_from_signoff(tmp_path):
    text = decks.assemble(decks.DECKS / "loop.sp", tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("Closed-loop gain")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert ".subckt integrator " in text
    for cell in ("ota.spice", "comparator.spice", "dac.spice", "integrator_rc.spice"):
        assert cell not in text
