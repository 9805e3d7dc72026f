"""Long records of the Python model outside CI: the run plan for signoff sim, and doc/records.rst."""

import argparse
import pathlib
import sys

from jonri import corners, crossings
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
    ]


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
    text += state_text + samples_text + linearity_text
    failures = state_failures + samples_failures + linearity_failures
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
    command = commands.add_parser("table", help="write doc/records.rst from a finished run")
    command.add_argument("--run", type=pathlib.Path, default=RUN)
    command.add_argument("--output", type=pathlib.Path, default=DOC)
    args = parser.parse_args(argv)

    if args.command == "plan":
        for bench, names, samples in plan():
            print(bench, ",".join(names), samples)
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
