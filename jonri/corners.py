"""Run a deck body at one locked corner, outside sign-off (sizing sweeps and characterisation)."""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jonri.limits.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PASSIVE = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
DIODE = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner, seed=None):
    process = corner["process"]
    mos = f"mos_{process}" + ("_mismatch" if seed is not None else "")
    lines = [f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C"]
    lines.append(f".lib {MODELS}/cornerMOSlv.lib {mos}")
    lines.append(f".lib {MODELS}/cornerMOShv.lib {mos}")
    for kind, lib in (("res", "cornerRES.lib"), ("cap", "cornerCAP.lib"), ("hbt", "cornerHBT.lib")):
        section = f"{kind}_{PASSIVE[corner.get(kind, 'typ')]}"
        lines.append(f".lib {MODELS}/{lib} {section}")
    lines.append(f".lib {MODELS}/cornerDIO.lib dio_{DIODE[process]}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines.append(f".include {CELLS}")
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def error_lines(log):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in log.splitlines()
            if line.lstrip().lower().startswith(("error", "fatal")) or "interrupted due to error" in line.lower()]


def absolute_includes(lines, folder):
    """Point relative .include paths at the deck's own folder, since the deck runs elsewhere."""
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            path = pathlib.Path(fields[1].strip("'\""))
            if not path.is_absolute():
                line = f".include {(folder / path).resolve()}\n"
        out.append(line)
    return out


def run(deck, corner_name, run_dir, seed=None):
    corners = load_corners()
    if corner_name not in corners:
        raise SystemExit(f"unknown corner {corner_name!r}; the locked corners are {', '.join(corners)}")
    deck = pathlib.Path(deck).resolve()
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit())

    # The title line stays first, so the corner goes in right after it.
    body = deck.read_text().splitlines(keepends=True)
    text = body[0] + header(corners[corner_name], seed) + "".join(absolute_includes(body[1:], deck.parent))
    run_deck = run_dir / f"{deck.stem}.{corner_name}.sp"
    run_deck.write_text(text)

    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    env.pop("SPICE_ASCIIRAWFILE", None)
    result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=run_dir, env=env,
                            capture_output=True, text=True)
    (run_dir / f"{deck.stem}.{corner_name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or bool(error_lines(result.stdout + result.stderr))
    return result.stdout, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--seed", type=int, help="load the mismatch sections with this seed")
    args = parser.parse_args(argv)
    output, failed = run(args.deck, args.corner, args.run_dir, args.seed)
    sys.stdout.write(output)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
