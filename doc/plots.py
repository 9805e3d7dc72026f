"""Draw the datasheet plots from fresh schematic runs at tt: doc/ota_ac.png and doc/state.png."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jonri import corners, measure  # noqa: E402

RUNS = ROOT / "build" / "plots"


def simulate(bench):
    output, failed = corners.run(ROOT / "benches" / f"{bench}.sp", "tt", RUNS / bench)
    if failed:
        raise SystemExit(f"{bench} failed at tt:\n{output[-2000:]}")
    return RUNS / bench


def ota_ac():
    data = measure.read_wrdata(simulate("ota_ac") / "ota_ac.dat")
    frequency, gain, phase = (data[name] for name in list(data)[:3])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.semilogx(frequency, gain)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("|A| (dB)")
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("OTA in the integrator, A = v(out)/v(vg), tt, schematic")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ota_ac.png", dpi=90)


def state():
    data = measure.read_wrdata(simulate("state") / "state.dat")
    names = list(data)
    time = data[names[0]] * 1e9
    outp = next(data[name] for name in names if name.endswith("outp)"))
    outn = next(data[name] for name in names if name.endswith("outn)"))
    q = next(data[name] for name in names if name.endswith("(q)"))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, (outp - outn) * 1e3)
    for limit in (-350, 350):
        top.axhline(limit, color="red", linewidth=0.6, linestyle="--")
    top.set_ylabel("state (mV)")
    top.set_title("Slice state, 2 MHz input of 100 mV peak, tt, schematic")
    bottom.plot(time, q)
    bottom.set_ylabel("q (V)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "state.png", dpi=90)


if __name__ == "__main__":
    ota_ac()
    state()
