import math

import numpy as np
import pytest

from jonri import measure, post


def sine_record(periods=8, points=256, frequency=1e6, amplitude=0.2, second=0.2e-3, closed=True):
    count = periods * points + (1 if closed else 0)
    time = 3e-6 + np.arange(count) / (points * frequency)
    phase = 2 * math.pi * frequency * time
    return time, amplitude * np.sin(phase) + second * np.cos(2 * phase) + 0.6


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# harmonic distortion
@pytest.mark.parametrize("closed", [True, False])
def test_hd2_known_answer(closed):
    time, values = sine_record(closed=closed)
    dbc, amplitude = measure.harmonic_dbc(time, values, 1e6)
    assert dbc == pytest.approx(-60.0, abs=0.01)
    assert amplitude == pytest.approx(0.2, rel=1e-4)


def test_hd2_doubles_with_the_harmonic():
    time, values = sine_record(second=0.4e-3)
    assert measure.harmonic_dbc(time, values, 1e6)[0] == pytest.approx(-53.98, abs=0.01)


def test_hd2_refuses_partial_periods():
    time, values = sine_record()
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(time[:-100], values[:-100], 1e6)


def test_hd2_refuses_uneven_grid():
    time, values = sine_record()
    time = time.copy()
    time[10] += 1e-10
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(time, values, 1e6)


# edges and delays
def clock_wave(period=5e-9, cycles=6, step=1e-12):
    time = np.arange(0, cycles * period, step)
    high = (time % period) < period / 2
    return time, np.where(high, 1.2, 0.0)


def test_edge_delay_known_answer_and_edge():
    time, clock = clock_wave()
    falls = measure.crossings(time, clock, 0.6, "fall")
    rises = measure.crossings(time, clock, 0.6, "rise")
    assert falls[0] == pytest.approx(2.5e-9, abs=2e-12)
    assert rises[0] == pytest.approx(5e-9, abs=2e-12)

    # the signal toggles 0.3 ns after every falling clock edge
    toggles = np.searchsorted(time, falls + 0.3e-9)
    signal = np.zeros_like(time)
    level = -0.2
    last = 0
    for index in toggles:
        signal[last:index] = level
        level = -level
        last = index
    signal[last:] = level
    delays = measure.edge_delays(time, clock, 0.6, "fall", signal, 0.0)
    assert len(delays) == len(falls)
    assert np.allclose(delays, 0.3e-9, atol=2e-12)
    assert np.allclose(measure.edge_delays(time, clock, 0.6, "rise", signal, 0.0), 2.8e-9, atol=2e-12)


@pytest.mark.parametrize("values", [[0.2, 0.5], [0.5, 0.2]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 0.5
    assert measure.worst(values, larger_is_worse=False) == 0.2


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# bitstream
def test_bitstream_sign_and_scale():
    bits = [1, 1, 1, 0] * 10
    assert measure.bitstream_mean(bits) == pytest.approx(0.5)
    assert measure.dc_estimate_mv(bits, 200) == pytest.approx(100.0)
    assert measure.dc_estimate_mv([0, 0, 0, 1] * 10, 200) == pytest.approx(-100.0)


@pytest.mark.parametrize("bits", [[], [0, 1, 2]])
def test_bitstream_refuses_bad_bits(bits):
    with pytest.raises(measure.MeasureError):
        measure.bitstream_mean(bits)


def test_samples_on_the_rising_edge():
    time, clock = clock_wave(cycles=4)
    # data is high from 0.3 ns after each falling edge to 0.3 ns after the next rising edge
    data = np.where(((time - 2.8e-9) % 5e-9) < 2.5e-9, 1.2, 0.0)
    data[time < 2.8e-9] = 0.0
    assert list(measure.sample_at_edges(time, clock, data, 0.6, "rise")) == [1, 1, 1]
    assert list(measure.sample_at_edges(time, clock, data, 0.6, "fall")) == [0, 0, 0, 0]


# post scripts, end to end
def test_post_hd2(tmp_path, capsys):
    time, values = sine_record()
    write(tmp_path / "hd2.dat", ["time", "v(outp)-v(outn)"], [time, values])
    assert post.main(["--dir", str(tmp_path), "hd2"]) == 0
    assert "hd2_dbc = -60.00" in capsys.readouterr().out


def test_post_dc(tmp_path, capsys):
    time, clock = clock_wave(cycles=400, step=50e-12)
    # q takes a new bit 0.3 ns after each falling edge: 0 in every fourth clock, else 1
    cycle = np.floor((time - 2.8e-9) / 5e-9).astype(int)
    q = np.where(cycle % 4 == 3, 0.0, 1.2)
    write(tmp_path / "dc.dat", ["time", "v(clk)", "v(q)"], [time, clock, q])
    assert post.main(["--dir", str(tmp_path), "dc", "--input-mv", "50", "--dac-mv", "200",
                      "--clocks", "399"]) == 0
    out = capsys.readouterr().out

    # 399 rising edges read clocks 0 to 398, of which 99 are zeros
    assert f"u_estimate_mv = {200 * (300 - 99) / 399:.3f}" in out
    assert f"u_error_mv = {200 * (300 - 99) / 399 - 50:.3f}" in out


def test_post_dc_counts_clocks(tmp_path, capsys):
    time, clock = clock_wave(cycles=40, step=50e-12)
    write(tmp_path / "dc.dat", ["time", "v(clk)", "v(q)"], [time, clock, clock])
    assert post.main(["--dir", str(tmp_path), "dc", "--input-mv", "50", "--dac-mv", "200"]) == 1
    assert "expected 400" in capsys.readouterr().out


def test_post_state(tmp_path, capsys):
    time, clock = clock_wave()
    falls = measure.crossings(time, clock, 0.6, "fall")
    plus = np.full_like(time, 0.7)
    for count, fall in enumerate(falls):
        plus[time > fall + (0.4e-9 if count == 2 else 0.25e-9)] = 0.5 if count % 2 == 0 else 0.7
    minus = 1.2 - plus
    write(tmp_path / "state.dat", ["time", "v(clk)", "v(swp)", "v(swn)"], [time, clock, plus, minus])
    assert post.main(["--dir", str(tmp_path), "state"]) == 0
    out = capsys.readouterr().out
    assert "dac_delay_ns = 0.400" in out


def test_post_fails_on_missing_file(tmp_path, capsys):
    assert post.main(["--dir", str(tmp_path), "hd2"]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_post_fails_on_garbled_file(tmp_path, capsys):
    (tmp_path / "dc.dat").write_text("time v(clk) v(q)\n0 0 0\n1e-9 1.2 nonsense\n2e-9 0 0\n")
    assert post.main(["--dir", str(tmp_path), "dc", "--input-mv", "50", "--dac-mv", "200"]) == 1
    assert "line 3" in capsys.readouterr().out


def test_post_fails_without_header(tmp_path, capsys):
    time, values = sine_record()
    write(tmp_path / "hd2.dat", ["0.0", "0.0"], [time, values])
    assert post.main(["--dir", str(tmp_path), "hd2"]) == 1
