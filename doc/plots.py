"""Draw the datasheet plots in doc/ from signoff sim runs of their own, with the OTA extracted unless a plot says otherwise."""

import datetime
import json
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jonri import measure, model, runs  # noqa: E402

CONFIG = "signoff/jonri.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]))
DPI = 90


class Run:
    """One signoff sim call and its folder under build/plots."""

    def __init__(self, name, benches, corners, schematic=False):
        self.folder = RUNS / name
        self.benches = benches
        self.schematic = schematic
        self.command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0"]
        if schematic:
            self.command.append("--schematic")
        self.folder.mkdir(parents=True, exist_ok=True)
        out = self.folder / "signoff"
        with open(self.folder / "sim.log", "w") as log:
            status = subprocess.run(self.command + ["-j", "4", "--out", str(out)], cwd=ROOT,
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT).returncode
        # 1 is a missed row, which still leaves every waveform
        if status not in (0, 1):
            raise SystemExit(f"{' '.join(self.command)} ended with exit status {status}, see {self.folder}/sim.log")
        self.good = set()
        for bench, where, mismatch, text, failed in runs.log_lines(self.folder / "sim.log", benches):
            if failed:
                raise SystemExit(f"{bench} {where} failed: {text}")
            if not mismatch:
                self.good.add((bench, where))
        kinds = runs.simulated(out / "netlists")
        if kinds.get("ota") != ("schematic" if schematic else "extracted"):
            raise SystemExit(f"{name}: signoff supplied the ota as {kinds.get('ota', 'nothing')}")

    def folder_of(self, bench, corner):
        if (bench, corner) not in self.good:
            raise SystemExit(f"{self.folder}/sim.log has no figures for {bench} at {corner}")
        return self.folder / "signoff" / "spec" / bench / corner

    def data(self, bench, corner, name=None):
        return measure.read_wrdata(self.folder_of(bench, corner) / f"{name or bench}.dat")

    def figure(self, bench, corner, name):
        return runs.printed(self.folder_of(bench, corner), name)

    def text(self):
        return " ".join(self.command)

    def netlists(self, bench, corner="tt"):
        """What signoff simulated for one bench, in words for a title: the extracted cells, then the
        rest. Each cell's section of the run's cells.spice opens with its name, and a drawn cell's
        with 'extracted by'."""
        lines = (self.folder_of(bench, corner) / "cells.spice").read_text().splitlines()
        kinds = {}
        for line, following in zip(lines, lines[1:]):
            name = line[2:].split(",")[0].strip()
            if line.startswith("* ") and following.lower().startswith(f".subckt {name.lower()} "):
                kinds[name] = "extracted" if "extracted by" in line else "schematic"
        return describe(kinds)


def describe(kinds):
    words = {"ota": "OTA", "comparator": "comparator", "integrator_rc": "network"}
    drawn = [words.get(cell, cell) for cell in [*words, *sorted(set(kinds) - set(words))]
             if kinds.get(cell) == "extracted"]
    if not drawn:
        return "schematic"
    rest = ", rest schematic" if any(kind != "extracted" for kind in kinds.values()) else ""
    return runs.series(drawn) + " extracted" + rest


def stamp():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "layout", "signoff", "jonri"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"commit {head or 'unknown'}{' with changes' if changed else ''}, {datetime.date.today():%Y-%m-%d}"


def save(figure, name, *sources):
    lines = [f"run: {source.text()}" for source in sources] + [f"doc/plots.py, {stamp()}"]
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=5.5, color="dimgrey", va="bottom")
    figure.tight_layout(rect=(0, 0.025 + 0.022 * len(lines), 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


def grid(*axes):
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)


# OTA in the integrator
def ota_ac(extracted, schematic):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for run, style in ((extracted, "-"), (schematic, "--")):
        for corner in CORNERS:
            data = run.data("ota_ac", corner)
            frequency, gain, phase = (data[name] for name in list(data)[:3])
            top.semilogx(frequency, gain, style, color=COLOURS[corner], linewidth=0.9,
                         label=corner if style == "-" else None)
            bottom.semilogx(frequency, phase, style, color=COLOURS[corner], linewidth=0.9)
    top.plot([], [], "-", color="grey", label="extracted")
    top.plot([], [], "--", color="grey", label="schematic")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("|A| (dB)")
    top.legend(fontsize=7, ncol=2)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("OTA in the integrator, A = v(out)/v(vg), five corners,\n"
                  f"{extracted.netlists('ota_ac')} (solid) and schematic (dashed)", fontsize=10)
    grid(top, bottom)
    save(figure, "ota_ac.png", extracted, schematic)


# slice state
def state(run):
    data = run.data("state", "tt")
    names = list(data)
    time = data[names[0]] * 1e9
    outp = next(data[name] for name in names if name.endswith("outp)"))
    outn = next(data[name] for name in names if name.endswith("outn)"))
    q = next(data[name] for name in names if name.endswith("(q)"))
    limit = next(row for row in runs.load_rows() if row["name"] == "state_swing")["max"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, (outp - outn) * 1e3, linewidth=0.8)
    for level in (-limit, limit):
        top.axhline(level, color="red", linewidth=0.6, linestyle="--")
    top.set_ylabel("state (mV)")
    top.set_title(f"Slice state over 100 clocks, 2 MHz input of 100 mV peak,\ntt, {run.netlists('state')}", fontsize=10)
    bottom.plot(time, q, linewidth=0.8)
    bottom.set_ylabel("q (V)")
    bottom.set_xlabel("time (ns)")
    grid(top, bottom)
    save(figure, "state.png", run)


# HD2 spectrum
def hd2(run):
    data = run.data("hd2", "tt")
    time, vd = (data[name] for name in list(data)[:2])
    samples, periods = measure.whole_periods(time, 1e6)
    record = vd[-samples:]
    spectrum = np.abs(np.fft.rfft(record - record.mean()))
    frequency = np.fft.rfftfreq(samples, time[1] - time[0])
    dbc = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[periods])

    # the post script's figure comes from the same record, so the two must agree
    printed = run.figure("hd2", "tt", "hd2_dbc")
    if abs(dbc[2 * periods] - printed) > 0.01:
        raise SystemExit(f"HD2 from hd2.dat is {dbc[2 * periods]:.2f} dBc, the bench printed {printed:.2f}")

    shown = (frequency > 0) & (frequency <= 10.5e6)
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.plot(frequency[shown] / 1e6, dbc[shown], linewidth=0.8)
    orders = range(2, 11)
    axis.plot([order for order in orders], [dbc[order * periods] for order in orders], "o", color="tab:red",
              markersize=4, label="harmonics")
    for order in (2, 3):
        axis.annotate(f"HD{order} {dbc[order * periods]:.1f} dBc", (order, dbc[order * periods]),
                      textcoords="offset points", xytext=(6, 6), fontsize=7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(max(dbc[shown].min(), -180) - 5, 5)
    axis.legend(fontsize=7)
    axis.set_title(f"Integrator output spectrum, 1 MHz at 200 mV peak, last {periods} periods,\n"
                   f"tt, {run.netlists('hd2')}", fontsize=10)
    grid(axis)
    save(figure, "hd2.png", run)


# input-referred noise
def noise(run):
    data = run.data("ota_noise", "tt")
    frequency, density = (data[name] for name in list(data)[:2])
    at_1mhz = run.figure("ota_noise", "tt", "vn_1mhz_nv")
    limit = next(row for row in runs.load_rows() if row["name"] == "ota_noise")["max"]
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.loglog(frequency, density, linewidth=0.9)
    axis.plot([1e6], [at_1mhz], "o", color="tab:red", markersize=4, label=f"vn_1mhz_nv = {at_1mhz:.2f}")
    axis.plot([1e6], [limit], "v", color="red", markersize=5, label=f"ota_noise limit at 1 MHz, {limit:g}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.legend(fontsize=7)
    axis.set_title(f"OTA input-referred noise density, differential,\ntt, {run.netlists('ota_noise')}", fontsize=10)
    grid(axis)
    save(figure, "ota_noise.png", run)


# common-mode loop
def cmfb_loop(run):
    data = run.data("cmfb_loop", "tt")
    frequency, gain, lag = (data[name] for name in list(data)[:3])
    ugf = run.figure("cmfb_loop", "tt", "cmfb_ugf_mhz") * 1e6
    margin = run.figure("cmfb_loop", "tt", "pm_deg")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.semilogx(frequency, gain, linewidth=0.9)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.semilogx(frequency, lag, linewidth=0.9)
    bottom.axhline(180, color="red", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("phase lag (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(ugf, color="grey", linewidth=0.6, linestyle=":")
    bottom.annotate(f"{margin:.1f} deg margin at {ugf / 1e6:.1f} MHz", (ugf, 180 - margin),
                    textcoords="offset points", xytext=(-150, 10), fontsize=7)
    top.set_title(f"Common-mode loop gain T, cut between cmfb and cmff,\ntt, {run.netlists('cmfb_loop')}", fontsize=10)
    grid(top, bottom)
    save(figure, "cmfb_loop.png", run)


# model against transistors
def project_row(name):
    """A [[spec]] row of signoff/jonri.toml, where the project's own rows stand."""
    return next(row for row in runs.own_rows() if row["name"] == name)


def model_agreement(run):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    phase = bottom.twinx()
    for corner in CORNERS:
        data = run.data("model", corner, "loop/loop")
        frequency = data["frequency"]
        transistors = data["h_re"] + 1j * data["h_im"]
        values = json.loads((run.folder_of("model", corner) / "parameters.json").read_text())
        ratio = model.closed_loop_gain(model.Parameters(**values), frequency) / transistors
        if corner == "tt":
            top.semilogx(frequency, 20 * np.log10(np.abs(transistors)), color="black", label="transistors")
            top.semilogx(frequency, 20 * np.log10(np.abs(ratio * transistors)), color="tab:red",
                         linestyle="--", label="model")
        bottom.semilogx(frequency, 20 * np.log10(np.abs(ratio)), color=COLOURS[corner],
                        label=f"{corner}: {run.figure('model', corner, 'band_error_db'):.4f} dB worst")
        phase.semilogx(frequency, np.angle(ratio, deg=True), color=COLOURS[corner], linestyle=":")
    for axis in (top, bottom):
        axis.axvline(20e6, color="grey", linewidth=0.6, linestyle=":")
    band = project_row("model_agreement_band")["max"]
    for limit in (-band, band):
        bottom.axhline(limit, color="red", linewidth=0.6, linestyle="--")
    top.set_ylabel("|y/u| (dB)")
    top.set_title(f"Closed-loop gain with the DAC held, tt,\n{run.netlists('model')}", fontsize=10)
    top.legend(fontsize=7)
    bottom.set_ylabel("magnitude, model - transistors (dB)")
    phase.set_ylabel("phase, model - transistors (deg), dotted")
    phase.set_ylim(-1.5, 1.5)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-1.6 * band, 1.6 * band)
    bottom.legend(fontsize=6.5, loc="lower left")
    grid(top, bottom)
    save(figure, "model.png", run)


def main():
    extracted = Run("ota_ac_extracted", ["ota_ac"], CORNERS)
    schematic = Run("ota_ac_schematic", ["ota_ac"], CORNERS, schematic=True)
    typical = Run("tt_extracted", ["state", "hd2", "ota_noise", "cmfb_loop"], ["tt"])
    ota_ac(extracted, schematic)
    state(typical)
    hd2(typical)
    noise(typical)
    cmfb_loop(typical)
    model_agreement(Run("model", ["model"], CORNERS))


if __name__ == "__main__":
    main()
