import json

import numpy as np
import pytest

from jonri import model, phases
from jonri.runs import RunError

CORNERS = {"tt_bcs_cold_high_000": ("tt_bcs_cold_high", 0.0), "tt_bcs_cold_high_180": ("tt_bcs_cold_high", 180.0),
           "ff_bcs_cold_high_000": ("ff_bcs_cold_high", 0.0), "ff_bcs_cold_high_180": ("ff_bcs_cold_high", 180.0)}
PEAKS = {"tt_bcs_cold_high_000": 353.4, "tt_bcs_cold_high_180": 349.0,
         "ff_bcs_cold_high_000": 351.2, "ff_bcs_cold_high_180": 356.1}


def fake_run(tmp_path, status="0", peaks=PEAKS, log=None, printed=None):
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "status").write_text(status + "\n")
    (tmp_path / "commit").write_text("8795d7d\n")
    (tmp_path / "wall_s").write_text("2400\n")
    if log is None:
        log = "".join(f"state {name}: tau_ns=5.62, state_pk_mv={value}, dac_delay_ns=0.4\n" for name, value in peaks.items())
    (tmp_path / "sim.log").write_text(log)
    spec = tmp_path / "signoff" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"state_swing,{name},{value},mV,schematic" for name, value in peaks.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for name in CORNERS:
        folder = spec / "state" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text((printed or "tau_ns = 5.62\n"))
        (folder / "post.log").write_text("dac_delay_ns = 0.401\n")
    return phases.Run(tmp_path, CORNERS)


def model_figures(crossings=("tt_bcs_cold_high", "ff_bcs_cold_high")):
    shifts = {f"{shift:+.1f}": {"peak_mv": 350 + 30 * shift, "phase_deg": 90.0} for shift in phases.SHIFTS_NS}
    point = dict(dac_delay_rise_ns=0.41, dac_delay_fall_ns=0.39, replay_rms_mv=1.2, replay_worst_mv=3.4, edges=200,
                 phases=72, worst_mv=352.0, worst_phase_deg=95.0, at_runs_mv={"0": 340.0, "180": 345.0}, shifts=shifts)
    return {"points": {crossing: dict(point) for crossing in crossings}}


# the configuration
def test_configuration_has_eight_phases_at_three_crossings():
    corners = phases.phase_corners()
    points = phases.grouped(corners)
    assert sorted(points) == ["ff_bcs_cold_high", "sf_bcs_cold_high", "tt_bcs_cold_high"]
    for by_phase in points.values():
        assert sorted(by_phase) == [45.0 * k for k in range(8)]


def test_corner_without_phase_or_crossing(tmp_path):
    path = tmp_path / "phases.toml"
    path.write_text('corner = [{name = "a", process = "tt", vdd = 1.26, temp = -20, res = "bcs", cap = "bcs", hbt = "bcs"}]\n')
    with pytest.raises(RunError, match="sets no phase"):
        phases.phase_corners(path)
    path.write_text('corner = [{name = "a", process = "tt", vdd = 1.2, temp = -20, res = "bcs", cap = "bcs", '
                    'hbt = "bcs", params = {phase = 0}}]\n')
    with pytest.raises(RunError, match="no crossing"):
        phases.phase_corners(path)


# the transistor runs
def test_peaks_and_worst_phase(tmp_path):
    run = fake_run(tmp_path)
    assert run.failures == []
    assert run.worst("tt_bcs_cold_high") == (353.4, 0.0)
    assert run.worst("ff_bcs_cold_high") == (356.1, 180.0)
    assert run.printed["ff_bcs_cold_high_180", "dac_delay_ns"] == 0.401


def test_missing_run_fails(tmp_path):
    peaks = dict(PEAKS)
    del peaks["ff_bcs_cold_high_180"]
    run = fake_run(tmp_path, peaks=peaks)
    reasons = [reason for name, reason in run.failures if name == "ff_bcs_cold_high_180"]
    assert any("no line" in reason for reason in reasons)
    assert any("no state_swing" in reason for reason in reasons)
    assert run.worst("ff_bcs_cold_high") is None


def test_garbled_value_fails(tmp_path):
    peaks = dict(PEAKS, tt_bcs_cold_high_180="lots")
    run = fake_run(tmp_path, peaks=peaks)
    assert run.failures and run.peaks == {}


def test_failed_line_and_status_fail(tmp_path):
    log = "".join(f"state {name}: state_pk_mv={value}\n" for name, value in PEAKS.items() if name != "tt_bcs_cold_high_000")
    log += "state tt_bcs_cold_high_000: ngspice: Error: timestep too small\n"
    run = fake_run(tmp_path, status="2", log=log)
    assert ("tt_bcs_cold_high_000", "ngspice: Error: timestep too small") in run.failures
    assert any("exit status 2" in reason for _, reason in run.failures)


def test_unprinted_figure_fails(tmp_path):
    run = fake_run(tmp_path, printed="state_pk_mv = 353.4\n")
    assert any("tau_ns" in reason for _, reason in run.failures)


# the section
def test_section_replaces_its_earlier_copy(tmp_path):
    run = fake_run(tmp_path / "run")
    doc = tmp_path / "crossings.rst"
    doc.write_text("Crossing runs\n=============\n\nEarlier text.\n")
    phases.write(run, 3, model_figures(), doc)
    phases.write(run, 3, model_figures(), doc)
    text = doc.read_text()
    assert text.startswith("Crossing runs\n=============\n\nEarlier text.\n\n" + phases.MARK)
    assert text.count(phases.HEADING) == 1
    assert "353.4 at 0 deg" in text and "356.1 at 180 deg" in text
    assert "352.0 at 95 deg" in text


def test_section_shows_failed_runs(tmp_path):
    peaks = dict(PEAKS)
    del peaks["tt_bcs_cold_high_180"]
    run = fake_run(tmp_path / "run", peaks=peaks)
    doc = tmp_path / "crossings.rst"
    phases.write(run, 3, None, doc)
    text = doc.read_text()
    assert "failed" in text and "no state_swing figure" in text
    assert "has not been run" in text


def test_table_command_fails_on_missing_model(tmp_path, monkeypatch):
    fake_run(tmp_path / "run")
    monkeypatch.setattr(phases, "phase_corners", lambda path: CORNERS)
    doc = tmp_path / "crossings.rst"
    assert phases.main(["table", "--run", str(tmp_path / "run"), "--jobs", "3", "--output", str(doc)]) == 1
    (tmp_path / "run" / "model.json").write_text(json.dumps(model_figures()))
    assert phases.main(["table", "--run", str(tmp_path / "run"), "--jobs", "3", "--output", str(doc)]) == 0


def test_model_figures_are_checked(tmp_path):
    (tmp_path / "model.json").write_text("{not json")
    with pytest.raises(RunError, match="not JSON"):
        phases.read_model(tmp_path, CORNERS)
    figures = model_figures()
    del figures["points"]["ff_bcs_cold_high"]["shifts"]["-0.3"]
    (tmp_path / "model.json").write_text(json.dumps(figures))
    with pytest.raises(RunError, match="shift -0.3"):
        phases.read_model(tmp_path, CORNERS)
    figures = model_figures(["tt_bcs_cold_high"])
    (tmp_path / "model.json").write_text(json.dumps(figures))
    with pytest.raises(RunError, match="no figures for ff_bcs_cold_high"):
        phases.read_model(tmp_path, CORNERS)


def test_header_drops_the_phase(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib models.lib mos_tt\n.param phase=45.0\n.param vdd=1.26\n.include cells.spice\nXdut\n")
    assert phases.header(deck) == "* run at tt\n.lib models.lib mos_tt\n.param vdd=1.26\n"
    deck.write_text("* run at tt\n.param vdd=1.26\n")
    with pytest.raises(RunError):
        phases.header(deck)


# the model
def parameters(**changes):
    # tt-like OTA with the passives of bcs at -20 C (tau 5.6 ns)
    values = dict(corner="test", temp_c=-20, gm=4e-3, g_out=20e-6, tau_gm=0.15e-9, c_gs=1.3e-12, c_gd=60e-15,
                  c_out=0.2e-12, r_in=3.68e3, r_dac=3.9e3, c_f=1.53e-12, c_vg=5e-15, c_load=0.55e-12,
                  dac_delay_rise=0.4e-9, dac_delay_fall=0.4e-9)
    values.update(changes)
    return model.Parameters(**values)


def test_zero_phase_is_the_model_bench_record():
    p = parameters()
    record = model.run_slice(p, phases.RECORD_CLOCKS, u_peak=phases.INPUT_PEAK, frequency=phases.INPUT_FREQUENCY,
                             settle=phases.SETTLE, substeps=phases.SUBSTEPS)
    assert phases.closed_loop(p, 0) == pytest.approx(model.peak(record), abs=1e-9)


def test_input_holds_its_starting_value():
    # A near-ideal OTA without the DAC ramps at u/tau, with u held at 100 mV for 90 degrees.
    p = parameters(dac_level=0.0, gm=4.0, g_out=4e-5, c_gd=0.0)
    _, _, times, states = phases.trajectory(p, 90, clocks=1)
    slope = (states[-1] - states[0]) / (times[-1] - times[0])
    assert slope == pytest.approx(0.1 / (p.r_in + p.r_source) / p.c_f, rel=0.01)


def test_delay_fit_finds_the_delays_that_made_the_record():
    truth = parameters(dac_delay_rise=0.45e-9, dac_delay_fall=0.35e-9)
    records = []
    for phase in (0, 135):
        q, bits, _, states = phases.trajectory(truth, phase)
        edges = states[::2 * phases.SUBSTEPS][:phases.RECORD_CLOCKS]
        rises = phases.RECORD_START + phases.CLOCK_PERIOD * np.arange(phases.RECORD_CLOCKS)
        records.append((phase, rises, edges, bits, q))
    rise, fall, rms, _ = phases.fit_delays(parameters(), records, low=0.3e-9, high=0.5e-9, step=0.1e-9)
    assert rise == pytest.approx(0.45e-9, abs=5e-12)
    assert fall == pytest.approx(0.35e-9, abs=5e-12)
    assert rms < 1e-3


def test_worst_phase():
    assert phases.worst({0.0: 0.30, 5.0: 0.36, 10.0: 0.33}) == (0.36, 5.0)
