"""Crossing runs outside CI: the corner list for signoff sim, and doc/crossings.rst from its run."""

import argparse
import pathlib
import sys
import tomllib

from jonri.runs import (LIMITS, ROOT, RunError, bench_of, commit, label, limit_text, load_rows, log_lines,
                        margin, number, paragraph, parse_where, printed, read_values, simulated, table,
                        wall_time)

CONFIG = ROOT / "sweeps" / "crossings.toml"
RUN = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]

# Rows whose bench is left out of the crossing runs, and why
LEFT_OUT = {
    "dc": "the dc bench takes about five minutes a run and the specification states its rows at "
          "typical, while state_swing shows the slice working at every crossing",
    "model": "the model's own runs at the crossings, with its agreement at 20 MHz, are recorded in "
             "doc/records.rst (make records)",
}

# Figures printed by the benches that no row judges: (bench, name, heading)
UNJUDGED = [
    ("comparator", "delay_ns", "delay at 1 mV (ns)"),
    ("comparator", "delay_10mv_ns", "delay at 10 mV (ns)"),
    ("comparator", "delay_100mv_ns", "delay at 100 mV (ns)"),
    ("comparator", "slack_ns", "slack to the falling edge (ns)"),
    ("comparator", "signs_wrong", "wrong decisions at +-1, 10, 100 mV"),
    ("comparator", "idd_ua", "supply, toggling (uA)"),
    ("comparator", "kickback_mv", "kickback (mV)"),
    ("state", "tau_ns", "state tau (ns)"),
    ("state", "dac_delay_ns", "state DAC delay (ns)"),
]


def crossings(path=CONFIG):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["corner"]


def point(process, passives, temp, vdd):
    return (process, passives, round(float(temp), 3), round(float(vdd), 3))


class Run:
    """One signoff sim run of the crossings, read back from its folder."""

    def __init__(self, folder, benches):
        self.folder = pathlib.Path(folder)
        self.benches = benches
        self.corners = {corner["name"]: corner for corner in crossings()}
        self.by_point = {point(c["process"], c["res"], c["temp"], c["vdd"]): name
                         for name, c in self.corners.items()}
        self.rows = load_rows(LIMITS)
        self.failures = []
        self.values = {}
        self.netlists = {}
        status = (self.folder / "status").read_text().strip()
        if status not in ("0", "1"):
            self.failures.append(("all", "all", f"signoff sim ended with exit status {status}"))
        self.read_log()
        self.read_values()

    def crossing(self, where):
        """Name the crossing that a signoff 'where' was simulated at, and its sample if any."""
        corner_name, settings, sample = parse_where(where)
        corner = self.corners.get(corner_name)
        if corner is None:
            raise ValueError(f"unknown corner in {where!r}")
        temp, vdd = settings.get("temp", corner["temp"]), settings.get("vdd", corner["vdd"])
        name = self.by_point.get(point(corner["process"], corner["res"], temp, vdd))
        if name is None:
            raise ValueError(f"{where!r} is at no crossing of the configuration")
        return name, sample

    def read_log(self):
        seen = set()
        for bench, where, mismatch, text, failed in log_lines(self.folder / "sim.log", self.benches):
            name, _ = self.crossing(where)
            seen.add((bench, name, mismatch))
            if failed:
                self.failures.append((bench, where + (" mismatch" if mismatch else ""), text))

        for bench in self.benches:
            sampled = any(row.get("samples") for row in self.rows if bench_of(row) == bench)
            for name in self.corners:
                for mismatch in ([False, True] if sampled else [False]):
                    if (bench, name, mismatch) not in seen:
                        where = name + (" mismatch" if mismatch else "")
                        self.failures.append((bench, where, "no line for this run in the signoff log"))

    def read_values(self):
        path = self.folder / "signoff" / "spec" / "values.csv"
        try:
            records = read_values(path)
        except RunError as error:
            self.failures.append(("all", "all", str(error)))
            return
        for row, where, value, netlist in records:
            name, sample = self.crossing(where)
            self.values.setdefault((row, name), {})[sample] = value
            self.netlists.setdefault(row, set()).add(netlist)

    def judged(self):
        return [row for row in self.rows if bench_of(row) in self.benches]

    def cell(self, row, name):
        """Worst figure of a row at a crossing, and met, missed, failed or not judged."""
        if not applies(row, self.corners[name]):
            return None, ""
        found = self.values.get((row["name"], name), {})
        expected = row.get("samples") or 1
        if not found:
            return None, "failed"
        value = min(found.values(), key=lambda v: margin(row, v))
        if len(found) < expected:
            return value, "failed"
        return value, "met" if margin(row, value) >= 0 else "missed"

    def extra(self, bench, name, figure):
        """A figure that the bench printed without a row, from the run folder's logs."""
        try:
            return printed(self.folder / "signoff" / "spec" / bench / name, figure)
        except RunError:
            return None

    def simulated(self):
        return simulated(self.folder / "signoff" / "netlists")


def applies(row, corner):
    # A row's own temperatures and supplies still hold at the crossings, its corner list does not.
    for key, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        if key in ("temp", "vdd") and all(abs(float(value) - corner[key]) > 1e-6 for value in values):
            return False
    return True



def describe(corner):
    return f"{corner['process']}, {corner['res']} passives, {corner['temp']:g} C, {corner['vdd']:g} V"



def write(run, jobs, output):
    corners = run.corners
    rows = run.judged()
    count = len(corners)
    wall, finished = wall_time(run.folder)
    drawn = [cell for cell, kind in run.simulated().items() if kind == "extracted"]

    # signoff calls a run schematic when any block in it is
    def source(netlist):
        return f"{', '.join(drawn)} extracted, others schematic" if drawn and netlist == "schematic" else netlist

    sources = sorted({source(netlist) for row in rows for netlist in run.netlists.get(row["name"], ())})
    simulated = ", ".join(f"{cell} ({kind})" for cell, kind in run.simulated().items())

    text = [".. Generated by jonri/crossings.py (make crossings). Edit the generator, not this file.", "",
            "Crossing runs", "=============", ""]
    text += paragraph(
        "The locked corners take each process at one temperature and one supply. These runs take the",
        "slice to every crossing of the specification's ranges: each process (tt, ss, ff, sf, fs) with",
        "wcs and with bcs passives (res, cap and hbt together), at -20 and 85 C and at 1.14 and 1.26 V,",
        f"{count} crossings in all. Each block's shortest bench runs once at every crossing, with the",
        "mismatch samples that the locked rows ask for. Every figure is held to the specification's",
        "limit, read from the locked rows of signoff/jonri.limits.toml. The runs are recorded outside CI.")
    text += paragraph(
        "This page is generated. jonri/crossings.py wrote it from the run of ``make crossings``",
        f"(``signoff sim`` on sweeps/crossings.toml) at commit {commit(run.folder)}, which finished on",
        f"{finished:%Y-%m-%d %H:%M} UTC after {wall / 60:.0f} minutes of wall time with {jobs} simulations",
        "at a time.")
    text += paragraph(
        f"Every row's figure comes from these netlists: {'; '.join(sources) or 'none'}.",
        f"The netlists that signoff supplied were {simulated or 'none'}.")

    # rows
    text += ["Rows", "----", ""]
    text += paragraph(
        "A row with samples shows its worst sample at each crossing. A row's own corner list gives way",
        "to the crossings, so every row is held at every crossing, but a row that names its temperature",
        "or supply is held only where the crossing has it. The stretch rows gate nothing.")
    lines = []
    for row in rows:
        cells = [(name, *run.cell(row, name)) for name in corners if applies(row, corners[name])]
        valued = [(name, value) for name, value, _ in cells if value is not None]
        worst = min(valued, key=lambda item: margin(row, item[1])) if valued else ("", None)
        missed = sum(status == "missed" for _, _, status in cells)
        failed = sum(status == "failed" for _, _, status in cells)
        lines.append([label(row), limit_text(row), number(worst[1]), worst[0], f"{missed} of {len(cells)}",
                      f"{failed} of {len(cells)}", ", ".join(sorted(source(netlist) for netlist in run.netlists.get(row["name"], ()))) or "none"])
    text += table(["row", "limit", "worst", "at", "missed", "failed", "netlist"], lines)
    units = {"temp": "C", "vdd": "V"}
    for row in rows:
        held = [" or ".join(f"{value:g}" for value in (values if isinstance(values, list) else [values]))
                + f" {units[key]}" for key, values in row.get("at", {}).items() if key in units]
        if held:
            text += paragraph(f"{row['name']} is held only at the crossings at {' and '.join(held)}.")
    left_out = {}
    for row in run.rows:
        if bench_of(row) not in run.benches:
            left_out.setdefault(bench_of(row), []).append(row["name"])
    for bench, names in left_out.items():
        reason = LEFT_OUT.get(bench, "its bench is not in the crossing runs")
        verb = "is" if len(names) == 1 else "are"
        text += paragraph(f"{' and '.join(names)} {verb} not run at the crossings, because {reason}.")

    # misses
    text += ["Misses", "------", ""]
    lines = []
    for row in rows:
        if row.get("stretch"):
            continue
        for name, corner in corners.items():
            value, status = run.cell(row, name)
            if status == "missed":
                lines.append([row["name"], limit_text(row), number(value), name, describe(corner)])
    text += table(["row", "limit", "figure", "crossing", "at"], lines) if lines else \
        paragraph("Every binding row is met at every crossing.")
    for row in rows:
        if not row.get("stretch"):
            continue
        missed = [(name, value) for name in corners for value, status in [run.cell(row, name)] if status == "missed"]
        if missed:
            name, value = min(missed, key=lambda item: margin(row, item[1]))
            text += paragraph(
                f"The stretch row {row['name']} is missed at {len(missed)} of {count} crossings, with",
                f"{number(value)} {row.get('unit', '')} at worst ({name}).")

    # failed runs
    text += ["Failed runs", "-----------", ""]
    if run.failures:
        text += table(["bench", "run", "reason"], [list(failure) for failure in run.failures], [12, 28, 60])
    else:
        text += paragraph("Every run gave its figures.")

    # figures by process
    text += ["Figures by process", "------------------", ""]
    for process in PROCESSES:
        names = [name for name, corner in corners.items() if corner["process"] == process]
        if not names:
            continue
        text += [f".. rubric:: {process}", ""]
        headers = ["row", "limit"] + [f"{corners[n]['res']}, {corners[n]['temp']:g} C, {corners[n]['vdd']:g} V"
                                      for n in names]
        lines = []
        for row in rows:
            line = [label(row), limit_text(row)]
            for name in names:
                value, status = run.cell(row, name)
                line.append(f"{number(value)} {status}".strip())
            lines.append(line)
        text += table(headers, lines)

    # figures without a row
    text += ["Figures without a row", "---------------------", ""]
    text += paragraph(
        "The comparator characterisation (benches/comparator.sp) and the state bench print these",
        "figures, which no row judges. The comparator decides four clocks at each of +-1, +-10 and",
        "+-100 mV without mismatch, so no wrong decision means a systematic offset below 1 mV. It has",
        "no passives of the kit, so its wcs and bcs crossings agree.")
    lines = []
    for name in corners:
        line = [name]
        for bench, figure, _ in UNJUDGED:
            value = run.extra(bench, name, figure)
            line.append("failed" if value is None else number(value))
        lines.append(line)
    text += table(["crossing"] + [heading for _, _, heading in UNJUDGED], lines)

    output.write_text("\n".join(text).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corners", help="print the crossing corners for signoff sim --corner")
    command = commands.add_parser("table", help="write the crossing table from a finished run")
    command.add_argument("benches", nargs="+")
    command.add_argument("--run", type=pathlib.Path, default=RUN)
    command.add_argument("--jobs", type=int, required=True)
    command.add_argument("--output", type=pathlib.Path, default=DOC)
    args = parser.parse_args(argv)

    if args.command == "corners":
        print(",".join(corner["name"] for corner in crossings()))
        return 0

    run = Run(args.run, args.benches)
    write(run, args.jobs, args.output)
    missed = sum(run.cell(row, name)[1] == "missed" for row in run.judged() if not row.get("stretch")
                 for name in run.corners)
    print(f"{args.output}: {missed} binding figures missed, {len(run.failures)} failed runs")

    # The table stands with its failures in it, but the target fails when a run could not give figures.
    return 1 if run.failures else 0


if __name__ == "__main__":
    sys.exit(main())
