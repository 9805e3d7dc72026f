"""Mismatch records outside CI: the sample plan for signoff sim, and doc/mismatch.rst from its runs."""

import argparse
import math
import pathlib
import re
import sys

from jonri.runs import (CONFIG, ROOT, RunError, bench_of, commit, limit_text, load_rows, log_lines, margin, number,
                        own_rows, paragraph, parse_where, printed, read_values, run_errors, run_folder, series,
                        sim_status, simulated, table, wall_time)

RUN = ROOT / "build" / "mismatch"
DOC = ROOT / "doc" / "mismatch.rst"
OFFSET_SECTION = ".. Written by ``python3 -m jonri.offsets"

# (bench, corners, samples at each)
PLAN = [
    ("ota_ac", ["tt", "ss", "ff", "sf", "fs"], 50),
    ("hd2", ["ss", "ff"], 120),
]

# (bench, figure, row whose limit judges it)
FIGURES = [
    ("ota_ac", "gnet_us", "ota_gnet_mismatch"),
    ("ota_ac", "gain_db", "ota_gain"),
    ("hd2", "hd2_dbc", "hd2"),
    ("hd2", "vout_pk_mv", "hd2_swing"),
]

TITLES = {
    "ota_ac": "OTA in the integrator (ota_ac)",
    "hd2": "Second harmonic, loop open (hd2)",
}


def statistics(values):
    """Count, mean, sample standard deviation (n - 1), least and greatest."""
    values = [float(value) for value in values]
    count = len(values)
    if count == 0:
        return {"count": 0, "mean": None, "sigma": None, "min": None, "max": None}
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else None
    return {"count": count, "mean": mean, "sigma": sigma, "min": min(values), "max": max(values)}


def worst(row, samples):
    """The sample with the least margin to the row's limit, as (index, value); the lower index on a tie."""
    if not samples:
        return None, None
    index = min(sorted(samples), key=lambda sample: margin(row, samples[sample]))
    return index, samples[index]


def seed(folder):
    match = re.search(r"^\.option\b.*\bseed=(\d+)", (folder / "run.sp").read_text(), re.MULTILINE)
    return int(match.group(1)) if match else None


class Record:
    """One bench's signoff sim run with mismatch samples, read back from its folder."""

    def __init__(self, folder, bench, corners, samples, rows):
        self.folder = pathlib.Path(folder)
        self.bench = bench
        self.corners = corners
        self.samples = samples
        self.rows = {row["name"]: row for row in rows}
        self.figures = [(figure, self.rows[name]) for name_bench, figure, name in FIGURES if name_bench == bench]
        sampled = [row for row in rows if bench_of(row) == bench and row.get("samples")]
        if len(sampled) != 1:
            raise RunError(f"{bench} has {len(sampled)} rows with samples, expected one")
        self.sampled = sampled[0]
        self.failures = []
        self.values = {}
        self.nominal = {}
        self.seeds = {}
        if not self.folder.is_dir():
            self.failures.append((bench, "all", "", f"{self.folder} is missing"))
            return
        self.read_status()
        self.read_log()
        judged = self.read_judged()
        for corner in corners:
            self.read_nominal(corner)
            for sample in range(1, samples + 1):
                self.read_sample(corner, sample, judged)

    def read_status(self):
        problem = sim_status(self.folder)
        if problem:
            self.failures.append((self.bench, "all", "", problem))

    def read_log(self):
        path = self.folder / "sim.log"
        if not path.exists():
            self.failures.append((self.bench, "all", "", "sim.log is missing"))
            return
        seen = set()
        for _, where, mismatch, text, failed in log_lines(path, [self.bench]):
            corner, settings, _ = parse_where(where)
            if settings:
                continue
            seen.add((corner, mismatch))
            if failed:
                self.failures.append((self.bench, corner, "all" if mismatch else "nominal", text))
        for corner in self.corners:
            for mismatch in (False, True):
                if (corner, mismatch) not in seen:
                    self.failures.append((self.bench, corner, "all" if mismatch else "nominal",
                                          "no line for this run in the signoff log"))

    def read_judged(self):
        """Sample figures of the bench's sampled row from values.csv, by (corner, sample)."""
        judged = {}
        try:
            records = read_values(self.folder / "signoff" / "spec" / "values.csv")
        except RunError as error:
            self.failures.append((self.bench, "all", "", str(error)))
            return judged
        for row, where, value, _ in records:
            corner, settings, sample = parse_where(where)
            if row == self.sampled["name"] and sample is not None and not settings:
                judged[(corner, sample)] = value
        return judged

    def run_folder(self, corner, sample=None):
        return run_folder(self.folder, self.bench, corner, sample)

    def read_figures(self, folder):
        errors = run_errors(folder)
        if errors:
            raise RunError(errors[0])
        return {figure: printed(folder, figure) for figure, _ in self.figures}

    def read_nominal(self, corner):
        try:
            found = self.read_figures(self.run_folder(corner))
        except RunError as error:
            self.failures.append((self.bench, corner, "nominal", str(error)))
            return
        for figure, value in found.items():
            self.nominal[(figure, corner)] = value

    def read_sample(self, corner, sample, judged):
        folder = self.run_folder(corner, sample)
        if not folder.is_dir():
            self.failures.append((self.bench, corner, sample, "no run folder"))
            return
        try:
            found = self.read_figures(folder)
        except RunError as error:
            self.failures.append((self.bench, corner, sample, str(error)))
            return

        # signoff leaves a void run out of values.csv, so its figures count only when it is there
        figure = self.sampled["figure"].split(".")[1]
        if (corner, sample) not in judged:
            self.failures.append((self.bench, corner, sample, f"{self.sampled['name']} has no value in values.csv"))
            return
        if not math.isclose(judged[(corner, sample)], found[figure], rel_tol=1e-6, abs_tol=1e-9):
            self.failures.append((self.bench, corner, sample,
                                  f"values.csv gives {figure} = {judged[(corner, sample)]:g}, the log {found[figure]:g}"))
            return
        self.seeds[(corner, sample)] = seed(folder)
        for figure, value in found.items():
            self.values.setdefault((figure, corner), {})[sample] = value

    def failed(self, corner):
        """Samples at a corner that gave no figures."""
        good = {sample for (_, where), found in self.values.items() if where == corner for sample in found}
        return self.samples - len(good)

    def summary(self, figure, row, corner):
        found = self.values.get((figure, corner), {})
        stats = statistics(found.values())
        index, value = worst(row, found)
        failed = self.failed(corner)
        if index is None:
            verdict = "failed"
        elif margin(row, value) < 0:
            verdict = "missed"
        else:
            verdict = "failed" if failed else "met"
        return stats, index, value, failed, verdict


def own_sampled(benches, path=CONFIG):
    """The configuration's own rows with mismatch samples on BENCHES."""
    return [row for row in own_rows(path) if row.get("samples") and bench_of(row) in benches]


def collect(folder, plan=PLAN):
    rows = load_rows()
    return [Record(pathlib.Path(folder) / bench, bench, corners, samples, rows) for bench, corners, samples in plan]


def netlists(records):
    found = {}
    for record in records:
        found.update(simulated(record.folder / "signoff" / "netlists"))
    return found


def write(folder, records, jobs, output, command):
    folder = pathlib.Path(folder)
    wall, finished = wall_time(folder)
    stamp = f"{finished:%Y-%m-%d %H:%M} UTC, commit {commit(folder)}, {wall:.0f} s of wall time"
    cells = netlists(records)
    drawn = [cell for cell, kind in cells.items() if kind == "extracted"]
    rest = [cell for cell, kind in cells.items() if kind != "extracted"]
    plan = ", and ".join(f"{record.samples} samples of {record.bench} at each of {series(record.corners)}"
                       if len(record.corners) > 1 else f"{record.samples} samples of {record.bench} at {record.corners[0]}"
                       for record in records)
    seeded = all(seed == sample for record in records for (_, sample), seed in record.seeds.items())
    signoff_samples = series(f"{record.sampled['samples']} samples of {record.sampled['figure']}" for record in records)
    own = [f"{row['samples']} samples of {row['figure']} at "
           f"{series(row['corners']) if row.get('corners') else 'each locked corner'} ({row['name']})"
           for row in own_sampled({record.bench for record in records})]

    text = [f".. Generated by ``{command}`` (make mismatch) from the run of {stamp}. "
            "Edit jonri/mismatch.py, not this file.", "",
            "Mismatch records", "================", ""]
    text += paragraph(
        f"Sign-off draws {signoff_samples} at each locked corner"
        + (f", and signoff/jonri.toml adds {series(own)}." if own else "."),
        f"These records take more samples outside CI: {plan}.",
        "Sample n is simulated with seed n at every corner, so a sample can be run again by its number."
        if seeded else "The seeds of the worst HD2 samples are listed below.",
        "Every figure is held to the limit of its row in signoff/jonri.limits.toml.")
    if drawn:
        cells_text = (f"The drawn {'cell' if len(drawn) == 1 else 'cells'} {series(drawn)} "
                      f"{'is' if len(drawn) == 1 else 'are'} simulated as extracted from the layout")
    else:
        cells_text = "No cell is simulated as extracted from a layout"
    text += paragraph(
        f"{cells_text}, and the rest is schematic ({', '.join(f'cell {cell}' for cell in rest) or 'no other cell'},",
        "and the integrator's resistors and capacitors, which the decks place themselves).")
    text += paragraph(
        f"The run was ``make mismatch``. It finished on {finished:%Y-%m-%d %H:%M} UTC at commit",
        f"{commit(folder)} and took {wall:.0f} s of wall time with {jobs} simulations at a time.")
    text += paragraph(
        "In the tables below, nominal is the corner's run without mismatch and sigma is the sample",
        "standard deviation (n - 1). The worst sample is the one with the least margin to the limit,",
        "and a negative margin is a miss. A sample that gave no figures counts as failed, is left out",
        "of the statistics and is listed under Failed runs.")

    for record in records:
        title = TITLES.get(record.bench, record.bench)
        text += [title, "-" * len(title), ""]
        for figure, row in record.figures:
            text += [f".. rubric:: {figure}, held to {row['name']} ({limit_text(row)})", ""]
            lines = []
            for corner in record.corners:
                stats, index, value, failed, verdict = record.summary(figure, row, corner)
                lines.append([corner, number(record.nominal.get((figure, corner))), record.samples, failed,
                              number(stats["mean"]), number(stats["sigma"]), number(stats["min"]),
                              number(stats["max"]), "" if index is None else index, number(value),
                              "" if value is None else number(margin(row, value)), verdict])
            text += table(["corner", "nominal", "samples", "failed", "mean", "sigma", "min", "max",
                           "worst sample", "worst", "margin", "verdict"], lines)

    # worst hd2 samples
    for record in records:
        if record.bench != "hd2":
            continue
        row = next(row for figure, row in record.figures if figure == "hd2_dbc")
        text += ["Worst HD2 samples", "-----------------", ""]
        text += paragraph(
            "The sample with the highest HD2 at each corner, with the seed from its run deck and its",
            "output swing:")
        lines = []
        for corner in record.corners:
            found = record.values.get(("hd2_dbc", corner), {})
            index, value = worst(row, found)
            if index is None:
                lines.append([corner, "failed", "", "", "", ""])
                continue
            swing = record.values.get(("vout_pk_mv", corner), {}).get(index)
            lines.append([corner, index, record.seeds.get((corner, index)) or "not found", number(value),
                          number(margin(row, value)), number(swing)])
        text += table(["corner", "sample", "seed", "hd2_dbc (dBc)", "margin (dB)", "vout_pk_mv (mV)"], lines)

    # failed runs
    text += ["Failed runs", "-----------", ""]
    failures = [failure for record in records for failure in record.failures]
    if failures:
        text += table(["bench", "corner", "sample", "reason"], [list(failure) for failure in failures], [10, 10, 10, 70])
    else:
        text += paragraph("Every run gave its figures.")

    # The comparator offset section is written by jonri.offsets from runs of its own, so it is kept.
    kept = ""
    if output.exists():
        previous = output.read_text()
        marker = previous.find(OFFSET_SECTION)
        if marker >= 0:
            kept = "\n" + previous[marker:]
    output.write_text("\n".join(text).rstrip() + "\n" + kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan", help="print one line per bench: bench, corners, samples")
    command = commands.add_parser("table", help="write the mismatch table from a finished run")
    command.add_argument("--run", type=pathlib.Path, default=RUN)
    command.add_argument("--jobs", type=int, required=True)
    command.add_argument("--output", type=pathlib.Path, default=DOC)
    args = parser.parse_args(argv)

    if args.command == "plan":
        for bench, corners, samples in PLAN:
            print(bench, ",".join(corners), samples)
        return 0

    records = collect(args.run)
    write(args.run, records, args.jobs, args.output, f"python3 -m jonri.mismatch table --jobs {args.jobs}")
    failures = sum(len(record.failures) for record in records)
    missed = sum(record.summary(figure, row, corner)[4] == "missed" for record in records
                 for figure, row in record.figures for corner in record.corners)
    print(f"{args.output}: {missed} figures missed at a corner, {failures} failed runs")

    # The table stands with its failures in it, but the target fails when a run gave no figures.
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
