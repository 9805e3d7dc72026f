"""Print the README's results table from a sign-off run's spec/values.csv."""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jonri.runs import limit_text, margin  # noqa: E402


def load_config(name):
    """Corners and rows of a configuration: its locked limits, then its own rows."""
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits["corner"]]
    # signoff calls a run schematic when any block in it is, so name the drawn ones
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    source = {"layout": "extracted", "schematic": "schematic"}
    if drawn:
        source["schematic"] = f"{', '.join(drawn)} extracted, rest schematic"
    return corners, limits.get("spec", []) + config.get("spec", []), source


def main(name, values_csv):
    corners, specs, source = load_config(name)
    figures = {}
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            figures.setdefault((record["row"], corner), []).append((float(record["value"]), source[record["netlist"]]))

    print("| row | limit | " + " | ".join(corners) + " | from |")
    print("|---|---|" + "---|" * len(corners) + "---|")
    for spec in specs:
        cells, sources = [], set()
        for corner in corners:
            found = figures.get((spec["name"], corner))
            if not found:
                cells.append("not run" if corner in spec.get("corners", corners) else "")
                continue
            cells.append(f"{min((value for value, _ in found), key=lambda value: margin(spec, value)):.4g}")
            sources.update(source for _, source in found)
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        if spec.get("samples"):
            name += f", worst of {spec['samples']} samples"
        print(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + f" | {', '.join(sorted(sources)) or 'not built'} |")


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "jonri"
    main(name, sys.argv[2] if len(sys.argv) > 2 else ROOT / "build" / "signoff" / name / "spec" / "values.csv")
