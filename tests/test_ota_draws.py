"""The OTA gets the same mismatch draws in its own decks as inside the integrator and the slice."""

import pathlib
import shutil

import pytest

from jonri import corners, decks

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def input_offset(tmp_path, deck, seed):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not (corners.MODELS / "cornerMOSlv.lib").is_file():
        pytest.fail(f"the kit's models are missing from {corners.MODELS}")
    header = tmp_path / f"header_{seed}.spice"
    header.write_text(decks.sample_header(corners.header(corners.load_corners()["tt"], seed), seed))
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".include {decks.CIRCUITS / name}\n" for name in ("ota.spice", "integrator_rc.spice")))
    corner = decks.Corner(header, cells, tmp_path / f"{deck.stem}_{seed}", 27.0, "tt")
    _, log = corner.simulate(deck)
    return decks.printed(log, "ota_e_zero_mv")


@pytest.mark.parametrize("seed", [3, 11])
def test_ota_alone_and_inside_the_integrator_draw_alike(tmp_path, seed):
    # The OTA is the first instance with kit devices in both decks, so it takes the first draws.
    alone = input_offset(tmp_path, decks.DECKS / "transfer.sp", seed)
    inside = input_offset(tmp_path, CASES / "ota_inside_integrator.sp", seed)
    assert abs(alone) > 0.01
    assert inside == pytest.approx(alone, abs=1e-6)


def instances(path):
    return [line.split()[-1] for line in path.read_text().splitlines() if line[:1].lower() == "x"]


def test_benches_compared_sample_by_sample_place_the_ota_first():
    assert instances(decks.ROOT / "benches" / "hd2.sp")[0] == "integrator"
    assert instances(decks.ROOT / "benches" / "state.sp")[0] == "slice"
    assert instances(decks.CIRCUITS / "slice.spice")[0] == "integrator"
    assert instances(decks.CIRCUITS / "integrator.spice")[0] == "ota"
