import numpy as np
import pytest

from jonri import blocks, measure, model

FREQUENCY = np.logspace(6, 9, 61)
OMEGA = 2 * np.pi * FREQUENCY
OTA = dict(gm=3.9e-3, g_out=19e-6, tau_gm=0.11e-9, c_gs=1.4e-12, c_gd=57e-15, c_out=0.49e-12)
NETWORK = dict(r_in=5e3, r_dac=5.08e3, c_f=1.7e-12, c_vg=0.1e-12)


def ota_response(gm=OTA["gm"], **changes):
    p = model.Parameters(corner="test", temp_c=27, **dict(OTA, gm=gm, **changes), **NETWORK)
    y11, y12, y21, y22 = model.ota_admittances(p, FREQUENCY)
    y_load = 1j * OMEGA * 0.546e-12
    return FREQUENCY, y11, y12 * np.ones(FREQUENCY.size), y21, y22, y_load


def network_response(r_in=5e3, r_dac=5.08e3, c_f=1.7e-12, c_vg=0.1e-12, c_out_network=38e-15, r_feedback=np.inf):
    s = 1j * OMEGA
    y_vv = 1 / r_in + 1 / r_dac + 1 / r_feedback + s * (c_vg + c_f)
    y_vu = -1 / r_in * np.ones(FREQUENCY.size)
    y_vo = 1 / r_feedback + s * c_f
    y_oo = 1 / r_feedback + s * (c_out_network + c_f)
    return FREQUENCY, y_vv, y_vu, y_vo, y_oo


# the OTA's two-port
def test_two_port_returns_the_transconductor():
    found = blocks.two_port(*ota_response())
    for name, value in OTA.items():
        assert found[name] == pytest.approx(value, rel=0.02), name
    assert found["c_load"] == pytest.approx(0.546e-12, rel=1e-6)


def test_two_port_with_a_flipped_sign_fails():
    with pytest.raises(measure.MeasureError):
        blocks.two_port(*ota_response(gm=-OTA["gm"]))
    frequency, y11, y12, y21, y22, y_load = ota_response()
    with pytest.raises(measure.MeasureError):
        blocks.two_port(frequency, y11, y12, y21, -y22, y_load)


def test_two_port_refuses_a_leading_transconductance():
    frequency, y11, y12, y21, y22, y_load = ota_response()
    leading = -OTA["gm"] * (1 + 1j * OMEGA * 0.1e-9) + 1j * OMEGA * OTA["c_gd"]
    with pytest.raises(measure.MeasureError):
        blocks.two_port(frequency, y11, y12, leading, y22, y_load)


def test_two_port_refuses_a_pole_inside_the_band():
    # a pole at 50 MHz takes a fifth off Re Y21 by 100 MHz, which one tau cannot follow
    with pytest.raises(measure.MeasureError):
        blocks.two_port(*ota_response(tau_gm=1 / (2 * np.pi * 50e6)))


def test_two_port_needs_a_low_start():
    frequency, *columns = ota_response()
    with pytest.raises(measure.MeasureError):
        blocks.two_port(frequency[20:], *(column[20:] for column in columns))


# the passive network
def test_passives_return_the_network():
    found = blocks.passives(*network_response())
    for name, value in dict(NETWORK, c_out_network=38e-15).items():
        assert found[name] == pytest.approx(value, rel=1e-9), name
    assert "r_feedback" not in found


def test_passives_of_the_hd2_setup():
    found = blocks.passives(*network_response(r_feedback=20e3), feedback_resistor=True)
    assert found["r_feedback"] == pytest.approx(20e3, rel=1e-9)
    assert found["r_dac"] == pytest.approx(5.08e3, rel=1e-9)


def test_passives_with_a_flipped_sign_fail():
    for changes in (dict(r_in=-5e3), dict(c_f=-1.7e-12), dict(c_out_network=-38e-15)):
        with pytest.raises(measure.MeasureError):
            blocks.passives(*network_response(**changes))


def test_passives_refuse_a_resistor_across_cf_where_there_is_none():
    with pytest.raises(measure.MeasureError):
        blocks.passives(*network_response(r_feedback=20e3))
    with pytest.raises(measure.MeasureError):
        blocks.passives(*network_response(), feedback_resistor=True)


# static terms, noise and DAC delays
def test_static_terms_keep_their_signs():
    y = np.linspace(-0.4, 0.4, 81)
    for k2, k3, k5 in ((0.02, -0.1, 0.07), (-0.02, 0.1, -0.07)):
        e = 1e-4 + y / 200 + k2 * y ** 2 + k3 * y ** 3 + k5 * y ** 5
        found, dc_gain = blocks.static_terms(e, y, 210)
        assert [found[name] for name in ("offset", "k2", "k3", "k5")] == pytest.approx([1e-4, k2, k3, k5], rel=1e-6)
        assert found["k4"] == pytest.approx(0, abs=1e-9)
        assert dc_gain == pytest.approx(200, rel=1e-6)


def test_static_terms_refuse_short_or_wrong_sweeps():
    y = np.linspace(-0.05, 0.05, 41)
    with pytest.raises(measure.MeasureError):
        blocks.static_terms(y / 200, y, 200)
    y = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(measure.MeasureError):
        blocks.static_terms(y / 50, y, 200)
    with pytest.raises(measure.MeasureError):
        blocks.static_terms(-y / 200, y, 200)


def test_noise_terms():
    frequency = np.logspace(3, 8, 51)
    density = 16e-18 + 1e-11 / frequency
    found = blocks.noise_terms(frequency, density)
    assert found["noise_white"] == pytest.approx(16e-18, rel=1e-6)
    assert found["noise_flicker"] == pytest.approx(1e-11, rel=1e-6)
    density[3] = -1e-18
    with pytest.raises(measure.MeasureError):
        blocks.noise_terms(frequency, density)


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
        high, low = blocks.switch_delays(time, clock, q, dac)
        assert high == pytest.approx(0.5e-9, abs=2e-11)
        assert low == pytest.approx(0.35e-9, abs=2e-11)


def test_too_few_switches_fail():
    time, clock, q, dac = switch_record((0.4e-9, None), (0.3e-9,))
    with pytest.raises(measure.MeasureError):
        blocks.switch_delays(time, clock, q, dac)


# bench output that is missing or garbled
class WrittenCorner:
    """A corner whose decks 'ran' and left the given files in their folders."""

    def __init__(self, folder, files):
        self.folder, self.files = folder, files

    def simulate(self, deck):
        folder = self.folder / deck.stem
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in self.files.items():
            (folder / name).write_text(text)
        return folder, ""


def two_port_files(rows=None):
    frequency, y11, y12, y21, y22, y_load = ota_response()
    rows = rows if rows is not None else slice(None)

    def table(columns):
        names = " ".join(["frequency"] + [f"{name}_{part}" for name in columns for part in ("re", "im")])
        lines = [names]
        for index in range(FREQUENCY.size)[rows]:
            values = [frequency[index]] + [f(columns[name][index]) for name in columns for f in (np.real, np.imag)]
            lines.append(" ".join(f"{value:.12e}" for value in values))
        return "\n".join(lines) + "\n"

    return {"ota_inputs.dat": table(dict(y11=y11, y21=y21)),
            "ota_outputs.dat": table(dict(y12=y12, y22=y22, yload=y_load))}


def test_ota_deck_output_read_back(tmp_path):
    found = blocks.ota(WrittenCorner(tmp_path, two_port_files()))
    assert found["gm"] == pytest.approx(OTA["gm"], rel=1e-6)


def test_missing_or_garbled_ota_output_fails(tmp_path):
    files = two_port_files()
    del files["ota_outputs.dat"]
    with pytest.raises(measure.MeasureError):
        blocks.ota(WrittenCorner(tmp_path / "missing", files))

    files = two_port_files()
    files["ota_inputs.dat"] = files["ota_inputs.dat"].replace("e-03", "e-O3", 1)
    with pytest.raises(measure.MeasureError):
        blocks.ota(WrittenCorner(tmp_path / "garbled", files))

    files = two_port_files()
    files["ota_outputs.dat"] = two_port_files(rows=slice(0, 30))["ota_outputs.dat"]
    with pytest.raises(measure.MeasureError):
        blocks.ota(WrittenCorner(tmp_path / "short", files))


# comparator sampling instant
def aperture_text(tarrive, flip, period=5e-9, step=5e-12):
    """An aperture record whose decision is high when the step arrives before FLIP after the clock port's edge."""
    time = np.arange(1.2 * period, 1.98 * period, step)
    edge = 1.5 * period
    clock = np.clip((time - edge) / 50e-12, 0, 1) * 1.2
    start = edge + tarrive
    difference = np.where(time < start, -0.01, 0.01 - 0.02 * np.exp(-(time - start) / 50e-12))
    arrival = start + 50e-12 * np.log(2) - (edge + 25e-12)
    decision = np.where(time < edge + 0.7e-9, 1.2, 1.2 if arrival < flip else 0.0)
    lines = ["time v(clk) v(d) v(outp) v(outn)"]
    lines += [f"{row[0]:.12e} {row[1]:.9e} {row[2]:.9e} {row[3]:.9e} {row[4]:.9e}"
              for row in zip(time, clock, decision, 0.6 + difference / 2, 0.6 - difference / 2)]
    return "\n".join(lines) + "\n"


class ApertureCorner:
    """A corner whose aperture runs leave synthetic records, garbled or missing from run SPOIL on."""

    def __init__(self, folder, flip, spoil=None, how="garbled"):
        self.folder, self.flip, self.spoil, self.how, self.runs = folder, flip, spoil, how, 0

    def simulate(self, deck, tarrive):
        folder = self.folder / deck.stem
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "aperture.dat"
        path.unlink(missing_ok=True)
        text = aperture_text(float(tarrive), self.flip)
        self.runs += 1
        if self.spoil is not None and self.runs >= self.spoil:
            if self.how == "missing":
                return folder, ""
            text = text.replace("e-09", "e-O9", 1) if self.how == "garbled" else "\n".join(text.splitlines()[:2])
        path.write_text(text)
        return folder, ""


@pytest.mark.parametrize("flip", [0.3137e-9, 0.6e-9, 1.2e-9])
def test_aperture_finds_a_known_flip(tmp_path, flip):
    corner = ApertureCorner(tmp_path, flip)
    found = blocks.aperture(corner)
    assert found == pytest.approx(flip, abs=3e-12)
    assert corner.runs == blocks.APERTURE_STEPS + 2


@pytest.mark.parametrize("how", ["garbled", "missing", "short"])
@pytest.mark.parametrize("spoil", [1, 5])
def test_aperture_fails_on_a_spoiled_record(tmp_path, how, spoil):
    with pytest.raises(measure.MeasureError):
        blocks.aperture(ApertureCorner(tmp_path, 0.5e-9, spoil, how))


def test_aperture_fails_without_a_flip_in_the_bracket(tmp_path):
    for flip in (-1e-9, 3e-9):
        with pytest.raises(measure.MeasureError):
            blocks.aperture(ApertureCorner(tmp_path / f"{flip:g}", flip))


def test_aperture_reading_refuses_a_stale_first_decision():
    lines = aperture_text(0.2e-9, 0.5e-9).splitlines()
    names, rows = lines[0].split(), [[float(value) for value in line.split()] for line in lines[1:]]
    data = {name: np.array([row[index] for row in rows]) for index, name in enumerate(names)}
    assert blocks.aperture_reading(data) == (pytest.approx(0.2e-9 + 50e-12 * np.log(2) - 25e-12, abs=1e-13), True)
    data["v(d)"] = np.where(data["time"] < 8.3e-9, 0.0, data["v(d)"])
    with pytest.raises(measure.MeasureError):
        blocks.aperture_reading(data)


# charge path across the DAC resistors
def test_charge_path_is_the_step_charge_beyond_the_resistor():
    # through the switch's 100 Ohm, Cdac shows as Cdac (Rdac / (Ron + Rdac))^2 to the first order in s
    s = 1j * OMEGA
    y_vs = -1 / (100 + 4.98e3 / (1 + s * 4.98e3 * 0.1e-12))
    found = blocks.charge_path(FREQUENCY, y_vs, 5.08e3)
    assert found == pytest.approx(0.1e-12 * (4.98 / 5.08) ** 2, rel=1e-3)


def test_charge_path_refuses_a_wrong_drive():
    s = 1j * OMEGA
    y_vs = -(1 / 5.08e3 + s * 0.1e-12)
    with pytest.raises(measure.MeasureError):
        blocks.charge_path(FREQUENCY, -y_vs, 5.08e3)
    with pytest.raises(measure.MeasureError):
        blocks.charge_path(FREQUENCY, y_vs, 4.5e3)
