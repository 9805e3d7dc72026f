"""Deliberate bugs planted in a copy of the circuits, and what the benches must do with them."""

import pathlib
import re
import shutil
import subprocess

import pytest

from jonri import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def listed_misses():
    misses = {}
    for line in (CASES / "misses.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            misses[name] = reason.strip()
    return misses


def planted_copy(tmp_path, patch):
    for folder in ("circuits", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def run_bench(copy, bench, corner):
    output, failed = corners.run(copy / "benches" / f"{bench}.sp", corner, copy / "run")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return output, failed, figures


def check_listed(name, caught, detail):
    misses = listed_misses()
    if name in misses:
        assert not caught, f"{name} is caught now: take it off tests/cases/misses.txt"
        pytest.xfail(f"listed miss: {misses[name]} ({detail})")
    assert caught, detail


def test_negative_gnet_is_reported(tmp_path):
    copy = planted_copy(tmp_path, "gnet_negative.patch")
    output, failed, figures = run_bench(copy, "ota_ac", "tt")
    failed_itself = failed and "error: outputs" in output
    if "gnet_us" in figures:
        detail = f"ota_ac printed gnet_us = {figures['gnet_us']:g}"
    elif failed_itself:
        detail = "ota_ac failed its own operating-point check"
    else:
        detail = "ota_ac gave neither a g_net nor its own failure:\n" + output[-2000:]
    caught = failed_itself or (not failed and figures.get("gnet_us", 0) < 0)
    check_listed("gnet_negative", caught, detail)
