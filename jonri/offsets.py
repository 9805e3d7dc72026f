"""Comparator offset and hysteresis from slow ramps, nominal and under fixed-seed mismatch."""

import argparse
import dataclasses
import datetime
import json
import math
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from jonri import corners, measure, runs
from jonri.decks import DECKS, ROOT, BenchError, Corner

DECK = DECKS / "offset.sp"
CLOCK_PERIOD = 5e-9
START = 20e-9
FINEST_STEP = 0.05e-3

# what a run reads, for its commit record
INPUTS = ["circuits/comparator.spice", "benches/model/offset.sp", "jonri/offsets.py", "jonri/decks.py",
          "jonri/corners.py", "jonri/measure.py", "signoff/jonri.toml"]


@dataclasses.dataclass(frozen=True)
class Ramp:
    span: float
    clocks: int

    @property
    def step(self):
        return self.span / self.clocks


# 0.8 mV a clock, flips up to 25.6 mV either side
# A ff sample flipped at -14.6 mV, beyond the reach of a 32 mV span, so the span is 64 mV and the
# fine ramp is widened to take the coarse ramp's 0.4 mV of doubt.
COARSE = Ramp(64e-3, 80)

# 0.05 mV a clock, flips up to 1.2 mV either side of the coarse center
FINE = Ramp(3e-3, 60)


def ramp_thresholds(time, clock, decision, state, ramp, center, clock_period=CLOCK_PERIOD, start=START):
    """Offset and hysteresis from the inputs at which the decision flips going up and going down.

    Each decision is read just before the falling edge that follows its rising edge."""
    half = (np.max(clock) + np.min(clock)) / 2
    rises = measure.crossings(time, clock, half, "rise")
    rises = rises[(rises > start) & (rises < start + 2 * ramp.clocks * clock_period)]
    if abs(len(rises) - 2 * ramp.clocks) > 1:
        raise measure.MeasureError(f"{len(rises)} rising edges in the ramp, expected {2 * ramp.clocks}")
    inputs = np.interp(rises, time, state)
    bits = np.interp(rises + 0.45 * clock_period, time, decision) > half
    up = rises < start + ramp.clocks * clock_period

    thresholds = []
    for part, rising in ((up, True), (~up, False)):
        changes = np.nonzero(bits[part][1:] != bits[part][:-1])[0]
        if len(changes) != 1:
            raise measure.MeasureError(f"the decision changed {len(changes)} times on the "
                                       f"{'rising' if rising else 'falling'} ramp, expected once")
        k = changes[0]
        if bits[part][k + 1] != rising:
            raise measure.MeasureError("the decision moved against the ramp")
        thresholds.append((inputs[part][k] + inputs[part][k + 1]) / 2)

    middle = float(np.mean(thresholds))
    if abs(middle - center) > 0.4 * ramp.span:
        raise measure.MeasureError(f"offset {middle * 1e3:.3f} mV is near the end of the ramp about "
                                   f"{center * 1e3:.3f} mV")
    return middle, float(thresholds[0] - thresholds[1])


def run_ramp(corner, name, ramp, center):
    """One ramp through offset.sp, kept in a folder of its own name."""
    folder, _ = corner.simulate(DECK, center=f"{center:.9e}", span=f"{ramp.span:.9e}", ramp=ramp.clocks)
    kept = folder.with_name(f"offset_{name}")
    if kept.exists():
        shutil.rmtree(kept)
    folder.rename(kept)
    data = measure.read_wrdata(kept / "offset.dat")
    time, clock, decision, outp, outn = (data[column] for column in list(data)[:5])
    return ramp_thresholds(time, clock, decision, outp - outn, ramp, center)


def comparator_offset(corner, coarse=COARSE, fine=FINE):
    """Offset and hysteresis in volts, from a fine ramp about the flip that a coarse ramp found."""
    if fine.step > FINEST_STEP * (1 + 1e-9):
        raise measure.MeasureError(f"the fine ramp moves {fine.step * 1e3:.3f} mV a clock, "
                                   f"coarser than {FINEST_STEP * 1e3:.3f} mV")
    center, _ = run_ramp(corner, "coarse", coarse, 0.0)
    return run_ramp(corner, "fine", fine, center)


def nominal_symmetry(corner, coarse=COARSE, fine=FINE):
    """Offset and hysteresis of the nominal comparator, which must be zero within the fine step."""
    offset, hysteresis = comparator_offset(corner, coarse, fine)
    if abs(offset) > fine.step:
        raise measure.MeasureError(f"the nominal comparator has {offset * 1e3:.3f} mV of offset, "
                                   f"more than the fine ramp's {fine.step * 1e3:.3f} mV a clock")
    return offset, hysteresis


def sample_results(corner, seeds, jobs=1):
    """(offset, hysteresis) of each seed's mismatch sample, in the order of SEEDS."""
    def one(seed):
        try:
            return comparator_offset(corner.sample(seed))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"seed {seed}: {error}") from error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, seeds))


def offset_samples(corner, seeds, jobs=1):
    return [offset for offset, _ in sample_results(corner, seeds, jobs)]


def sample_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# corners outside signoff

def spice_options():
    with open(ROOT / "signoff" / "jonri.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def locked_corner(name, folder):
    """A corner from the locked limits, with signoff's solver options and seed 1, and the comparator schematic."""
    found = corners.load_corners()
    if name not in found:
        raise BenchError(f"unknown corner {name!r}; the locked corners are {', '.join(found)}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = corners.header(found[name]).splitlines()
    lines.insert(-3, f".option seed=1 {spice_options()}")
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return Corner(header, ROOT / "circuits" / "comparator.spice", folder, float(found[name]["temp"]), name)


def seed_list(text):
    seeds = []
    try:
        for part in text.split(","):
            first, _, last = part.partition("-")
            seeds += range(int(first), int(last or first) + 1)
    except ValueError:
        seeds = []
    if not seeds or len(set(seeds)) != len(seeds):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct seeds")
    return seeds


def record_commit(folder):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise BenchError("git could not name the commit of this run")
    (folder / "commit").write_text(head.stdout.strip() + "\n" + status.stdout)


def run(args):
    if args.header:
        corner = Corner(args.header, args.netlist, args.dir, args.temp, args.name or "local")
    else:
        corner = locked_corner(args.corner, args.dir)
    corner.folder.mkdir(parents=True, exist_ok=True)
    record_commit(corner.folder)
    began = monotonic()

    print(f"corner = {corner.name}")
    # An extracted comparator has a systematic offset of its own, so only the schematic must be symmetric.
    if args.header:
        nominal, nominal_hysteresis = comparator_offset(corner)
    else:
        nominal, nominal_hysteresis = nominal_symmetry(corner)
    nominal_wall = monotonic() - began
    print(f"nominal_offset_mv = {nominal * 1e3:.4f}")
    print(f"nominal_hysteresis_mv = {nominal_hysteresis * 1e3:.4f}")
    print(f"nominal_wall_s = {nominal_wall:.1f}")
    results = sample_results(corner, args.seeds, args.jobs)
    for seed, (offset, hysteresis) in zip(args.seeds, results):
        print(f"seed {seed}: offset_mv = {offset * 1e3:.4f}, hysteresis_mv = {hysteresis * 1e3:.4f}")
    offsets = [offset for offset, _ in results]
    worst = max(range(len(offsets)), key=lambda index: abs(offsets[index]))
    print(f"samples = {len(offsets)}")
    print(f"mean_offset_mv = {np.mean(offsets) * 1e3:.4f}")
    if len(offsets) > 1:
        print(f"sigma_offset_mv = {sample_sigma(offsets) * 1e3:.4f}")
    print(f"worst_offset_mv = {offsets[worst] * 1e3:.4f} (seed {args.seeds[worst]})")
    wall = monotonic() - began
    print(f"wall_s = {wall:.1f}")

    record = {
        "corner": corner.name, "temp_c": corner.temp_c, "header": str(corner.header), "netlist": str(corner.netlist),
        "coarse_mv": [COARSE.span * 1e3, COARSE.step * 1e3], "fine_mv": [FINE.span * 1e3, FINE.step * 1e3],
        "nominal": [nominal, nominal_hysteresis], "seeds": args.seeds, "samples": results,
        "command": "python3 -m jonri.offsets " + shlex.join(args.argv), "jobs": args.jobs, "wall_s": wall,
        "nominal_wall_s": nominal_wall,
        "finished": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    (corner.folder / "offsets.json").write_text(json.dumps(record, indent=1) + "\n")


# doc/mismatch.rst, section Comparator offset

def pelgrom_sigma():
    """Input-referred sigma of the input pair from the kit's threshold coefficient alone, in volts."""
    kit = corners.MODELS / "sg13g2_moslv_mismatch.lib"
    found = re.search(r"sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", kit.read_text())
    if not found:
        raise BenchError(f"{kit} gives no sg13g2_lv_nmos_delvto_mm")
    coefficient = float(found.group(1))
    pair = re.search(r"^XM1 .* w=(\S+)u l=(\S+)u", (ROOT / "circuits" / "comparator.spice").read_text(), re.M)
    if not pair:
        raise BenchError("circuits/comparator.spice has no XM1 with w and l in um")
    area = float(pair.group(1)) * float(pair.group(2))
    return math.sqrt(2) * coefficient / math.sqrt(area), coefficient, area


def stamp(folder):
    """The commit of a run, and those of its inputs that differed from it, as {path: 'new' or 'changed'}."""
    head, *lines = (pathlib.Path(folder) / "commit").read_text().strip().split("\n")
    changed = {line.split()[-1]: "new" if line.startswith("??") else "changed"
               for line in lines if line.split()[-1] in INPUTS}
    return head, changed


def provenance(corners_at):
    """Sentences on the commit of each corner's run and its uncommitted inputs."""
    heads = {}
    for corner, (head, _) in corners_at.items():
        heads.setdefault(head, []).append(corner)
    parts = []
    for head, names in heads.items():
        one = len(names) == 1
        made = (" was" if one else " were") + " made at commit" if not parts else " at"
        parts.append(f"the {runs.series(names)} {'run' if one else 'runs'}{made} {head}")
    sentence = " and ".join(parts)
    sentences = [sentence[0].upper() + sentence[1:] + "."]
    uncommitted = {}
    for corner, (_, changed) in corners_at.items():
        for path, how in changed.items():
            uncommitted.setdefault((path, how), []).append(corner)
    if uncommitted:
        parts = [f"{path} was {how} at {'every corner' if len(names) == len(corners_at) else runs.series(names)}"
                 for (path, how), names in sorted(uncommitted.items())]
        sentences.append("Of the files a run reads, " + runs.series(parts) + ", against those commits.")
    return sentences


def read_records(folders):
    records = []
    for folder in folders:
        path = pathlib.Path(folder) / "offsets.json"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        records.append((json.loads(path.read_text()), stamp(folder)))
    return records


def spread(record):
    """Sigma (n - 1) of a corner's sample offsets, and the worst sample's offset and seed."""
    offsets = [offset for offset, _ in record["samples"]]
    worst = max(range(len(offsets)), key=lambda index: abs(offsets[index]))
    return sample_sigma(offsets), offsets[worst], record["seeds"][worst]


def comparison(before, after):
    """Rows of sigma and worst offset by corner, before and after, for corners run with the same seeds."""
    earlier = {record["corner"]: record for record, _ in before}
    rows = []
    for record, _ in after:
        corner = record["corner"]
        if corner not in earlier:
            raise BenchError(f"no earlier run at {corner}")
        if earlier[corner]["seeds"] != record["seeds"]:
            raise BenchError(f"the runs at {corner} drew different seeds")
        old, new = spread(earlier[corner]), spread(record)
        rows.append([corner, millivolts(old[0]), millivolts(new[0]), f"{millivolts(old[1])} ({old[2]})",
                     f"{millivolts(new[1])} ({new[2]})"])
    return rows


def table(args):
    records = read_records(args.folders)

    rows = []
    sigmas = []
    for record, _ in records:
        offsets = [offset for offset, _ in record["samples"]]
        hysteresis = [value for _, value in record["samples"]]
        worst = max(range(len(offsets)), key=lambda index: abs(offsets[index]))
        sigmas.append(sample_sigma(offsets))
        rows.append([record["corner"], millivolts(record["nominal"][0]), len(offsets), millivolts(np.mean(offsets)),
                     millivolts(sigmas[-1]), millivolts(offsets[worst]), record["seeds"][worst],
                     f"{millivolts(min(hysteresis))} to {millivolts(max(hysteresis))}"])
    pair_sigma, coefficient, area = pelgrom_sigma()
    commands = [f"``{record['command']}``" for record, _ in records]
    finished = sorted(record["finished"] for record, _ in records)
    corners_at = {record["corner"]: commit for record, commit in records}
    typical = [record for record, _ in records if record["corner"] == "tt"]

    text = [f".. Written by ``python3 -m jonri.offsets {shlex.join(args.argv)}`` from the runs named below.", "",
            "Comparator offset", "-----------------", ""]
    text += runs.paragraph(
        "The model takes the comparator offset from offset.sp, where the comparator is clocked through",
        "the slice's delay cell and clock buffer and its differential input ramps slowly up and back down.",
        "A coarse ramp",
        f"of {COARSE.step * 1e3:.2f} mV a clock from {-COARSE.span / 2 * 1e3:.0f} to {COARSE.span / 2 * 1e3:.0f} mV",
        f"finds the flip, and a fine ramp of {FINE.step * 1e3:.2f} mV a clock over {FINE.span * 1e3:.0f} mV",
        "about it gives the figures. The offset is the mean of the upward and downward flips, and the",
        "hysteresis is the upward flip less the downward one. The fine ramp places each flip within half",
        f"a step, so the offset is known to within {FINE.step / 2 * 1e3:.3f} mV and the hysteresis to within",
        f"{FINE.step * 1e3:.2f} mV. Sample n",
        "is the comparator under the kit's mismatch sections with seed n. Nominal is the same corner",
        "without mismatch, and it must come out within one fine step of zero because the comparator is",
        "symmetric. The coarse span was 32 mV at first, and ff sample 5 then failed with its flip at",
        "-14.6 mV, too near the end of that ramp.")
    text += runs.paragraph(
        "Every figure below is from the comparator schematic (circuits/comparator.spice) with the kit's",
        "sg13g2_dlygate4sd3_1 and sg13g2_buf_2 as its clock path, at the corner headers of the locked",
        "corners with signoff's solver",
        "options. The commands were", runs.series(commands) + ",", "one corner after the other, and they",
        f"finished between {finished[0]} and {finished[-1]}.", *provenance(corners_at), *args.note,
        "Offsets are in mV, worst is the sample with the largest magnitude, and sigma is the sample",
        "standard deviation (n - 1).")
    text += runs.table(["corner", "nominal", "samples", "mean", "sigma", "worst", "worst seed", "hysteresis"], rows)
    if args.before:
        before = read_records(args.before)
        text += runs.paragraph(
            "The latch PMOS XM5/XM6 were 2/0.13 um before they became 2/0.4 um. The kit draws each device's",
            "length with an absolute sigma of 2 nm, which at 0.13 um is three times the relative error that it",
            "is at 0.4 um. The same commands on an earlier tree whose comparator has the latch PMOS at",
            "2/0.13 um give the spread before. Those runs finished between",
            f"{min(record['finished'] for record, _ in before)} and {max(record['finished'] for record, _ in before)}.",
            *provenance({record["corner"]: commit for record, commit in before}), *args.before_note,
            "Offsets are in mV, with the seed of the worst sample in brackets.")
        text += runs.table(["corner", "sigma, 2/0.13 um", "sigma, 2/0.4 um", "worst, 2/0.13 um", "worst, 2/0.4 um"],
                           comparison(before, records))
    widest = max(abs(value) for record, _ in records for _, value in record["samples"] + [record["nominal"]])
    if widest <= FINE.step * 1.05:
        text += runs.paragraph("The hysteresis of every sample and of every nominal comparator is within one fine",
                               "step of zero, so no hysteresis was resolved.")
    samples = len(records[0][0]["samples"])
    doubt = 1 / math.sqrt(2 * (samples - 1))
    ratios = {record["corner"]: sigma / pair_sigma for (record, _), sigma in zip(records, sigmas)}
    agree = [corner for corner, ratio in ratios.items() if abs(ratio - 1) <= doubt]
    low, high = min(ratios, key=ratios.get), max(ratios, key=ratios.get)
    text += runs.paragraph(
        f"The kit's threshold coefficient for sg13_lv_nmos is {coefficient * 1e3:.1f} mV um, so the input",
        f"pair, {area:.0f} um2 a device, would give {pair_sigma * 1e3:.2f} mV of input-referred sigma on its own.",
        f"The samples give {ratios[low] * pair_sigma * 1e3:.2f} mV at {low} to",
        f"{ratios[high] * pair_sigma * 1e3:.2f} mV at {high}, {ratios[low]:.2f} to {ratios[high]:.2f} times",
        f"that estimate. With {samples} samples a sigma is itself uncertain by about {100 * doubt:.0f}%,",
        f"so {runs.series(agree) if agree else 'no corner'} {'agrees' if len(agree) == 1 else 'agree'} with the",
        "pair's threshold alone. Where the samples give more, the rest comes from what the estimate leaves",
        "out: the pair's current factor, which weighs more at a higher overdrive, its width and length,",
        "and the latch and the other devices.")
    if typical:
        text += runs.paragraph(
            "One offset takes two ngspice runs, the coarse ramp and then the fine one. At tt the nominal",
            f"comparator's two runs took {typical[0]['nominal_wall_s']:.0f} s of wall time together, on one core",
            "of a machine shared with other work.")
    print("\n".join(text).rstrip())


def millivolts(value):
    text = f"{value * 1e3:.3f}"
    return "0.000" if text == "-0.000" else text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="nominal and sample offsets at one corner")
    where = command.add_mutually_exclusive_group(required=True)
    where.add_argument("--corner", help="a locked corner, with the comparator schematic")
    where.add_argument("--header", help="a corner header, such as signoff's")
    command.add_argument("--netlist", help="the cells, with --header")
    command.add_argument("--temp", type=float, help="temperature with --header, C")
    command.add_argument("--name", help="corner name with --header")
    command.add_argument("--dir", required=True, help="run folder")
    command.add_argument("--seeds", type=seed_list, default=seed_list("1-16"), help="such as 1-16 or 1,4,9")
    command.add_argument("--jobs", type=int, default=1, help="simulations at a time")
    command.set_defaults(action=run)
    command = commands.add_parser("table", help="the Comparator offset section of doc/mismatch.rst")
    command.add_argument("folders", nargs="+", help="run folders of 'run'")
    command.add_argument("--note", action="append", default=[], help="a sentence on the runs, added as given")
    command.add_argument("--before", nargs="+", default=[], help="run folders of the same corners before a change")
    command.add_argument("--before-note", action="append", default=[], help="a sentence on the earlier runs, added as given")
    command.set_defaults(action=table)
    args = parser.parse_args(argv)
    args.argv = argv

    if args.command == "run" and args.header and (args.netlist is None or args.temp is None):
        parser.error("--header needs --netlist and --temp")
    try:
        args.action(args)
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
