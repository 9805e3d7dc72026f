"""The state bench over input phases at the bcs cold crossings, and the model over a whole turn of phases."""

import argparse
import dataclasses
import datetime
import json
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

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

# The model's run time is set by these counts alone: phases, clocks of each record and sub-steps
# of each half clock.
MODEL_PHASES = 360
SUBSTEPS = 40

# splits of the sampling delay and the charge path, around the parameters at each crossing
SAMPLING_SHIFTS_NS = [-0.4, -0.3, -0.2, -0.1, 0.0]
CHARGE_PATHS_FF = [0, 50, 100, 150, 200, 300]

MODEL_KEYS = ("worst_mv", "worst_phase_deg", "phases", "at_runs_mv", "replay_worst_mv", "replay_rms_mv",
              "decision_misses", "edges", "parameters")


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

    def at_phases(self, crossing):
        """Peaks of a crossing by phase, or None when a phase gave no figure."""
        phases = grouped(self.corners)[crossing]
        if any(name not in self.peaks for name in phases.values()):
            return None
        return {phase: self.peaks[name] for phase, name in phases.items()}

    def worst(self, crossing):
        """The largest peak over the phases of a crossing and its phase, or None when a phase failed."""
        peaks = self.at_phases(crossing)
        return None if peaks is None else worst(peaks)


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


def gaps(model_peaks, transistor_peaks):
    """Model minus transistors at the phases both ran: at their worst peaks, and the least and greatest
    at a single phase."""
    shared = sorted(set(model_peaks) & set(transistor_peaks))
    if not shared:
        raise RunError("the model and the transistors share no phase")
    each = [model_peaks[phase] - transistor_peaks[phase] for phase in shared]
    at_worst = worst({phase: model_peaks[phase] for phase in shared})[0] - \
        worst({phase: transistor_peaks[phase] for phase in shared})[0]
    return at_worst, min(each), max(each)


def record_of(run, name):
    """A phase run's record at its rising edges, with the virtual ground's difference at the first."""
    data = measure.read_wrdata(run_folder(run, BENCH, name) / "state.dat")
    return modelbench.slice_record(data, RECORD_START, RECORD_CLOCKS, CLOCK_PERIOD)


def replayed(p, phase, record):
    """The model driven by a phase run's own q from its own y and e at the first edge."""
    phase_time = record.rises[0] - RECORD_START + phase / 360 / INPUT_FREQUENCY
    return model.replay_record(p, record.taken, record.state[0], record.first, u_peak=INPUT_PEAK,
                               frequency=INPUT_FREQUENCY, clock_period=CLOCK_PERIOD, phase_time=phase_time,
                               e_start=record.e_first)


def replay_figures(p, records):
    """Worst and RMS state error at the rising edges, and the decisions missed beyond the margin, over
    every phase run. RECORDS maps phase to record."""
    errors, misses = [], 0
    for phase, record in records.items():
        replay = replayed(p, phase, record)
        errors.append(np.asarray(replay.edges)[:len(record.state)] - record.state)
        misses += len(model.decision_misses(p, replay.sampled, record.taken, modelbench.DECISION_MARGIN))
    errors = np.concatenate(errors)
    return float(np.max(np.abs(errors))), float(np.sqrt(np.mean(errors ** 2))), misses, int(errors.size)


def analyse(p, records):
    """The model at one crossing: its sweep over a turn, its peaks at the runs' phases and its replay."""
    peaks = sweep(p)
    peak, phase = worst(peaks)
    largest, rms, misses, edges = replay_figures(p, records)
    return dict(worst_mv=peak * 1e3, worst_phase_deg=phase, phases=len(peaks),
                at_runs_mv={f"{run:g}": (peaks[run] if run in peaks else closed_loop(p, run)) * 1e3 for run in records},
                replay_worst_mv=largest * 1e3, replay_rms_mv=rms * 1e3, decision_misses=misses, edges=edges,
                parameters=dataclasses.asdict(p))


def tree():
    """The commit and changed files of the tree that the model runs in, as the make targets record them."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = [line.split()[-1] for line in
                   git("status", "--porcelain", "--", "circuits", "benches", "layout", "signoff", "sweeps",
                       "jonri").splitlines() if line.strip()]
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"the model's commit cannot be read: {error}") from None
    return head + (" with uncommitted changes to " + ", ".join(changed) if changed else "")


def model_run(run, corners):
    """The model at every crossing of the phase runs, into RUN/model.json. A crossing whose block decks or
    records fail is written with its error, and the step fails."""
    run = pathlib.Path(run)
    settings = {c["name"]: c for c in crossings.crossings()}
    result = {"commit": tree(), "points": {}}
    for crossing, phases in grouped(corners).items():
        try:
            first = next(iter(phases.values()))
            corner = corner_of(run, crossing, first, float(settings[crossing]["temp"]))
            p, _ = blocks.parameters(corner)
            records = {phase: record_of(run, name) for phase, name in phases.items()}
            found = analyse(p, records)
        except (BenchError, RunError, measure.MeasureError, ValueError, OSError) as error:
            found = {"error": str(error).splitlines()[0]}
        result["points"][crossing] = found
        report(crossing, found)
    result["finished"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    (run / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def report(crossing, found):
    if "error" in found:
        print(f"{crossing}: failed: {found['error']}")
        return
    p = found["parameters"]
    print(f"{crossing}: sampling delay {p['sampling_delay'] * 1e9:.3f} ns, Cdac {p['c_dac'] * 1e15:.1f} fF, "
          f"DAC delays {p['dac_delay_rise'] * 1e9:.3f} and {p['dac_delay_fall'] * 1e9:.3f} ns")
    print(f"{crossing}: replay {found['replay_rms_mv']:.2f} mV RMS, {found['replay_worst_mv']:.2f} mV worst over "
          f"{found['edges']} edges, {found['decision_misses']} decisions missed")
    print(f"{crossing}: model worst {found['worst_mv']:.2f} mV at {found['worst_phase_deg']:g} deg "
          f"over {found['phases']} phases")


# splits of the sampling delay and the charge path

def split(p, shift_ns, c_dac):
    """P with its sampling delay moved by SHIFT_NS and C_DAC across each DAC resistor in place of its own.

    The network deck counts the charge path in the virtual ground's capacitance, so that moves with it.
    """
    return dataclasses.replace(p, sampling_delay=max(0.0, p.sampling_delay + shift_ns * 1e-9), c_dac=c_dac,
                               c_vg=p.c_vg - p.c_dac + c_dac)


def splits_run(run, corners):
    """The model's worst over a turn of phases for every split, into RUN/splits.json."""
    run = pathlib.Path(run)
    found = read_model(run, corners)
    result = {"commit": tree(), "model_commit": found["commit"], "points": {}}
    for crossing, point in found["points"].items():
        p = model.Parameters(**point["parameters"])
        figures = {}
        for shift in SAMPLING_SHIFTS_NS:
            for c_dac in CHARGE_PATHS_FF:
                peak, phase = worst(sweep(split(p, shift, c_dac * 1e-15)))
                figures[f"{shift:+.1f} {c_dac}"] = dict(peak_mv=peak * 1e3, phase_deg=phase)
                print(f"{crossing}: sampling delay {shift:+.1f} ns, Cdac {c_dac} fF: worst {peak * 1e3:.1f} mV "
                      f"at {phase:g} deg")
        result["points"][crossing] = dict(sampling_delay_ns=p.sampling_delay * 1e9, c_dac_ff=p.c_dac * 1e15,
                                          splits=figures)
    result["finished"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    (run / "splits.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# the section of doc/crossings.rst

def limit_mv():
    rows = {row["name"]: row for row in load_rows()}
    return rows[ROW]["max"]


def verdict(run, found, limit):
    """The row's verdict over the phase runs and the model's turn, with its figures and reasons."""
    points = grouped(run.corners)
    reasons = []
    for crossing in points:
        transistors = run.worst(crossing)
        point = (found or {}).get("points", {}).get(crossing)
        if transistors is None:
            reasons.append(f"a transistor run at {crossing} gave no figure")
        elif transistors[0] > limit:
            reasons.append(f"the transistors reach {transistors[0]:.1f} mV at {crossing}, {transistors[1]:g} deg")
        if point is None or "error" in point:
            reasons.append(f"the model gave no figure at {crossing}")
        elif point["worst_mv"] > limit:
            reasons.append(f"the model reaches {point['worst_mv']:.1f} mV at {crossing}, "
                           f"{point['worst_phase_deg']:g} deg")
    if not reasons:
        return "met", reasons
    failed = any("no figure" in reason for reason in reasons)
    return ("failed" if failed else "missed"), reasons


def section(run, jobs, found):
    """The section's lines, from a finished transistor run and the model's figures (None when missing)."""
    points = grouped(run.corners)
    phases = sorted({phase for by_phase in points.values() for phase in by_phase})
    wall, finished = wall_time(run.folder)
    limit = limit_mv()
    netlists = ", ".join(f"{cell} ({kind})" for cell, kind in simulated(run.folder / "signoff" / "netlists").items())

    text = [MARK, "", HEADING, "-" * len(HEADING), ""]
    text += paragraph(
        "A peak over 100 clocks depends on the loop's trajectory, and so on the phase of the input against",
        "the clock. At the six crossings with bcs passives and -20 C, where R Cf is shortest and the state",
        f"highest, the state bench runs at {len(phases)} input phases at both supplies and is held to the",
        f"specification's {limit:g} mV on state_swing. The phase parameter of benches/state.sp gives the",
        "input's phase in degrees at the start of the record, and the source holds its value at that",
        "phase before then. Every other run leaves it at 0.")
    text += paragraph(
        "jonri/phases.py wrote this section from the run of ``make phases`` (``signoff sim`` on",
        f"sweeps/phases.toml) at commit {commit(run.folder)}, which finished on {finished:%Y-%m-%d %H:%M} UTC",
        f"after {wall / 60:.0f} minutes of wall time with {jobs} simulations at a time. The netlists that",
        f"signoff supplied were {netlists or 'not recorded'}. The figures are state_pk_mv in mV from the",
        "transistors.")

    lines = []
    for phase in phases:
        line = [f"{phase:g}"]
        for by_phase in points.values():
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
        text += paragraph("The model has not been run on these records, so it gives no figure here, and the row",
                          "has no verdict.")
        return text
    text += paragraph(
        "The model (jonri/model.py) takes every parameter at each crossing from the block decks of",
        "jonri/blocks.py under the corner header of these runs, its sampling delay and charge path",
        "included, and nothing is fitted to the transistors. It runs the state bench's record at",
        f"{MODEL_PHASES} phases evenly over a turn, with {SUBSTEPS} steps in each half",
        f"clock. The model's figures come from ``make phases-model`` at {found['commit']}, which finished",
        f"on {found['finished']} UTC.")
    text += paragraph(
        "At a single phase the model's peak need not follow the transistors', because one decision near",
        "zero that goes the other way moves the rest of the trajectory. The gap is therefore given at the",
        "worst of the runs' phases and as its range over them. The replay drives the model with each",
        "run's own q from its y and e at the first edge and compares the state at every rising edge, as",
        "model_state_replay does in CI.")
    lines = []
    for crossing, by_phase in points.items():
        point = found["points"].get(crossing)
        transistors = run.at_phases(crossing)
        if point is None or "error" in point:
            lines.append([crossing, "failed", "failed", "failed", "failed", "failed", "failed"])
            continue
        model_peaks = {float(phase): value for phase, value in point["at_runs_mv"].items()}
        if transistors is None:
            gap, spread = "failed", "failed"
        else:
            at_worst, least, greatest = gaps(model_peaks, transistors)
            gap, spread = f"{at_worst:+.1f}", f"{least:+.1f} to {greatest:+.1f}"
        found_worst = run.worst(crossing)
        if found_worst is None:
            judged = "failed"
        else:
            judged = "met" if max(found_worst[0], point["worst_mv"]) <= limit else "missed"
        lines.append([crossing, "failed" if found_worst is None else f"{found_worst[0]:.1f} at {found_worst[1]:g} deg",
                      f"{point['worst_mv']:.1f} at {point['worst_phase_deg']:g} deg", judged, gap, spread,
                      f"{point['replay_worst_mv']:.2f} ({point['decision_misses']})"])
    text += table(["crossing", f"transistors, {len(phases)} phases (mV)", f"model, {MODEL_PHASES} phases (mV)",
                   f"{limit:g} mV", "model - transistors at the worst (mV)", "model - transistors at each phase (mV)",
                   "replay, worst (mV), and decisions missed"], lines)

    status, reasons = verdict(run, found, limit)
    if status == "met":
        text += paragraph(
            f"state_swing is met at the bcs, -20 C crossings. The transistors stay within {limit:g} mV at",
            f"every phase run, and the model's worst over {MODEL_PHASES} phases is under it at all six.")
    else:
        text += paragraph(f"state_swing is {status} at the bcs, -20 C crossings, because " +
                          "; ".join(reasons[:-1]) + (" and " if len(reasons) > 1 else "") + reasons[-1] + ".")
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
    """The model's figures of a run, checked for every crossing."""
    path = pathlib.Path(run) / "model.json"
    try:
        found = json.loads(path.read_text())
    except OSError:
        raise RunError(f"{path} was not written: run the model step") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    for key in ("commit", "finished"):
        if not isinstance(found.get(key), str):
            raise RunError(f"{path} does not say the model's {key}")
    for crossing, phases in grouped(corners).items():
        point = found.get("points", {}).get(crossing)
        if point is None:
            raise RunError(f"{path} has no figures for {crossing}")
        if "error" in point:
            raise RunError(f"{path}: the model failed at {crossing}: {point['error']}")
        missing = [key for key in MODEL_KEYS if key not in point]
        missing += [f"the peak at {phase:g} deg" for phase in phases if f"{phase:g}" not in point.get("at_runs_mv", {})]
        if missing:
            raise RunError(f"{path}: {crossing} lacks {', '.join(missing)}")
        if point["phases"] < MODEL_PHASES:
            raise RunError(f"{path}: {crossing} was swept over {point['phases']} phases, fewer than {MODEL_PHASES}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corners", help="print the phase corners for signoff sim --corner")
    command = commands.add_parser("model", help="the model at each crossing from its block decks, over a turn of phases")
    command.add_argument("--run", type=pathlib.Path, default=RUN)
    command = commands.add_parser("splits", help="the model's worst phase for splits of sampling delay and charge path")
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
            found = model_run(args.run, corners)
            return 1 if any("error" in point for point in found["points"].values()) else 0
        if args.command == "splits":
            splits_run(args.run, corners)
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

    status, reasons = verdict(run, found, limit_mv())
    for crossing in grouped(corners):
        worst_found = run.worst(crossing)
        print(f"{crossing}: " + ("failed" if worst_found is None else
                                 f"transistors worst {worst_found[0]:.1f} mV at {worst_found[1]:g} deg"))
    print(f"state_swing: {status}" + (f" ({'; '.join(reasons)})" if reasons else ""))
    print(f"{args.output}: {len(run.failures)} failed runs")

    # The section stands with its failures in it, but the target fails when a run gave no figure.
    return 1 if run.failures else 0


if __name__ == "__main__":
    sys.exit(main())
