"""Under a fixed seed the kit's mismatch draws go to instances in netlist order."""

import pathlib
import re
import shutil
import subprocess

import pytest

from jonri import corners, decks

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SEED = 7
CURRENT = re.compile(r"^i\(vdrain(\d)\)\s*=\s*(\S+)\s*$", re.M)


def drain_currents(tmp_path, deck, seed=SEED, mismatch=True):
    """Drain current of each device of DECK at the tt corner, by its number."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not (corners.MODELS / "cornerMOSlv.lib").is_file():
        pytest.fail(f"the kit's models are missing from {corners.MODELS}")

    tt = corners.load_corners()["tt"]
    header = decks.sample_header(corners.header(tt, seed), seed) if mismatch else corners.header(tt)
    title, body = (CASES / deck).read_text().split("\n", 1)
    folder = tmp_path / f"{pathlib.Path(deck).stem}_{seed}_{'mismatch' if mismatch else 'nominal'}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(corners.spiceinit())
    (folder / "run.sp").write_text(title + "\n" + header + body)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not corners.error_lines(log), log[-2000:]
    found = {int(number): abs(float(value)) for number, value in CURRENT.findall(log)}
    devices = len(re.findall(r"^xm\d ", body, re.M))
    assert len(found) == devices, f"{len(found)} currents printed for {devices} devices"
    return [found[number] for number in sorted(found)]


def test_nominal_devices_agree(tmp_path):
    currents = drain_currents(tmp_path, "instance_order.sp", mismatch=False)
    assert currents[0] > 1e-6
    assert currents == pytest.approx([currents[0]] * 3, rel=1e-9)


def test_draws_follow_instance_order(tmp_path):
    three = drain_currents(tmp_path, "instance_order.sp")
    four = drain_currents(tmp_path, "instance_order_inserted.sp")

    # every identical device has a draw of its own
    assert min(abs(a / b - 1) for a, b in [(three[0], three[1]), (three[1], three[2]), (three[0], three[2])]) > 1e-5

    # the inserted device takes the first draw and each later one moves down by one
    assert four[:3] == pytest.approx(three, rel=1e-9)
    for old, new in zip(three, four[1:]):
        assert abs(new / old - 1) > 1e-5
    assert all(abs(four[3] / current - 1) > 1e-5 for current in three)


def test_same_seed_same_draws(tmp_path):
    for name in ("first", "again"):
        (tmp_path / name).mkdir()
    first = drain_currents(tmp_path / "first", "instance_order.sp")
    again = drain_currents(tmp_path / "again", "instance_order.sp")
    other = drain_currents(tmp_path, "instance_order.sp", seed=SEED + 1)
    assert again == pytest.approx(first, rel=1e-9)
    assert all(abs(a / b - 1) > 1e-5 for a, b in zip(first, other))
