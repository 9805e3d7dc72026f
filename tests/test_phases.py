import dataclasses
import json

import numpy as np
import pytest

from jonri import model, modelbench, phases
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


def model_figures(crossings=("tt_bcs_cold_high", "ff_bcs_cold_high"), worst_mv=348.0):
    point = dict(worst_mv=worst_mv, worst_phase_deg=95.0, phases=360, at_runs_mv={"0": 340.0, "180": 345.0},
                 replay_worst_mv=2.4, replay_rms_mv=0.8, decision_misses=0, edges=200,
                 parameters=dataclasses.asdict(parameters()))
    return {"commit": "13614ac", "finished": "2027-01-02 10:00", "points": {crossing: dict(point) for crossing in crossings}}


# the configuration
def test_configuration_has_eight_phases_at_six_crossings():
    corners = phases.phase_corners()
    points = phases.grouped(corners)
    assert sorted(points) == sorted(f"{process}_bcs_cold_{supply}" for process in ("tt", "ff", "sf")
                                    for supply in ("high", "low"))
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
    assert "348.0 at 95 deg" in text
    assert "13614ac" in text and "2027-01-02 10:00" in text


def test_gaps_at_the_shared_phases():
    # model 340 and 345, transistors 353.4 and 349.0: worst against worst, and each phase
    at_worst, least, greatest = phases.gaps({0.0: 340.0, 180.0: 345.0, 90.0: 500.0}, {0.0: 353.4, 180.0: 349.0})
    assert at_worst == pytest.approx(345.0 - 353.4)
    assert (least, greatest) == (pytest.approx(-13.4), pytest.approx(-4.0))
    with pytest.raises(RunError):
        phases.gaps({90.0: 1.0}, {0.0: 1.0})


def test_section_gives_the_gap_and_the_verdict(tmp_path):
    run = fake_run(tmp_path / "run")
    doc = tmp_path / "crossings.rst"
    phases.write(run, 3, model_figures(), doc)
    text = " ".join(doc.read_text().split())
    assert "-8.4" in text and "-13.4 to -4.0" in text
    assert "state_swing is missed" in text
    assert "the transistors reach 353.4 mV at tt_bcs_cold_high, 0 deg" in text
    assert "the model reaches" not in text


def test_verdict_met_only_when_both_are_under_the_limit(tmp_path):
    peaks = {name: 340.0 for name in PEAKS}
    run = fake_run(tmp_path / "a", peaks=peaks)
    assert phases.verdict(run, model_figures(), 350) == ("met", [])
    status, reasons = phases.verdict(run, model_figures(worst_mv=351.0), 350)
    assert status == "missed" and len(reasons) == 2 and "model reaches 351.0 mV" in reasons[0]
    status, reasons = phases.verdict(run, None, 350)
    assert status == "failed"
    figures = model_figures()
    figures["points"]["ff_bcs_cold_high"] = {"error": "aperture.sp failed"}
    assert phases.verdict(run, figures, 350)[0] == "failed"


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
    del figures["points"]["ff_bcs_cold_high"]["at_runs_mv"]["180"]
    (tmp_path / "model.json").write_text(json.dumps(figures))
    with pytest.raises(RunError, match="the peak at 180 deg"):
        phases.read_model(tmp_path, CORNERS)
    figures = model_figures(["tt_bcs_cold_high"])
    (tmp_path / "model.json").write_text(json.dumps(figures))
    with pytest.raises(RunError, match="no figures for ff_bcs_cold_high"):
        phases.read_model(tmp_path, CORNERS)
    figures = model_figures()
    figures["points"]["tt_bcs_cold_high"]["phases"] = 72
    (tmp_path / "model.json").write_text(json.dumps(figures))
    with pytest.raises(RunError, match="fewer than 360"):
        phases.read_model(tmp_path, CORNERS)
    figures = model_figures()
    del figures["commit"]
    (tmp_path / "model.json").write_text(json.dumps(figures))
    with pytest.raises(RunError, match="commit"):
        phases.read_model(tmp_path, CORNERS)
    figures = model_figures()
    figures["points"]["ff_bcs_cold_high"] = {"error": "aperture.sp failed"}
    (tmp_path / "model.json").write_text(json.dumps(figures))
    with pytest.raises(RunError, match="model failed at ff_bcs_cold_high"):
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


def first_edge(p, phase):
    """e and y of the model's own loop at the record's first edge, settled as run_slice settles."""
    angle = np.radians(phase)
    held = model.Loop(p, phases.INPUT_PEAK * np.sin(angle), 0.0, phases.CLOCK_PERIOD, phases.SUBSTEPS)
    x = np.zeros(8)
    x[model.S] = model.dac(p, False)
    x[model.SINE] = 1.0
    x, *_ = held.run(x, False, lambda clock, y: clock >= phases.RESET and y > p.comparator_offset, phases.SETTLE)
    return x[model.E], x[model.Y]


def test_replay_of_the_model_own_record():
    # The model's own closed loop, replayed with its own bits from its own e and y, comes back to its state.
    p = parameters(sampling_delay=0.3e-9, c_dac=100e-15, c_vg=105e-15)
    records = {}
    for phase in (0.0, 135.0):
        record = model.run_slice(p, phases.RECORD_CLOCKS, phases.INPUT_PEAK, phases.INPUT_FREQUENCY,
                                 phases.CLOCK_PERIOD, phases.SUBSTEPS, settle=phases.SETTLE, reset=phases.RESET,
                                 phase=phase)
        e_first, y_first = first_edge(p, phase)
        rises = phases.RECORD_START + phases.CLOCK_PERIOD * np.arange(phases.RECORD_CLOCKS)
        state = record.state[::2 * phases.SUBSTEPS][:phases.RECORD_CLOCKS]
        assert state[0] == pytest.approx(y_first, abs=1e-12)
        records[phase] = modelbench.SliceRecord(rises, state, record.bits, bool(record.q_start), e_first)
    largest, rms, misses, edges = phases.replay_figures(p, records)
    assert edges == 2 * phases.RECORD_CLOCKS
    assert misses == 0
    assert largest < 0.2e-3


def test_split_moves_the_charge_path_out_of_the_virtual_ground():
    p = parameters(sampling_delay=0.5e-9, c_dac=100e-15, c_vg=105e-15)
    moved = phases.split(p, -0.3, 200e-15)
    assert moved.sampling_delay == pytest.approx(0.2e-9)
    assert moved.c_dac == pytest.approx(200e-15) and moved.c_vg == pytest.approx(205e-15)
    assert phases.split(p, -0.6, 0.0).sampling_delay == 0.0


def test_worst_phase():
    assert phases.worst({0.0: 0.30, 5.0: 0.36, 10.0: 0.33}) == (0.36, 5.0)
