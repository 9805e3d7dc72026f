"""Reading back `signoff sim` run folders, and the limit and table helpers of the generated pages."""

import csv
import datetime
import math
import pathlib
import re
import textwrap
import tomllib

from jonri import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jonri.limits.toml"
CONFIG = ROOT / "signoff" / "jonri.toml"


class RunError(ValueError):
    pass


# rows and limits
def load_rows(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["spec"]


def own_rows(path=CONFIG):
    """The configuration's own rows, which stand beside the locked ones."""
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def bench_of(row):
    return row["figure"].split(".")[0]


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


# run folders
def parse_where(where):
    """Corner, settings and sample of a signoff 'where' such as 'ss temp=85' or 'tt sample 3'."""
    fields = where.split()
    if not fields:
        raise RunError("empty 'where'")
    settings, sample = {}, None
    rest = iter(fields[1:])
    for field in rest:
        name, equals, value = field.partition("=")
        if equals and name in ("temp", "vdd"):
            settings[name] = value
        elif field == "sample":
            text = next(rest, "")
            if not text.isdigit():
                raise RunError(f"no sample number in {where!r}")
            sample = int(text)
        else:
            raise RunError(f"unexpected field {field!r} in {where!r}")
    return fields[0], settings, sample


def read_values(path):
    """The records of a run's spec/values.csv as (row, where, value, netlist)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RunError(f"{path} was not written")
    records = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise RunError(f"{path} has no column {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path} line {line}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path} line {line}: value {record['value']!r} is not finite")
            records.append((record["row"], record["where"], value, record["netlist"]))
    return records


def log_lines(path, benches):
    """Lines of a signoff sim log for these benches: (bench, where, mismatch, text, failed)."""
    # One line per bench and where: figures on success, the reason otherwise.
    pattern = re.compile(r"^(\S+) (.+?)( mismatch)?: (.*)$")
    for line in pathlib.Path(path).read_text().splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in benches:
            continue
        bench, where, mismatch, text = match.groups()
        failed = not re.match(r"\w+=", text) or " failed" in text
        yield bench, where, bool(mismatch), text, failed


def printed(folder, figure):
    """A figure that a run printed as 'name = number', from its run.log, post.log or command.log."""
    folder = pathlib.Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
    if not logs:
        raise RunError(f"{folder} holds no run.log or command.log")
    for path in logs:
        for line in path.read_text().splitlines():
            match = re.match(rf"^{figure}\s*=\s*(\S+)", line)
            if match:
                try:
                    value = float(match.group(1))
                except ValueError:
                    raise RunError(f"{path.name} prints {figure} as {match.group(1)!r}") from None
                if not math.isfinite(value):
                    raise RunError(f"{path.name} prints {figure} as {match.group(1)!r}")
                return value
    raise RunError(f"{figure} is not printed in {', '.join(path.name for path in logs)}")


def sim_status(folder):
    """Why a signoff sim run as a whole failed, from the exit status that the make target kept, or None."""
    path = pathlib.Path(folder) / "status"
    status = path.read_text().strip() if path.exists() else "missing"
    # 1 is a missed row, which still leaves every run's figures
    return None if status in ("0", "1") else f"signoff sim ended with exit status {status}"


def run_folder(folder, bench, corner, sample=None):
    """A run's folder in the output of signoff sim under FOLDER/signoff."""
    name = corner if sample is None else f"{corner}_sample_{sample}"
    return pathlib.Path(folder) / "signoff" / "spec" / bench / name


def run_errors(folder):
    """Error lines of a run's ngspice log, which void the run."""
    path = pathlib.Path(folder) / "run.log"
    if not path.exists():
        return [f"{path.name} is missing"]
    return corners.error_lines(path.read_text())


def simulated(folder):
    """Netlist kind of each cell that signoff supplied: schematic, extracted or unknown."""
    found = {}
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
        parts = path.name.split(".")
        if len(parts) == 3:
            found[parts[0]] = parts[1]
        else:
            # a drawn cell's netlist carries no kind in its name, only in its title line
            title = path.read_text().split("\n", 1)[0]
            found[parts[0]] = "extracted" if "extracted" in title else "unknown"
    return found


def commit(folder):
    # the make targets record the commit before they simulate, with any changed files below it
    lines = (pathlib.Path(folder) / "commit").read_text().split("\n")
    changed = [line.split()[-1] for line in lines[1:] if line.strip()]
    return lines[0].strip() + (" with uncommitted changes to " + ", ".join(changed) if changed else "")


def wall_time(folder):
    """Wall seconds of a run, and when it finished (UTC)."""
    path = pathlib.Path(folder) / "wall_s"
    finished = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return float(path.read_text()), finished


# reStructuredText
def number(value):
    return "" if value is None else f"{value:.4g}"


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


def series(items):
    """Items in a sentence: a, b and c."""
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 100) + [""]
