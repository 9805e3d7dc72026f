"""Block decks of the model bench, run through the header and cells that signoff supplies."""

import math
import os
import pathlib
import re
import subprocess

import numpy as np

from jonri import corners, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CIRCUITS = ROOT / "circuits"

# cells that signoff supplies in $SIGNOFF_NETLIST, so their files are not read in again
SUPPLIED = {"ota.spice", "comparator.spice", "dac.spice", "integrator_rc.spice"}


class BenchError(RuntimeError):
    pass


def expand(path, header, netlist):
    """The lines of PATH with its includes read in, except the cells that signoff supplies."""
    out = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            included = (path.parent / fields[1].strip("'\"")).resolve()
            if included.name in SUPPLIED:
                continue
            if included.parent == CIRCUITS:
                out.extend(expand(included, header, netlist))
                continue
            line = f".include {included}"
        out.append(line)
    return out


def assemble(deck, header, netlist):
    """A runnable deck: title, corner header, signoff's cells, then the deck with its includes resolved."""
    deck = pathlib.Path(deck)
    lines = expand(deck, header, netlist)
    out = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    return "\n".join(out) + "\n"


MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", re.M | re.I)


def sample_header(text, seed):
    """The corner header with the kit's mismatch sections and a fixed seed, as signoff writes a sample's."""
    text, count = MISMATCH_SECTIONS.subn(lambda match: match.group(1) + "_mismatch", text)
    if count != 5:
        raise BenchError(f"the corner header has {count} MOS, RES, CAP and HBT sections, expected 5")
    text, count = re.subn(r"(?im)^(\.option\b.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise BenchError("the corner header sets no seed")
    return text


class Corner:
    """Where and how the block simulations run: signoff's header and cells, and a run folder."""

    def __init__(self, header, netlist, folder, temp_c, name):
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.folder = pathlib.Path(folder).resolve()
        self.temp_c = temp_c
        self.name = name
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run this through signoff")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                   float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", "?"))

    def sample(self, seed):
        """The same corner under fixed-seed mismatch, in a folder of its own."""
        folder = self.folder / f"sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(sample_header(self.header.read_text(), seed))
        return Corner(header, self.netlist, folder, self.temp_c, f"{self.name} sample {seed}")

    def simulate(self, deck, **params):
        """Run one deck in a folder of its own. Any ngspice error fails the bench."""
        deck = pathlib.Path(deck)
        folder = self.folder / deck.stem
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(corners.spiceinit())
        text = assemble(deck, self.header, self.netlist)
        for name, value in params.items():
            text, count = re.subn(rf"(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", text)
            if count != 1:
                raise BenchError(f"{deck.name} has no .param {name}")
        (folder / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0 or corners.error_lines(log):
            tail = "\n".join(log.splitlines()[-15:])
            raise BenchError(f"{deck.name} failed at {self.name}, see {folder / 'run.log'}:\n{tail}")
        return folder, log


def printed(log, name):
    """A value that a deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BenchError(f"{name} = {found[0]} is not a number") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[0]} is not finite")
    return value


def complex_columns(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def at(frequency, values, where):
    index = int(np.argmin(np.abs(frequency - where)))
    if abs(frequency[index] / where - 1) > 1e-3:
        raise measure.MeasureError(f"no AC point at {where:g} Hz")
    return values[index]
