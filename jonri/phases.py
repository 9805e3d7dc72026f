"""The state bench over input phases at the bcs cold crossings, and the model over many more phases."""

import argparse
import dataclasses
import json
import pathlib
import sys
import tomllib

import numpy as np
import scipy.optimize

from jonri import blocks, crossings, measure, model, modelbench
from jonri.decks import BenchError, Corner
from jonri.runs import (ROOT, RunError, commit, load_rows, log_lines, number, paragraph, printed, read_values,
                        run_folder, sim_status, simulated, table, wall_time)

CONFIG = ROOT / "sweeps" / "phases.toml"
RUN = ROOT / "build" / "phases"
DOC = ROOT / "doc" / "crossings.rst"
BENCH = "state"
ROW = "state_swing"
HEADING = "Input phase at the bcs cold crossings"
MARK = crossings.PHASE_MARK

# the state bench's record
CLOCK_PERIOD = modelbench.CLOCK_PERIOD
RECORD_START = modelbench.RECORD_START
RECORD_CLOCKS = modelbench.RECORD_CLOCKS
INPUT_PEAK = modelbench.INPUT_PEAK
INPUT_FREQUENCY = modelbench.INPUT_FREQUENCY
SETTLE = round(RECORD_START / CLOCK_PERIOD)
RESET = 3

MODEL_PHASES = 72
SUBSTEPS = 40
SHIFTS_NS = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2]


# the configuration

def phase_corners(path=CONFIG):
    """Every corner of the phase runs as name: (crossing, phase in degrees), in the file's order."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    by_point = {crossings.point(c["process"], c["res"], c["temp"], c["vdd"]): c["name"] for c in crossings.crossings()}
    found = {}
    for corner in corners:
        phase = corner.get("params", {}).get("phase")
        if phase is None:
            raise RunError(f"corner {corner['name']} of {path.name} sets no phase")
        if not corner["res"] == corner["cap"] == corner["hbt"]:
            raise RunError(f"corner {corner['name']} does not move its passives together")
        crossing = by_point.get(crossings.point(corner["process"], corner["res"], corner["temp"], corner["vdd"]))
        if crossing is None:
            raise RunError(f"corner {corner['name']} is at no crossing of sweeps/crossings.toml")
        found[corner["name"]] = (crossing, float(phase))
    if not found:
        raise RunError(f"{path} lists no corners")
    return found


def grouped(corners):
    """Phases of each crossing, in the file's order: {crossing: {phase: corner}}."""
    out = {}
    for name, (crossing, phase) in corners.items():
        if phase in out.setdefault(crossing, {}):
            raise RunError(f"{crossing} has phase {phase:g} twice")
        out[crossing][phase] = name
    return out


# the transistor runs

class Run:
    """One signoff sim run of the phase corners, read back from its folder."""

    def __init__(self, folder, corners):
        self.folder = pathlib.Path(folder)
        self.corners = corners
        self.failures = []
        self.peaks = {}
        self.printed = {}
        reason = sim_status(self.folder)
        if reason:
            self.failures.append(("all", reason))
        self.read_log()
        self.read_values()
        self.read_printed()

    def read_log(self):
        path = self.folder / "sim.log"
        if not path.exists():
            self.failures.append(("all", "sim.log was not written"))
            return
        seen = set()
        for _, where, mismatch, text, failed in log_lines(path, [BENCH]):
            if where not in self.corners or mismatch:
                self.failures.append((where, f"unexpected run in sim.log: {text}"))
                continue
            seen.add(where)
            if failed:
                self.failures.append((where, text))
        for name in self.corners:
            if name not in seen:
                self.failures.append((name, "no line for this run in the signoff log"))

    def read_values(self):
        try:
            records = read_values(self.folder / "signoff" / "spec" / "values.csv")
        except RunError as error:
            self.failures.append(("all", str(error)))
            return
        for row, where, value, _ in records:
            if row != ROW:
                continue
            if where not in self.corners:
                self.failures.append((where, f"{ROW} at a corner that the configuration does not list"))
            elif where in self.peaks:
                self.failures.append((where, f"{ROW} given twice"))
            else:
                self.peaks[where] = value
        for name in self.corners:
            if name not in self.peaks:
                self.failures.append((name, f"no {ROW} figure in values.csv"))

    def read_printed(self):
        for name in self.corners:
            folder = run_folder(self.folder, BENCH, name)
            for figure in ("tau_ns", "dac_delay_ns"):
                try:
                    self.printed[name, figure] = printed(folder, figure)
                except (RunError, OSError) as error:
                    self.failures.append((name, str(error)))

    def worst(self, crossing):
        """The largest peak over the phases of a crossing and its phase, or None when a phase failed."""
        phases = grouped(self.corners)[crossing]
        if any(name not in self.peaks for name in phases.values()):
            return None
        phase = max(phases, key=lambda phase: self.peaks[phases[phase]])
        return self.peaks[phases[phase]], phase


# the model

def header(run_deck):
    """The corner header that signoff wrote at the top of a run's deck, without the phase parameter."""
    lines = []
    for line in pathlib.Path(run_deck).read_text().splitlines():
        if line.strip().lower().startswith(".include cells.spice"):
            return "\n".join(lines) + "\n"
        if not line.lower().replace(" ", "").startswith(".paramphase="):
            lines.append(line)
    raise RunError(f"{run_deck} has no '.include cells.spice' after its header")


def corner_of(run, crossing, name, temp_c):
    """The model bench's Corner at a crossing, from the header and cells of one of its phase runs."""
    source = run_folder(run, BENCH, name)
    folder = pathlib.Path(run) / "model" / crossing
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(source / "run.sp"))
    return Corner(path, source / "cells.spice", folder, temp_c, crossing)


def trajectory(p, phase, clocks=RECORD_CLOCKS, substeps=SUBSTEPS):
    """The model over the state bench's record with the input at PHASE degrees at its start.

    Returns q before the record, the decisions, and y with its times.
    """
    record = model.run_slice(p, clocks, INPUT_PEAK, INPUT_FREQUENCY, CLOCK_PERIOD, substeps, settle=SETTLE,
                             reset=RESET, phase=phase)
    return record.q_start, record.bits, record.time, record.state


def closed_loop(p, phase):
    """Peak |y| of the model over the state bench's record."""
    return float(np.max(np.abs(trajectory(p, phase)[3])))


def sweep(p, count=MODEL_PHASES):
    """Model peaks at COUNT phases evenly over a turn, as {phase: peak}."""
    return {360 * k / count: closed_loop(p, 360 * k / count) for k in range(count)}


def worst(peaks):
    phase = max(peaks, key=peaks.get)
    return peaks[phase], phase


def edges(run, name):
    """Rising edges, state at each, q taken after each, and the first q, from a phase run's record."""
    data = measure.read_wrdata(run_folder(run, BENCH, name) / "state.dat")
    return modelbench.slice_edges(data, RECORD_START, RECORD_CLOCKS, CLOCK_PERIOD)


def replay_errors(p, records):
    """Model minus transistors at every rising edge, replaying their own q.

    RECORDS holds (phase, rises, state, taken, first) for each run.
    """
    out = []
    for phase, rises, state, taken, first in records:
        phase_time = rises[0] - RECORD_START + phase / 360 / INPUT_FREQUENCY
        replayed = model.replay(p, taken, state[0], first, u_peak=INPUT_PEAK, frequency=INPUT_FREQUENCY,
                                clock_period=CLOCK_PERIOD, phase_time=phase_time)
        out.append(np.asarray(replayed)[:len(state)] - state)
    return np.concatenate(out)


def with_delays(p, rise, fall):
    return dataclasses.replace(p, dac_delay_rise=rise, dac_delay_fall=fall)


def fit_delays(p, records, low=0.05e-9, high=1.5e-9, step=0.05e-9):
    """DAC delays for which the replay best matches the transistors, by RMS over every edge of RECORDS.

    A grid finds the basin, then a simplex refines it to a picosecond.
    """
    def rms(delays_ns):
        errors = replay_errors(with_delays(p, delays_ns[0] * 1e-9, delays_ns[1] * 1e-9), records)
        return float(np.sqrt(np.mean(errors ** 2)))

    grid = np.arange(low, high + step / 2, step) * 1e9
    start = min(((rise, fall) for rise in grid for fall in grid), key=rms)
    found = scipy.optimize.minimize(rms, start, method="Nelder-Mead",
                                    options=dict(xatol=1e-3, fatol=1e-6, initial_simplex=[
                                        start, (start[0] + 0.05, start[1]), (start[0], start[1] + 0.05)]))
    rise, fall = (float(value) * 1e-9 for value in found.x)
    errors = replay_errors(with_delays(p, rise, fall), records)
    return rise, fall, float(np.sqrt(np.mean(errors ** 2))), float(np.max(np.abs(errors)))


def analyse(p, records, transistor_phases):
    """Delay fit, the model's phase sweep and its delay sensitivity at one crossing."""
    rise, fall, rms, largest = fit_delays(p, records)
    fitted = with_delays(p, rise, fall)
    peaks = sweep(fitted)
    peak, phase = worst(peaks)
    shifts = {}
    for shift in SHIFTS_NS:
        shifted = worst(sweep(with_delays(p, rise + shift * 1e-9, fall + shift * 1e-9)))
        shifts[f"{shift:+.1f}"] = dict(peak_mv=shifted[0] * 1e3, phase_deg=shifted[1])
    return dict(
        dac_delay_rise_ns=rise * 1e9, dac_delay_fall_ns=fall * 1e9,
        replay_rms_mv=rms * 1e3, replay_worst_mv=largest * 1e3, edges=int(sum(len(r[1]) for r in records)),
        phases=len(peaks), worst_mv=peak * 1e3, worst_phase_deg=phase,
        at_runs_mv={f"{phase:g}": closed_loop(fitted, phase) * 1e3 for phase in transistor_phases},
        shifts=shifts)


def model_run(run, corners):
    """The model at every crossing of the phase runs, into RUN/model.json."""
    run = pathlib.Path(run)
    settings = {c["name"]: c for c in crossings.crossings()}
    result = {"points": {}}
    for crossing, phases in grouped(corners).items():
        first = next(iter(phases.values()))
        corner = corner_of(run, crossing, first, float(settings[crossing]["temp"]))
        p, _ = blocks.parameters(corner)
        records = [(phase, *edges(run, name)) for phase, name in phases.items()]
        found = analyse(p, records, list(phases))
        found["parameters"] = dataclasses.asdict(p)
        result["points"][crossing] = found
        report(crossing, found)
    (run / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def report(crossing, found):
    print(f"{crossing}: DAC delays {found['dac_delay_rise_ns']:.3f} ns rising, {found['dac_delay_fall_ns']:.3f} ns "
          f"falling; replay {found['replay_rms_mv']:.2f} mV RMS, {found['replay_worst_mv']:.2f} mV worst "
          f"over {found['edges']} edges")
    print(f"{crossing}: model worst {found['worst_mv']:.2f} mV at {found['worst_phase_deg']:g} deg "
          f"over {found['phases']} phases")
    for shift, value in found["shifts"].items():
        print(f"{crossing}: delays {shift} ns: worst {value['peak_mv']:.2f} mV at {value['phase_deg']:g} deg")


# the section of doc/crossings.rst

def limit_mv():
    rows = {row["name"]: row for row in load_rows()}
    return rows[ROW]["max"]


def section(run, jobs, found):
    """The section's lines, from a finished transistor run and the model's figures (None when missing)."""
    corners = run.corners
    points = grouped(corners)
    phases = sorted({phase for by_phase in points.values() for phase in by_phase})
    wall, finished = wall_time(run.folder)
    limit = limit_mv()
    netlists = ", ".join(f"{cell} ({kind})" for cell, kind in simulated(run.folder / "signoff" / "netlists").items())

    text = [MARK, "", HEADING, "-" * len(HEADING), ""]
    text += paragraph(
        "A peak over 100 clocks depends on the loop's trajectory, and so on the phase of the input against",
        "the clock. At the three crossings with bcs passives, -20 C and 1.26 V, where the crossing runs",
        f"miss the specification's {limit:g} mV on state_swing, the state bench runs at {len(phases)} input phases. The",
        "phase parameter of benches/state.sp gives the input's phase in degrees at the start of the record,",
        "and the source holds its value at that phase before then. Every other run leaves it at 0.")
    text += paragraph(
        "jonri/phases.py wrote this section from the run of ``make phases`` (``signoff sim`` on",
        f"sweeps/phases.toml) at commit {commit(run.folder)}, which finished on {finished:%Y-%m-%d %H:%M} UTC",
        f"after {wall / 60:.0f} minutes of wall time with {jobs} simulations at a time. The netlists that",
        f"signoff supplied were {netlists or 'not recorded'}. The figures are state_pk_mv in mV.")

    lines = []
    for phase in phases:
        line = [f"{phase:g}"]
        for crossing, by_phase in points.items():
            name = by_phase.get(phase)
            value = run.peaks.get(name) if name else None
            line.append("" if name is None else ("failed" if value is None else f"{value:.1f}"))
        lines.append(line)
    line = ["worst"]
    for crossing in points:
        found_worst = run.worst(crossing)
        line.append("failed" if found_worst is None else f"{found_worst[0]:.1f} at {found_worst[1]:g} deg")
    lines.append(line)
    for figure, heading in (("tau_ns", "tau, largest (ns)"), ("dac_delay_ns", "DAC delay, largest (ns)")):
        line = [heading]
        for by_phase in points.values():
            values = [run.printed.get((name, figure)) for name in by_phase.values()]
            line.append("failed" if None in values else number(max(values)))
        lines.append(line)
    text += table(["phase (deg)"] + list(points), lines)

    if run.failures:
        text += paragraph("These runs and steps gave no figure:")
        text += table(["run", "reason"], [list(failure) for failure in run.failures], [30, 70])

    text += ["Model over the phases", "^" * len("Model over the phases"), ""]
    if found is None:
        text += paragraph("The model has not been run on these records, so it gives no figure here.")
        return text
    text += paragraph(
        "The model (jonri/model.py) takes its parameters at each crossing from the block simulations of",
        "jonri/blocks.py with the corner header of these runs. Its two DAC delays are then fitted to the transistors. The model",
        "replays the transistors' own q and is compared with their state at each rising edge of the",
        f"{len(phases)} runs, and the delays with the smallest RMS difference are kept. With those delays it runs the",
        f"state bench's record at {MODEL_PHASES} phases, {360 / MODEL_PHASES:g} degrees apart. The figures are the model's.")
    text += paragraph(
        "At a single phase the model's peak does not follow the transistors', because one decision near",
        "zero that goes the other way moves the rest of the trajectory. The worst peaks over many phases",
        "are what the two share, so the tables compare those.")
    lines = []
    for crossing in points:
        point = found["points"].get(crossing)
        if point is None:
            lines.append([crossing] + ["failed"] * 6)
            continue
        transistors = run.worst(crossing)
        lines.append([crossing, f"{point['dac_delay_rise_ns']:.3f}, {point['dac_delay_fall_ns']:.3f}",
                      f"{point['replay_rms_mv']:.2f}, {point['replay_worst_mv']:.2f}",
                      f"{point['worst_mv']:.1f} at {point['worst_phase_deg']:g} deg",
                      "failed" if transistors is None else f"{transistors[0]:.1f} at {transistors[1]:g} deg",
                      f"{max(point['at_runs_mv'].values()):.1f}"])
    text += table(["crossing", "DAC delay, rising and falling q (ns)", "replay RMS and worst (mV)",
                   f"model over {MODEL_PHASES} phases (mV)", "transistors over the runs (mV)",
                   "model, worst of the runs' phases (mV)"], lines)
    text += paragraph(
        "Both fitted delays are then moved together, and the worst phase is found again for each shift.",
        "The table gives the model's worst peak and its phase.")
    lines = []
    for shift in SHIFTS_NS:
        key = f"{shift:+.1f}"
        line = [key]
        for crossing in points:
            value = found["points"].get(crossing, {}).get("shifts", {}).get(key)
            line.append("failed" if value is None else f"{value['peak_mv']:.1f} at {value['phase_deg']:g} deg")
        lines.append(line)
    text += table(["delay shift (ns)"] + list(points), lines)
    return text


def write(run, jobs, found, output=DOC):
    """Put the section at the end of OUTPUT, in place of an earlier copy."""
    old = output.read_text().splitlines() if output.exists() else []
    if MARK in old:
        old = old[:old.index(MARK)]
    while old and not old[-1].strip():
        old.pop()
    lines = old + ([""] if old else []) + section(run, jobs, found)
    output.write_text("\n".join(lines).rstrip() + "\n")


def read_model(run, corners):
    """The model's figures of a run, checked for every crossing and shift."""
    path = pathlib.Path(run) / "model.json"
    try:
        found = json.loads(path.read_text())
    except OSError:
        raise RunError(f"{path} was not written: run the model step") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    keys = ("dac_delay_rise_ns", "dac_delay_fall_ns", "replay_rms_mv", "replay_worst_mv", "worst_mv",
            "worst_phase_deg", "at_runs_mv", "shifts")
    for crossing in grouped(corners):
        point = found.get("points", {}).get(crossing)
        if point is None:
            raise RunError(f"{path} has no figures for {crossing}")
        missing = [key for key in keys if key not in point]
        missing += [f"shift {shift:+.1f}" for shift in SHIFTS_NS if f"{shift:+.1f}" not in point.get("shifts", {})]
        if missing:
            raise RunError(f"{path}: {crossing} lacks {', '.join(missing)}")
        if point.get("phases", 0) < MODEL_PHASES:
            raise RunError(f"{path}: {crossing} was swept over {point.get('phases', 0)} phases, "
                           f"fewer than {MODEL_PHASES}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corners", help="print the phase corners for signoff sim --corner")
    command = commands.add_parser("model", help="fit the model's DAC delays and sweep it over the phases")
    command.add_argument("--run", type=pathlib.Path, default=RUN)
    command = commands.add_parser("table", help="write the section of doc/crossings.rst from a finished run")
    command.add_argument("--run", type=pathlib.Path, default=RUN)
    command.add_argument("--jobs", type=int, required=True)
    command.add_argument("--output", type=pathlib.Path, default=DOC)
    args = parser.parse_args(argv)

    try:
        corners = phase_corners(args.config)
        if args.command == "corners":
            print(",".join(corners))
            return 0
        if args.command == "model":
            model_run(args.run, corners)
            return 0
        run = Run(args.run, corners)
        try:
            found = read_model(args.run, corners)
        except RunError as error:
            run.failures.append(("model", str(error)))
            found = None
        write(run, args.jobs, found, args.output)
    except (RunError, BenchError, measure.MeasureError, ValueError, OSError) as error:
        print(f"error: {error}")
        return 1

    for crossing in grouped(corners):
        worst_found = run.worst(crossing)
        print(f"{crossing}: " + ("failed" if worst_found is None else
                                 f"worst {worst_found[0]:.1f} mV at {worst_found[1]:g} deg"))
    print(f"{args.output}: {len(run.failures)} failed runs")

    # The section stands with its failures in it, but the target fails when a run gave no figure.
    return 1 if run.failures else 0


if __name__ == "__main__":
    sys.exit(main())
