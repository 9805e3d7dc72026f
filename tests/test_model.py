import math

import numpy as np
import pytest

from jonri import decks, measure, model, modelbench


def parameters(**changes):
    values = dict(corner="test", temp_c=27, a0=200.0, fu_hz=225e6, r_in=5e3, r_dac=5e3, c_f=1.75e-12,
                  c_in=1.4e-12, r_source=0.0)
    values.update(changes)
    return model.Parameters(**values)


# model equations
def test_ideal_integrator_gain():
    p = parameters(a0=1e9, fu_hz=1e15, c_in=0.0)
    gain = model.closed_loop_gain(p, 20e6)
    assert abs(gain) == pytest.approx(1 / (2 * math.pi * 20e6 * 5e3 * 1.75e-12), rel=1e-6)
    assert np.angle(gain, deg=True) == pytest.approx(-90, abs=1e-3)


def test_finite_gain_by_hand():
    # at 20 MHz: y/u = (1/Rin) / (s Cf + (2/R + s (Cin + Cf)) / A)
    p = parameters()
    s = 2j * math.pi * 20e6
    a = 200 / (1 + s * 200 / (2 * math.pi * 225e6))
    expected = (1 / 5e3) / (s * 1.75e-12 + (2 / 5e3 + s * 3.15e-12) / a)
    assert model.closed_loop_gain(p, 20e6) == pytest.approx(expected, rel=1e-9)


def test_loop_balances_dc_input():
    # q high takes the DAC level off, so the bits' mean is u / level with Rin = Rdac
    p = parameters(a0=1e4, fu_hz=2e9, dac_delay_rise=0.4e-9, dac_delay_fall=0.4e-9)
    record = model.run_slice(p, 2000, u_peak=0.05, frequency=0.0)
    assert np.mean(2 * record.bits - 1) == pytest.approx(0.25, abs=0.01)
    negative = model.run_slice(p, 2000, u_peak=-0.05, frequency=0.0)
    assert np.mean(2 * negative.bits - 1) == pytest.approx(-0.25, abs=0.01)


def test_state_peak_of_an_ideal_loop():
    # With no input the state crosses zero just after a rising edge, so it runs on for one clock
    # and a half before the DAC turns it: 1.5 T level / (Rdac Cf).
    p = parameters(a0=1e6, fu_hz=1e12, c_in=0.0)
    record = model.run_slice(p, 200, u_peak=0.0, frequency=0.0)
    step = 0.2 * 5e-9 / (5e3 * 1.75e-12)
    assert model.peak(record) == pytest.approx(1.5 * step, rel=1e-3)


def test_noise_raises_the_state_spread():
    p = parameters(noise_white=(50e-9) ** 2, noise_flicker=(50e-9) ** 2 * 1e5)
    quiet = model.run_slice(p, 300, noise=False, seed=3)
    noisy = model.run_slice(p, 300, noise=True, seed=3)
    again = model.run_slice(p, 300, noise=True, seed=3)
    assert not np.array_equal(quiet.state, noisy.state)
    assert np.array_equal(noisy.state, again.state)


def test_hd2_of_a_second_order_term():
    # at 1 kHz Cf is open: y = Rfb (u/Rin - e G), e = k2 y^2, so HD2 = Rfb G k2 Y / 2
    p = parameters(a0=1e6, fu_hz=1e12, r_feedback=20e3, k2=0.002)
    record = model.run_open_loop(p, 0.05, frequency=1e3, periods=16)
    fundamental, levels = measure.harmonic_levels(record, 16)
    conductance = 2 / 5e3 + 1 / 20e3
    assert fundamental == pytest.approx(0.2, rel=1e-3)
    assert 10 ** (levels[2] / 20) == pytest.approx(20e3 * conductance * 0.002 * 0.2 / 2, rel=0.02)
    assert levels[3] < -100


def test_second_order_term_shifts_the_output_against_its_sign():
    # the mean of e = k2 y^2 is k2 Y^2 / 2, which the loop turns into -Rfb G k2 Y^2 / 2 at the output
    for k2 in (0.002, -0.002):
        p = parameters(a0=1e6, fu_hz=1e12, r_feedback=20e3, k2=k2)
        record = model.run_open_loop(p, 0.05, frequency=1e3, periods=16)
        assert np.mean(record) == pytest.approx(-20e3 * (2 / 5e3 + 1 / 20e3) * k2 * 0.2 ** 2 / 2, rel=0.02)


def test_delay_must_fit_half_a_clock():
    with pytest.raises(ValueError):
        model.run_slice(parameters(dac_delay_rise=3e-9), 10)


# measurements of the block simulations
def test_single_pole_fit():
    frequency = np.logspace(1, 10, 181)
    gain = 180 / (1 + 1j * frequency / 1.2e6)
    a0, fu = modelbench.single_pole(frequency, gain)
    assert a0 == pytest.approx(180, rel=1e-6)
    assert fu == pytest.approx(180 * 1.2e6, rel=0.01)


def test_single_pole_needs_a_pole_and_dc():
    frequency = np.logspace(1, 10, 181)
    with pytest.raises(measure.MeasureError):
        modelbench.single_pole(frequency, 100 * np.ones(frequency.size))
    with pytest.raises(measure.MeasureError):
        modelbench.single_pole(frequency[40:], 180 / (1 + 1j * frequency[40:] / 1.2e6))


def test_input_capacitances():
    frequency = np.logspace(5, 9, 81)
    e = np.ones(frequency.size) * (1 + 0.1j)
    y = 50 / (1 + 1j * frequency / 3e6) * e
    current = 1j * 2 * np.pi * frequency * (1.4e-12 * e + 60e-15 * (e + y)) / 2
    c_gs, c_gd = modelbench.input_capacitances(frequency, e, y, current)
    assert c_gs == pytest.approx(1.4e-12, rel=1e-6)
    assert c_gd == pytest.approx(60e-15, rel=1e-6)


def test_static_terms_keep_their_signs():
    y = np.linspace(-0.3, 0.3, 41)
    for k2, k3 in ((0.02, -0.1), (-0.02, 0.1)):
        e = 1e-4 + y / 200 + k2 * y ** 2 + k3 * y ** 3
        offset, found2, found3 = modelbench.static_terms(e, y, 200)
        assert (offset, found2, found3) == pytest.approx((1e-4, k2, k3), rel=1e-6)


def test_static_terms_refuse_short_or_wrong_sweeps():
    y = np.linspace(-0.05, 0.05, 41)
    with pytest.raises(measure.MeasureError):
        modelbench.static_terms(y / 200, y, 200)
    y = np.linspace(-0.3, 0.3, 41)
    with pytest.raises(measure.MeasureError):
        modelbench.static_terms(y / 50, y, 200)


def test_noise_terms():
    frequency = np.logspace(3, 8, 51)
    density = 16e-18 + 1e-11 / frequency
    found = modelbench.noise_terms(frequency, density)
    assert found["noise_white"] == pytest.approx(16e-18, rel=1e-6)
    assert found["noise_flicker"] == pytest.approx(1e-11, rel=1e-6)
    density[3] = -1e-18
    with pytest.raises(measure.MeasureError):
        modelbench.noise_terms(frequency, density)


def ramp_record(offset, span=16e-3, ramp=40, period=5e-9, start=20e-9, step=20e-12):
    time = np.arange(0, start + 2 * ramp * period + period, step)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    position = np.clip((time - start) / (ramp * period), 0, 2)
    state = np.where(position <= 1, -span / 2 + span * position, span / 2 - span * (position - 1))
    # the decision follows the input at the last rising edge
    held = np.interp(np.floor(time / period) * period, time, state)
    decision = np.where(held > offset, 1.2, 0.0)
    return time, clock, decision, state


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_from_the_ramps(offset):
    time, clock, decision, state = ramp_record(offset)
    middle, hysteresis = modelbench.ramp_thresholds(time, clock, decision, state, 16e-3, 40, 5e-9, 20e-9)
    assert middle == pytest.approx(offset, abs=0.25e-3)
    assert abs(hysteresis) <= 0.5e-3


def test_offset_past_the_ramp_fails():
    time, clock, decision, state = ramp_record(7.5e-3)
    with pytest.raises(measure.MeasureError):
        modelbench.ramp_thresholds(time, clock, decision, state, 16e-3, 40, 5e-9, 20e-9)


def test_offset_that_chatters_fails():
    time, clock, decision, state = ramp_record(0.0)
    decision[(time > 100e-9) & (time < 101e-9)] = 1.2 - decision[(time > 100e-9) & (time < 101e-9)]
    decision[(time > 110e-9) & (time < 115e-9)] = 1.2
    with pytest.raises(measure.MeasureError):
        modelbench.ramp_thresholds(time, clock, decision, state, 16e-3, 40, 5e-9, 20e-9)


def switch_record(rise_delays, fall_delays, period=5e-9, step=10e-12):
    time = np.arange(0, 10 * period, step)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    q = np.zeros(time.size)
    dac = -np.ones(time.size)
    level = False
    rises, falls = list(rise_delays), list(fall_delays)
    for clock_index in range(1, 9):
        edge = clock_index * period + period / 2
        level = not level
        delay = rises.pop(0) if level else falls.pop(0)
        if delay is None:
            break
        q[time >= edge + 0.2e-9] = 1.2 if level else 0.0
        dac[time >= edge + delay] = 1 if level else -1
    return time, clock, q, dac


def test_worst_switch_delay_each_way():
    for rise, fall in (((0.4e-9, 0.5e-9, 0.45e-9, 0.41e-9), (0.3e-9, 0.35e-9, 0.32e-9, 0.31e-9)),
                       ((0.5e-9, 0.4e-9, 0.41e-9, 0.45e-9), (0.35e-9, 0.3e-9, 0.31e-9, 0.32e-9))):
        time, clock, q, dac = switch_record(rise, fall)
        high, low = modelbench.switch_delays(time, clock, q, dac)
        assert high == pytest.approx(0.5e-9, abs=2e-11)
        assert low == pytest.approx(0.35e-9, abs=2e-11)


def test_too_few_switches_fail():
    time, clock, q, dac = switch_record((0.4e-9, None), (0.3e-9,))
    with pytest.raises(measure.MeasureError):
        modelbench.switch_delays(time, clock, q, dac)


# what the decks print
def test_printed_value():
    assert modelbench.printed("rdac_ohm = 5.082e+03\n", "rdac_ohm") == pytest.approx(5082)
    for log in ("", "rdac_ohm = nan\n", "rdac_ohm = five\n", "rdac_ohm = 1\nrdac_ohm = 2\n"):
        with pytest.raises(modelbench.BenchError):
            modelbench.printed(log, "rdac_ohm")


def test_assembled_deck_takes_the_cells_from_signoff(tmp_path):
    text = decks.assemble(decks.DECKS / "loop.sp", tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("Model parameters")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert ".subckt integrator_rc" in text
    for cell in ("ota.spice", "comparator.spice", "dac.spice"):
        assert cell not in text
