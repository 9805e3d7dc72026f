"""Crossing runs outside CI: the corner list for signoff sim, and doc/crossings.rst from its run."""

import argparse
import csv
import datetime
import pathlib
import re
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "sweeps" / "crossings.toml"
LIMITS = ROOT / "signoff" / "jonri.limits.toml"
RUN = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]

# Rows whose bench is left out of the crossing runs, and why
LEFT_OUT = {
    "dc": "the dc bench takes about five minutes a run and the specification states its rows at "
          "typical, while state_swing shows the slice working at every crossing",
    "model": "the Python model and its bench are not built yet",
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
        with open(LIMITS, "rb") as handle:
            self.rows = tomllib.load(handle)["spec"]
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
        fields = where.split()
        corner = self.corners.get(fields[0])
        if corner is None:
            raise ValueError(f"unknown corner in {where!r}")
        temp, vdd, sample = corner["temp"], corner["vdd"], None
        rest = iter(fields[1:])
        for field in rest:
            if field.startswith("temp="):
                temp = field[5:]
            elif field.startswith("vdd="):
                vdd = field[4:]
            elif field == "sample":
                sample = int(next(rest))
            else:
                raise ValueError(f"unexpected field {field!r} in {where!r}")
        name = self.by_point.get(point(corner["process"], corner["res"], temp, vdd))
        if name is None:
            raise ValueError(f"{where!r} is at no crossing of the configuration")
        return name, sample

    def read_log(self):
        # One line per bench and where: figures on success, the reason otherwise.
        pattern = re.compile(r"^(\S+) (.+?)( mismatch)?: (.*)$")
        seen = set()
        for line in (self.folder / "sim.log").read_text().splitlines():
            match = pattern.match(line)
            if not match or match.group(1) not in self.benches:
                continue
            bench, where, mismatch, text = match.groups()
            name, _ = self.crossing(where)
            seen.add((bench, name, bool(mismatch)))
            if not re.match(r"\w+=", text) or " failed" in text:
                self.failures.append((bench, where + (" mismatch" if mismatch else ""), text))

        for bench in self.benches:
            sampled = any(row.get("samples") for row in self.rows if self.bench_of(row) == bench)
            for name in self.corners:
                for mismatch in ([False, True] if sampled else [False]):
                    if (bench, name, mismatch) not in seen:
                        where = name + (" mismatch" if mismatch else "")
                        self.failures.append((bench, where, "no line for this run in the signoff log"))

    def read_values(self):
        path = self.folder / "signoff" / "spec" / "values.csv"
        if not path.exists():
            self.failures.append(("all", "all", f"{path.relative_to(ROOT)} was not written"))
            return
        with open(path) as handle:
            for record in csv.DictReader(handle):
                name, sample = self.crossing(record["where"])
                found = self.values.setdefault((record["row"], name), {})
                found[sample] = float(record["value"])
                self.netlists.setdefault(record["row"], set()).add(record["netlist"])

    @staticmethod
    def bench_of(row):
        return row["figure"].split(".")[0]

    def judged(self):
        return [row for row in self.rows if self.bench_of(row) in self.benches]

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
        folder = self.folder / "signoff" / "spec" / bench / name
        for log in ("run.log", "post.log"):
            path = folder / log
            if path.exists():
                for line in path.read_text().splitlines():
                    match = re.match(rf"^{figure}\s*=\s*(\S+)", line)
                    if match:
                        return float(match.group(1))
        return None

    def simulated(self):
        folder = self.folder / "signoff" / "netlists"
        found = {}
        for path in sorted(folder.glob("*.spice")):
            parts = path.name.split(".")
            if len(parts) == 3:
                found[parts[0]] = parts[1]
            else:
                # a drawn cell's netlist carries no kind in its name, only in its title line
                title = path.read_text().split("\n", 1)[0]
                found[parts[0]] = "extracted" if "extracted" in title else "unknown"
        return found


def applies(row, corner):
    # A row's own temperatures and supplies still hold at the crossings, its corner list does not.
    for key, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        if key in ("temp", "vdd") and all(abs(float(value) - corner[key]) > 1e-6 for value in values):
            return False
    return True


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def label(row):
    return row["name"] + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return "" if value is None else f"{value:.4g}"


def describe(corner):
    return f"{corner['process']}, {corner['res']} passives, {corner['temp']:g} C, {corner['vdd']:g} V"


def table(headers, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [headers] + lines:
        items = [str(item) for item in line]
        out.append(f"   * - {items[0]}".rstrip())
        out += [f"     - {item}".rstrip() for item in items[1:]]
    return out + [""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 100) + [""]


def commit(run):
    # make crossings records the commit before it simulates, with any changed files below it
    lines = (run.folder / "commit").read_text().split("\n")
    changed = [line.split()[-1] for line in lines[1:] if line.strip()]
    return lines[0].strip() + (" with uncommitted changes to " + ", ".join(changed) if changed else "")


def write(run, jobs, output):
    corners = run.corners
    rows = run.judged()
    count = len(corners)
    wall = float((run.folder / "wall_s").read_text())
    finished = datetime.datetime.fromtimestamp((run.folder / "wall_s").stat().st_mtime, datetime.timezone.utc)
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
        f"(``signoff sim`` on sweeps/crossings.toml) at commit {commit(run)}, which finished on",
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
        if run.bench_of(row) not in run.benches:
            left_out.setdefault(run.bench_of(row), []).append(row["name"])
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
