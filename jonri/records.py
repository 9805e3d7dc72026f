"""Long records of the Python model outside CI: the run plan for signoff sim, the DC and mismatch records
that run under it, and doc/records.rst."""

import argparse
import dataclasses
import json
import pathlib
import sys

import numpy as np

from jonri import blocks, corners, crossings, decks, measure, model, modelbench
from jonri.runs import (ROOT, RunError, commit, log_lines, number, paragraph, printed, run_folder,
                        sim_status, table, wall_time)

RUN = ROOT / "build" / "records"
DOC = ROOT / "doc" / "records.rst"
LOCKED = list(corners.load_corners())
STATE_LIMIT_MV = 350
AMPLITUDES = [50, 100, 150, 200, 250, 300]
LINEARITY_CORNERS = ["ss", "ff"]
LINEARITY_SAMPLES = 25
STATE_SAMPLE_CORNERS = ["tt", "ss", "ff"]
STATE_SAMPLES = 8
WORST_SHOWN = 3

# the DC record: transistors and model over 400 clocks at a held input
DC_CORNER = "tt"
DC_INPUT = 0.12
DC_CLOCKS = 400
REPLAY_AIM_MV = 4.0
TRANSFER_AIM = 0.002

# The ff mismatch sample with the largest comparator offset in offset.sp (-8.525 mV of 16 seeds, with
# the latch PMOS at 2/0.4 um, doc/mismatch.rst), run as a transistor record beside the model.
FF_SAMPLE_SEED = 11
SAMPLE_CORNER = "ff"
SAMPLE_CLOCKS = 10000

CLOCK_PERIOD = modelbench.CLOCK_PERIOD
RECORD_START = modelbench.RECORD_START
SETTLE = round(RECORD_START / CLOCK_PERIOD)
RESET = 3

# HD2 gaps are compared where the transistors' HD2 stands within 20 dB of the -60 dBc row, because
# below that the second harmonic of 200 mV is under 20 uV.
HD2_COMPARED_DBC = -80


def points():
    return LOCKED + [corner["name"] for corner in crossings.crossings()]


def transistor_points():
    """Where the state bench runs beside the model: the locked corners and the bcs cold crossings.

    The bcs cold crossings hold the shortest R Cf and the highest state, and the model puts every
    other crossing more than 80 mV under the limit, so the transistors run only there.
    """
    return LOCKED + [name for name in points() if "_bcs_cold_" in name]


def plan():
    """(bench, corners, samples) for the make target, one line each."""
    return [
        ("state_record", points(), 0),
        ("state", transistor_points(), 0),
        ("state_record_samples", STATE_SAMPLE_CORNERS, STATE_SAMPLES),
        ("linearity_record", LINEARITY_CORNERS, LINEARITY_SAMPLES),
        ("dc_record", [DC_CORNER], 0),
        ("state_sample", [SAMPLE_CORNER], 0),
    ]


# the runs under signoff

def dc_figures(transistor_bits, model_bits, dac_level, input_v, errors):
    """The DC transfer of both from their bitstreams, their ratio, and the replay's worst error over the
    first 100 clocks and over the record. ERRORS is model minus transistors at each rising edge."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if len(transistor_bits) != len(model_bits) or errors.size != len(transistor_bits):
        raise measure.MeasureError(f"{len(transistor_bits)} transistor bits, {len(model_bits)} model bits and "
                                   f"{errors.size} replayed edges")
    transistors = measure.dc_estimate_mv(transistor_bits, dac_level * 1e3)
    own = measure.dc_estimate_mv(model_bits, dac_level * 1e3)
    return dict(dc_input_mv=input_v * 1e3, dc_clocks=len(transistor_bits),
                transistor_mean=measure.bitstream_mean(transistor_bits), model_mean=measure.bitstream_mean(model_bits),
                transistor_estimate_mv=transistors, model_estimate_mv=own,
                transistor_transfer=transistors / (input_v * 1e3), model_transfer=own / (input_v * 1e3),
                transfer_ratio=own / transistors,
                replay_error_100_mv=float(np.max(errors[:100])) * 1e3, replay_error_mv=float(np.max(errors)) * 1e3)


def save_parameters(corner, p):
    (corner.folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(p), indent=1) + "\n")


def dc_record(corner, input_v=DC_INPUT, clocks=DC_CLOCKS):
    """The state bench with a DC input and no sine over CLOCKS clocks, replayed through the model from the
    transistors' own y and e, and the model's own closed loop at the same input."""
    p, extra = blocks.parameters(corner)
    blocks.report(p, extra)
    save_parameters(corner, p)
    stop = RECORD_START + clocks * CLOCK_PERIOD
    folder, _ = corner.simulate(modelbench.STATE_DECK, upk="0", udc=f"{input_v:.6g}", tstop=f"{stop:.6g}")
    record = modelbench.slice_record(measure.read_wrdata(folder / "state.dat"), RECORD_START, clocks, CLOCK_PERIOD)
    replay = model.replay_record(p, record.taken, record.state[0], record.first, u_peak=input_v, frequency=0.0,
                                 clock_period=CLOCK_PERIOD, e_start=record.e_first)
    errors = np.asarray(replay.edges)[:len(record.state)] - record.state
    misses = model.decision_misses(p, replay.sampled, record.taken, modelbench.DECISION_MARGIN)
    closed = model.run_slice(p, clocks, u_peak=input_v, frequency=0.0, clock_period=CLOCK_PERIOD, settle=SETTLE,
                             reset=RESET)
    figures = dc_figures(record.taken, closed.bits, blocks.DAC_LEVEL, input_v, errors)
    figures["decision_misses"] = len(misses)
    figures["e_first_mv"] = record.e_first * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def sample_record(corner, seed=FF_SAMPLE_SEED, clocks=SAMPLE_CLOCKS):
    """The state bench under one mismatch sample beside the model with that sample's parameters."""
    sampled = corner.sample(seed)
    p, extra = blocks.parameters(sampled)
    blocks.report(p, extra)
    save_parameters(sampled, p)
    folder, log = sampled.simulate(modelbench.STATE_DECK)
    record = modelbench.slice_record(measure.read_wrdata(folder / "state.dat"), RECORD_START,
                                     modelbench.RECORD_CLOCKS, CLOCK_PERIOD)
    error, misses, _ = modelbench.record_replay(p, record, RECORD_START, CLOCK_PERIOD)
    closed = model.run_slice(p, clocks, u_peak=modelbench.INPUT_PEAK, frequency=modelbench.INPUT_FREQUENCY,
                             clock_period=CLOCK_PERIOD, settle=SETTLE, reset=RESET)
    print(f"sample_seed = {seed}")
    print(f"state_pk_transistor_mv = {decks.printed(log, 'state_pk_mv'):.2f}")
    print(f"replay_error_mv = {error * 1e3:.3f}")
    print(f"decision_misses = {len(misses)}")
    print(f"model_state_pk_100_mv = {model.peak(closed, modelbench.RECORD_CLOCKS) * 1e3:.2f}")
    print(f"model_clocks = {clocks}")
    print(f"model_state_pk_mv = {model.peak(closed) * 1e3:.2f}")


class Bench:
    """The run folders of one bench in the records run, and the lines that signoff printed."""

    def __init__(self, run, bench):
        self.bench = bench
        self.folder = pathlib.Path(run) / bench
        self.failures = []
        problem = sim_status(self.folder)
        if problem:
            self.failures.append(("all", problem))
        if (self.folder / "sim.log").exists():
            for _, where, mismatch, text, failed in log_lines(self.folder / "sim.log", [bench]):
                if failed:
                    self.failures.append((where + (" mismatch" if mismatch else ""), text))
        else:
            self.failures.append(("all", "no sim.log"))

    def figure(self, where, name, sample=None):
        """A printed figure, or None with the failure noted."""
        folder = run_folder(self.folder, self.bench, where, sample)
        try:
            return printed(folder, name)
        except (RunError, OSError) as error:
            self.failures.append((folder.name, str(error)))
            return None


def difference(model_value, transistor_value):
    if model_value is None or transistor_value is None:
        return None
    return model_value - transistor_value


def verdict(value):
    if value is None:
        return "failed"
    return "met" if value <= STATE_LIMIT_MV else "missed"


def state_section(run):
    records = Bench(run, "state_record")
    transistors = Bench(run, "state")
    compared = transistor_points()
    lines, misses, disagree, differences, costs, agreement = [], [], [], [], [], []
    for where in points():
        transistor = transistors.figure(where, "state_pk_mv") if where in compared else None
        short = records.figure(where, "model_state_pk_100_mv")
        quiet = records.figure(where, "model_state_pk_mv")
        noisy = records.figure(where, "model_state_pk_noise_mv")
        band_db = records.figure(where, "band_error_db")
        rise, fall = records.figure(where, "dac_delay_rise_ns"), records.figure(where, "dac_delay_fall_ns")
        delay = None if rise is None or fall is None else max(rise, fall)
        gap = difference(short, transistor)
        cost = difference(noisy, quiet)
        for collection, value in ((differences, gap), (costs, cost), (agreement, band_db)):
            if value is not None:
                collection.append(value)
        if verdict(quiet) != "met" or verdict(noisy) != "met":
            misses.append(where)
        if transistor is not None and verdict(transistor) != verdict(short):
            disagree.append(f"{where} (transistors {transistor:.1f} mV, model {number(short)} mV)")
        lines.append([where, number(records.figure(where, "tau_ns")), number(delay),
                      number(transistor) if transistor is not None else "not run",
                      verdict(transistor) if transistor is not None else "",
                      number(short), verdict(short), number(gap), number(quiet), number(noisy), number(cost),
                      verdict(noisy), number(band_db)])

    text = ["State swing", "-----------", ""]
    text += paragraph(
        "The model runs the slice for 100,000 clocks (500 us) with the state bench's input, a 2 MHz sine of",
        "100 mV differential peak, at each locked corner and at each crossing of doc/crossings.rst. Its",
        "parameters come from the block decks of benches/model at that point in the same run (the OTA",
        "extracted, the rest schematic), and none from a closed loop. The first 100 clocks start as the",
        "state bench's record does, at zero input phase after 30 settling clocks, and are compared with",
        "the state bench in the same run at the locked corners and at the ten bcs, -20 C crossings,",
        "where R Cf is shortest and the state highest. The other 30 crossings have no transistor run",
        "here. The noise is an estimate from .noise (the OTA's white and",
        "flicker terms and 4kTR of the resistors), added as seeded samples, because ngspice has no",
        "periodic noise analysis.")
    if differences:
        text += paragraph(
            f"Over the first 100 clocks the model's peak lies between {min(differences):+.1f} and",
            f"{max(differences):+.1f} mV of the transistors'. A peak over 100 clocks turns on a few",
            "decisions near zero, so this gap is wider than the model's error on the transistors' own",
            f"bits (model_state_replay in CI). Noise adds {min(costs):+.1f} to {max(costs):+.1f} mV to the",
            "peak of the 100,000-clock record. The model's closed-loop gain lies within",
            f"{max(agreement):.3f} dB of the transistors' from 1 to 100 MHz at every point.")
    text += paragraph(
        "Over 100 clocks the transistors and the model give a different verdict on the specification's",
        "350 mV at " + (", ".join(disagree) if disagree else "no point") + ".",
        "Over 100,000 clocks, with or without noise, the model misses at "
        + (", ".join(misses) if misses else "no point") + ".")
    text += table(["point", "tau (ns)", "DAC delay (ns)", "transistors, 100 clocks (mV)", "transistors, 350 mV",
                   "model, 100 clocks (mV)", "model, 350 mV", "model - transistors (mV)",
                   "model, 100k clocks (mV)", "with noise (mV)", "noise cost (mV)", "model 100k, 350 mV",
                   "gain 1 to 100 MHz, error (dB)"], lines)
    return text, records.failures + transistors.failures


def samples_section(run):
    bench = Bench(run, "state_record_samples")
    text = ["Mismatch samples", "----------------", ""]
    text += paragraph(
        f"The model runs the slice for 10,000 clocks under {STATE_SAMPLES} fixed-seed mismatch samples at",
        ", ".join(STATE_SAMPLE_CORNERS) + ". Every block deck runs under the sample, so the OTA's offset and",
        "static terms and the comparator's offset (its fine ramp of benches/model/offset.sp) are the",
        "sample's own. The kit draws mismatch in the order of the instances. The OTA comes first in",
        "the slice and in its own decks, so it gets the same draws in both (tests/test_ota_draws.py",
        "compares its input offset alone and inside the integrator under two seeds). The",
        "comparator follows the OTA and the network in the slice but leads its own deck, so its draws",
        "differ, and a sample here is not the same circuit as that sample of the state bench. These",
        "figures are therefore a spread, with no transistor run beside them.")
    lines = []
    for corner in STATE_SAMPLE_CORNERS:
        for sample in range(1, STATE_SAMPLES + 1):
            lines.append([corner, str(sample), number(bench.figure(corner, "comparator_offset_mv", sample)),
                          number(bench.figure(corner, "offset_mv", sample)),
                          number(bench.figure(corner, "model_state_pk_100_mv", sample)),
                          number(bench.figure(corner, "model_state_pk_mv", sample)),
                          number(bench.figure(corner, "model_state_pk_noise_mv", sample)),
                          verdict(bench.figure(corner, "model_state_pk_noise_mv", sample))])
    text += table(["corner", "sample", "comparator offset (mV)", "OTA offset (mV)", "model, 100 clocks (mV)",
                   "model, 10k clocks (mV)", "with noise (mV)", "350 mV"], lines)
    return text, bench.failures


def linearity_section(run):
    bench = Bench(run, "linearity_record")
    text = ["Linearity", "---------", ""]
    text += paragraph(
        "The hd2 setup (control loop open, DAC resistors at vcm, 20 kOhm across each feedback capacitor,",
        "1 MHz input) is run by the model over 128 periods at output peaks from 50 to 300 mV, for",
        f"{LINEARITY_SAMPLES} mismatch samples at ss and at ff. Its OTA carries the static second- and",
        "third-order terms of a DC sweep of the OTA alone under the same sample. The kit draws its",
        "mismatch in the order of the instances, and the OTA is the only instance of that sweep and the",
        "first of the hd2 testbench, so both see the same OTA (tests/test_ota_draws.py). The hd2",
        "testbench itself runs in the same",
        "command at the same sample and gives the transistors' HD2 and HD3 at its 200 mV output, at",
        "which the model is run again for the comparison. The worst samples are those with the highest",
        "transistor HD2.")
    summary = []
    for corner in LINEARITY_CORNERS:
        samples = []
        for sample in range(1, LINEARITY_SAMPLES + 1):
            values = {name: bench.figure(corner, name, sample) for name in
                      ("transistor_hd2_dbc", "model_hd2_dbc", "transistor_hd3_dbc", "model_hd3_dbc",
                       "gain1_error_db")}
            values.update({f"{order}_{mv}": bench.figure(corner, f"model_{order}_{mv}mv_dbc", sample)
                           for order in ("hd2", "hd3") for mv in AMPLITUDES})
            if all(value is not None for value in values.values()):
                samples.append((sample, values))
        if not samples:
            summary.append([corner, "0", "", "", "", "", ""])
            continue
        compared = [abs(v["model_hd2_dbc"] - v["transistor_hd2_dbc"]) for _, v in samples
                    if v["transistor_hd2_dbc"] > HD2_COMPARED_DBC]
        hd3_gap = [abs(v["model_hd3_dbc"] - v["transistor_hd3_dbc"]) for _, v in samples]
        worst = max(samples, key=lambda item: item[1]["transistor_hd2_dbc"])[1]
        summary.append([corner, str(len(samples)), number(worst["transistor_hd2_dbc"]), number(worst["model_hd2_dbc"]),
                        f"{number(max(compared))} ({len(compared)} samples)" if compared else "none above",
                        number(max(hd3_gap)), number(max(v["gain1_error_db"] for _, v in samples))])

        worst = sorted(samples, key=lambda item: item[1]["transistor_hd2_dbc"], reverse=True)[:WORST_SHOWN]
        lines = []
        for sample, values in worst:
            lines.append([str(sample), number(values["transistor_hd2_dbc"]), number(values["model_hd2_dbc"]),
                          number(values["transistor_hd3_dbc"]), number(values["model_hd3_dbc"])]
                         + [number(values[f"hd2_{mv}"]) for mv in AMPLITUDES]
                         + [number(values[f"hd3_{mv}"]) for mv in AMPLITUDES])
        text += [f".. rubric:: {corner}, the {len(worst)} worst of {len(samples)} samples (dBc)", ""]
        text += table(["sample", "transistors HD2", "model HD2", "transistors HD3", "model HD3"]
                      + [f"model HD2 at {mv} mV" for mv in AMPLITUDES]
                      + [f"model HD3 at {mv} mV" for mv in AMPLITUDES], lines)

    text += [".. rubric:: Model against transistors at 200 mV, every sample", ""]
    text += paragraph(
        f"HD2 is compared where the transistors give more than {HD2_COMPARED_DBC} dBc. Below that the second",
        "harmonic of 200 mV is under 20 uV, and the two can differ by tens of dB.")
    text += table(["corner", "samples", "worst transistor HD2 (dBc)", "model at that sample (dBc)",
                   f"largest HD2 gap above {HD2_COMPARED_DBC} dBc (dB)", "largest HD3 gap (dB)",
                   "largest gain error at 1 MHz (dB)"], summary)
    return text, bench.failures


def dc_section(run):
    bench = Bench(run, "dc_record")
    names = ("transistor_mean", "model_mean", "transistor_estimate_mv", "model_estimate_mv", "transistor_transfer",
             "model_transfer", "transfer_ratio", "replay_error_100_mv", "replay_error_mv", "decision_misses",
             "dc_input_mv", "dc_clocks")
    found = {name: bench.figure(DC_CORNER, name) for name in names}
    step = 2 / DC_CLOCKS * blocks.DAC_LEVEL * 1e3
    text = ["DC record", "---------", ""]
    text += paragraph(
        f"The state bench runs at {DC_CORNER} with a held differential input of {DC_INPUT * 1e3:+g} mV and no sine",
        f"(udc = {DC_INPUT * 1e3:g}m, upk = 0) for 150 ns of settling and {DC_CLOCKS} clocks. The model replays the",
        "transistors' own q from their y and e at the first rising edge, with its parameters from the block",
        f"decks at {DC_CORNER} in the same run, and its own closed loop runs the same {DC_CLOCKS} clocks at the same",
        "input. The DC transfer is the mean of the bitstream as +-1 times the 200 mV DAC level, over the input.",
        f"One decision in {DC_CLOCKS} moves that product by {step:g} mV, {step / (DC_INPUT * 1e3):.2%} of the input,",
        f"so two transfers within {TRANSFER_AIM:.1%} of each other hold the same count of high decisions.")
    lines = [
        ["bitstream mean", number(found["transistor_mean"]), number(found["model_mean"])],
        ["mean times the DAC level (mV)", number(found["transistor_estimate_mv"]), number(found["model_estimate_mv"])],
        ["DC transfer", number(found["transistor_transfer"]), number(found["model_transfer"])],
        ["replayed state, worst error over the first 100 clocks (mV)", "", number(found["replay_error_100_mv"])],
        [f"replayed state, worst error over {DC_CLOCKS} clocks (mV)", "", number(found["replay_error_mv"])],
        ["decisions missed on the replayed state", "", number(found["decision_misses"])],
    ]
    text += table(["figure", "transistors", "model"], lines)
    ratio, replay = found["transfer_ratio"], found["replay_error_mv"]
    if ratio is None or replay is None:
        text += paragraph("The record gave no figure, so neither aim is judged.")
    else:
        text += paragraph(
            f"The model's transfer is {ratio:.5f} times the transistors', {abs(ratio - 1):.2%} apart against an",
            f"aim of {TRANSFER_AIM:.1%}, which is {'met' if abs(ratio - 1) <= TRANSFER_AIM else 'missed'}. The replay's",
            f"worst error over the record is {replay:.2f} mV against an aim of {REPLAY_AIM_MV:g} mV, which is",
            f"{'met' if replay <= REPLAY_AIM_MV else 'missed'}.")
    return text, bench.failures


def sample_section(run):
    bench = Bench(run, "state_sample")
    names = ("comparator_offset_mv", "offset_mv", "state_pk_transistor_mv", "model_state_pk_100_mv", "replay_error_mv",
             "decision_misses", "model_state_pk_mv")
    found = {name: bench.figure(SAMPLE_CORNER, name) for name in names}
    text = [f"Mismatch sample at {SAMPLE_CORNER}", "-" * len(f"Mismatch sample at {SAMPLE_CORNER}"), ""]
    text += paragraph(
        f"The state bench runs once under the {SAMPLE_CORNER} mismatch sample with the largest comparator offset,",
        f"seed {FF_SAMPLE_SEED}, and the model runs beside it with every parameter from the block decks under the",
        "same seed. The model replays the transistors' own q from their y and e at the first edge, and its",
        f"own closed loop runs the state bench's 100 clocks and then {SAMPLE_CLOCKS:,} clocks. The comparator",
        "leads its own deck but follows the OTA and the network in the slice, so the kit draws its mismatch",
        "differently in the two, and the model's comparator offset is that of its own deck.")
    lines = [[SAMPLE_CORNER, str(FF_SAMPLE_SEED)] + [number(found[name]) for name in names]
             + [verdict(found["state_pk_transistor_mv"]), verdict(found["model_state_pk_mv"])]]
    text += table(["corner", "seed", "comparator offset (mV)", "OTA offset (mV)", "transistors, 100 clocks (mV)",
                   "model, 100 clocks (mV)", "replay, worst (mV)", "decisions missed",
                   f"model, {SAMPLE_CLOCKS // 1000}k clocks (mV)", "transistors, 350 mV", "model, 350 mV"], lines)
    return text, bench.failures


def write(run, output):
    wall, finished = wall_time(run)
    text = [f".. Generated by ``python3 -m jonri.records table`` (make records) from the run of "
            f"{finished:%Y-%m-%d %H:%M} UTC, commit {commit(run)}, {wall:.0f} s of wall time. "
            "Edit jonri/records.py, not this file.", "", "Model records", "=============", ""]
    text += paragraph(
        "These records are too long for CI, so the Python model (jonri/model.py) runs them. Every",
        "figure below marked model comes from the model, and every figure marked transistors from",
        "ngspice with the OTA extracted and the rest schematic. The run was ``make records``.")
    state_text, state_failures = state_section(run)
    samples_text, samples_failures = samples_section(run)
    linearity_text, linearity_failures = linearity_section(run)
    dc_text, dc_failures = dc_section(run)
    sample_text, sample_failures = sample_section(run)
    text += state_text + dc_text + samples_text + sample_text + linearity_text
    failures = state_failures + dc_failures + samples_failures + sample_failures + linearity_failures
    text += ["Failed runs", "-----------", ""]
    if failures:
        text += table(["run", "reason"], [[where, reason.replace("\n", " ")] for where, reason in failures])
    else:
        text += paragraph("None: every run gave its figures.")
    output.write_text("\n".join(text).rstrip() + "\n")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan", help="print the runs for the make target")
    command = commands.add_parser("dc", help="the DC record, transistors and model, under signoff")
    command.add_argument("--input-mv", type=float, default=DC_INPUT * 1e3)
    command.add_argument("--clocks", type=int, default=DC_CLOCKS)
    command = commands.add_parser("sample", help="the state bench under one mismatch sample beside the model")
    command.add_argument("--seed", type=int, default=FF_SAMPLE_SEED)
    command.add_argument("--clocks", type=int, default=SAMPLE_CLOCKS)
    command = commands.add_parser("table", help="write doc/records.rst from a finished run")
    command.add_argument("--run", type=pathlib.Path, default=RUN)
    command.add_argument("--output", type=pathlib.Path, default=DOC)
    args = parser.parse_args(argv)

    if args.command == "plan":
        for bench, names, samples in plan():
            print(bench, ",".join(names), samples)
        return 0
    if args.command in ("dc", "sample"):
        try:
            corner = decks.Corner.from_environment()
            if args.command == "dc":
                dc_record(corner, args.input_mv * 1e-3, args.clocks)
            else:
                sample_record(corner, args.seed, args.clocks)
        except (decks.BenchError, measure.MeasureError, ValueError, OSError) as error:
            print(f"error: {error}")
            return 1
        return 0
    try:
        failures = write(args.run, args.output)
    except (RunError, OSError) as error:
        print(f"error: {error}")
        return 1
    print(f"{args.output}: {len(failures)} failed runs")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
