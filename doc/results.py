"""Print the README's results table from a sign-off run's spec/values.csv."""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def worst(spec, values):
    # a row with only a lower bound is worst at its lowest value, otherwise at its highest
    return min(values) if "min" in spec and "max" not in spec else max(values)


def main(values_csv):
    with open(ROOT / "signoff" / "jonri.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    figures = {}
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            figures.setdefault((record["row"], corner), []).append((float(record["value"]), record["netlist"]))

    print("| row | limit | " + " | ".join(CORNERS) + " | from |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for spec in specs:
        cells, sources = [], set()
        for corner in CORNERS:
            found = figures.get((spec["name"], corner))
            if not found:
                cells.append("not run" if corner in spec.get("corners", CORNERS) else "")
                continue
            cells.append(f"{worst(spec, [value for value, _ in found]):.4g}")
            sources.update(source for _, source in found)
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        if spec.get("samples"):
            name += f", worst of {spec['samples']} samples"
        print(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + f" | {', '.join(sorted(sources)) or 'not built'} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "jonri" / "spec" / "values.csv")
