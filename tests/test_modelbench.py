import numpy as np
import pytest

from jonri import measure, modelbench


# closed-loop comparison
def test_gain_errors_sign_and_size():
    magnitude, phase = modelbench.gain_errors(2.0 * np.exp(1j * np.pi / 18), 1.0)
    assert magnitude == pytest.approx(6.0206, abs=1e-4)
    assert phase == pytest.approx(10.0, abs=1e-9)
    magnitude, phase = modelbench.gain_errors(1.0, 2.0 * np.exp(1j * np.pi / 18))
    assert magnitude == pytest.approx(-6.0206, abs=1e-4)
    assert phase == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_band_error_takes_the_worst_either_way(order):
    frequency = np.array([1e6, 10e6, 50e6, 100e6])
    transistors = np.ones(4, dtype=complex)
    factors = np.array([1.0, 10 ** (0.1 / 20), 10 ** (-0.4 / 20), 10 ** (0.2 / 20)])
    factors = factors[::order]
    frequency = frequency[::order]
    model = factors * np.exp(1j * np.radians([0.5, -3.0, 1.0, 2.0][::order]))
    worst_db, worst_hz, worst_deg = modelbench.band_error(frequency, model, transistors)
    assert worst_db == pytest.approx(0.4, abs=1e-9)
    assert worst_hz == 50e6
    assert worst_deg == pytest.approx(3.0, abs=1e-9)


# the slice record at its rising edges
def slice_record(period=5e-9, step=10e-12, clocks=110, start=150e-9):
    time = np.arange(0, start + clocks * period, step)
    phase = time % period
    clock = np.clip(np.minimum(phase, period / 2 - phase + 50e-12) / 50e-12, 0, 1) * 1.2
    state = 0.1 * np.sin(2 * np.pi * 3e6 * time)
    # q follows the sign of the state at each rising edge, 0.3 ns after the falling edge
    edges = np.arange(0, time[-1], period)
    bits = (0.1 * np.sin(2 * np.pi * 3e6 * (edges + 25e-12)) > 0).astype(float)
    q = np.zeros(time.size)
    for edge, bit in zip(edges, bits):
        q[time >= edge + period / 2 + 0.3e-9] = 1.2 * bit
    data = {"time": time, "v(clk)": clock, "v(q)": q, "v(outp)": 0.6 + state / 2, "v(outn)": 0.6 - state / 2}
    return data, edges, bits


def test_slice_edges_known_answer():
    data, edges, bits = slice_record()
    rises, state, taken, first = modelbench.slice_edges(data, 150e-9, 100, 5e-9)
    assert len(rises) == 100
    assert rises[0] == pytest.approx(150e-9 + 25e-12, abs=1e-12)
    assert state == pytest.approx(0.1 * np.sin(2 * np.pi * 3e6 * rises), abs=1e-5)
    assert list(taken) == list(bits[30:130].astype(int))
    assert first == bool(bits[29])


def test_slice_edges_refuses_a_short_or_incomplete_record():
    data, _, _ = slice_record(clocks=60)
    with pytest.raises(measure.MeasureError):
        modelbench.slice_edges(data, 150e-9, 100, 5e-9)
    data, _, _ = slice_record()
    del data["v(q)"]
    with pytest.raises(measure.MeasureError):
        modelbench.slice_edges(data, 150e-9, 100, 5e-9)


def test_slice_edges_refuses_a_wrong_clock():
    data, _, _ = slice_record()
    with pytest.raises(measure.MeasureError):
        modelbench.slice_edges(data, 150e-9, 100, 4e-9)


def test_slice_record_reads_the_virtual_ground_at_the_first_edge():
    data, edges, bits = slice_record()
    e = 2e-3 * np.cos(2 * np.pi * 3e6 * data["time"])
    data["v(xdut.vgp)"], data["v(xdut.vgn)"] = 0.55 + e / 2, 0.55 - e / 2
    record = modelbench.slice_record(data, 150e-9, 100, 5e-9)
    rises, state, taken, first = modelbench.slice_edges(data, 150e-9, 100, 5e-9)
    assert np.array_equal(record.rises, rises) and np.array_equal(record.state, state)
    assert list(record.taken) == list(taken) and record.first == first
    assert record.e_first == pytest.approx(2e-3 * np.cos(2 * np.pi * 3e6 * rises[0]), abs=1e-7)
    del data["v(xdut.vgn)"]
    with pytest.raises(measure.MeasureError):
        modelbench.slice_record(data, 150e-9, 100, 5e-9)
