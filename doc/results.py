"""Print the results table of the README (Markdown) or the datasheet (reStructuredText) from sign-off runs."""

import argparse
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jonri.runs import limit_text, margin, printed, table  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]

# benches whose figures compare the Python model with the transistors
MODEL_BENCHES = {"model"}


def load_config(name):
    """Corners and rows of a configuration: its locked limits, then its own rows."""
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits["corner"]]
    # signoff calls a run schematic when any block in it is, so name the drawn ones
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    # "configured": every block of the bench as configured, which here means drawn and extracted
    source = {"layout": "extracted", "schematic": "schematic", "configured": "as configured"}
    if drawn:
        source["schematic"] = f"{', '.join(drawn)} extracted, rest schematic"
        source["configured"] = f"{', '.join(drawn)} extracted"
    return corners, limits.get("spec", []) + config.get("spec", []), source


def rows(name, values_csv):
    """(row, limit, figure per corner of CORNERS, source) for every row of a configuration."""
    corners, specs, source = load_config(name)
    figures = {}
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            figures.setdefault((record["row"], corner), []).append((float(record["value"]), source[record["netlist"]]))

    out = []
    for spec in specs:
        cells, sources = [], set()
        for corner in CORNERS:
            found = figures.get((spec["name"], corner))
            if not found:
                held = corner in corners and corner in spec.get("corners", corners)
                cells.append("not run" if held else "")
                continue
            cells.append(f"{min((value for value, _ in found), key=lambda value: margin(spec, value)):.4g}")
            sources.update(source for _, source in found)
        label = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        if spec.get("samples"):
            label += f", worst of {spec['samples']} samples"
        kind = ", ".join(sorted(sources)) or "not built"
        if spec["figure"].split(".")[0] in MODEL_BENCHES and sources:
            kind = f"model against transistors ({kind})"
        out.append((label, limit_text(spec), cells, kind))
    return out


def markdown(lines):
    print("| row | limit | " + " | ".join(CORNERS) + " | from |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for label, limit, cells, kind in lines:
        print(f"| {label} | {limit} | " + " | ".join(cells) + f" | {kind} |")


def restructured(lines):
    text = table(["row", "limit"] + CORNERS + ["from", "run"],
                 [[label, limit] + cells + [kind, run] for label, limit, cells, kind, run in lines])
    print("\n".join(text))


# the model's parameters as its bench printed them: (figure, heading, deck or row behind it)
MODEL_FIGURES = [
    ("gm_ms", "gm (mS)", "ota.sp"), ("g_out_us", "g_out (uS)", "ota.sp"), ("a0_db", "A0 = gm/g_out (dB)", "ota.sp"),
    ("tau_gm_ps", "tau_gm (ps)", "ota.sp"), ("c_gs_pf", "Cgs (pF)", "ota.sp"), ("c_gd_pf", "Cgd (pF)", "ota.sp"),
    ("c_out_pf", "Cout (pF)", "ota.sp"), ("c_load_pf", "Cload (pF)", "ota.sp"),
    ("r_in_kohm", "Rin (kOhm)", "network.sp"), ("r_dac_kohm", "Rdac with switches (kOhm)", "network.sp"),
    ("c_f_pf", "Cf (pF)", "network.sp"), ("c_vg_pf", "Cvg, Cdac included (pF)", "network.sp"),
    ("c_dac_ff", "Cdac across each DAC resistor (fF)", "network.sp"), ("tau_ns", "Rin Cf (ns)", "network.sp"),
    ("dc_gain_db", "DC gain (dB)", "transfer.sp"), ("k3_per_v2", "k3 (1/V2)", "transfer.sp"),
    ("k5_per_v4", "k5 (1/V4)", "transfer.sp"),
    ("noise_white_nv", "white noise (nV/rtHz)", "noise.sp"), ("noise_1mhz_nv", "noise at 1 MHz (nV/rtHz)", "noise.sp"),
    ("comparator_offset_mv", "comparator offset (mV)", "offset.sp"),
    ("sampling_delay_ns", "sampling delay after the rising edge at clk (ns)", "aperture.sp"),
    ("dac_delay_rise_ns", "DAC delay, q rising (ns)", "edges.sp"),
    ("dac_delay_fall_ns", "DAC delay, q falling (ns)", "edges.sp"),
    ("gain20_transistor_db", "transistors at 20 MHz (dB)", "loop.sp"),
    ("gain20_model_db", "model at 20 MHz (dB)", "model"), ("gain20_error_db", "error at 20 MHz (dB)", "model_agreement"),
    ("band_error_db", "worst error, 1 to 100 MHz (dB)", "model_agreement_band"),
    ("band_phase_error_deg", "worst phase error, 1 to 100 MHz (deg)", "printed"),
    ("replay_error_mv", "state on the transistors' bits, worst (mV)", "model_state_replay"),
    ("decision_misses", "decisions missed on the replayed state", "model_decisions"),
    ("decision_nearest_mv", "replayed state nearest the offset at a sampling instant (mV)", "printed"),
    ("state_pk_difference_mv", "100-clock peak, model - transistors (mV)", "printed"),
]


def model_parameters(run):
    lines = []
    for figure, heading, source in MODEL_FIGURES:
        lines.append([heading, source] + [f"{printed(pathlib.Path(run) / 'spec' / 'model' / corner, figure):.4g}"
                                          for corner in CORNERS])
    print("\n".join(table(["parameter", "from"] + CORNERS, lines)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rst", action="store_true", help="one reStructuredText table of every configuration")
    parser.add_argument("--model", type=pathlib.Path, help="print the model's parameters from this run folder")
    parser.add_argument("configs", nargs="*", default=["jonri"],
                        help="NAME or NAME=VALUES_CSV (default: build/signoff/NAME/spec/values.csv)")
    args = parser.parse_args(argv)
    if args.model:
        model_parameters(args.model)
        return
    lines = []
    for config in args.configs:
        name, _, path = config.partition("=")
        path = path or ROOT / "build" / "signoff" / name / "spec" / "values.csv"
        lines += [line + (f"signoff/{name}.toml",) for line in rows(name, path)]
    if args.rst:
        restructured(lines)
    else:
        markdown([line[:4] for line in lines])


if __name__ == "__main__":
    main()
