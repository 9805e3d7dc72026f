"""Small layouts drawn in the test, each limit passed and missed, and inputs that must fail."""

import math
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from jonri import kit_rules

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = kit_rules.read_layer_map(kit_rules.kit_layer_map())


def draw(path, boxes, layers=LAYERS):
    """Write a GDS of one top cell with boxes given as (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, *corners in boxes:
        index = layout.layer(*layers[name])
        top.shapes(index).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def run(tmp_path, boxes, *extra):
    """Exit status and printed text of the script on the drawn boxes."""
    gds = draw(tmp_path / "cell.gds", boxes)
    out = subprocess.run([sys.executable, "-m", "jonri.kit_rules", str(gds), *extra],
                         capture_output=True, text=True, cwd=ROOT)
    return out.returncode, out.stdout + out.stderr


def verdict(tmp_path, boxes):
    """(rule, violations) for every rule with a violation, from the script's own results."""
    gds = draw(tmp_path / "cell.gds", boxes)
    _, _, results = kit_rules.check(gds)
    return {r["rule"]: r["violations"] for r in results if r["violations"]}


# ---- LU.b --------------------------------------------------------------------------------
def tie(x, y, size=1.0):
    return [("Activ.drawing", x, y, x + size, y + size), ("pSD.drawing", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def nplus(x, y, w=1.0, h=1.0):
    return [("Activ.drawing", x, y, x + w, y + h)]


@pytest.mark.parametrize("reach, fails", [(19.99, False), (20.0, False), (20.01, True)])
def test_lu_b_tie_beside(tmp_path, reach, fails):
    # a 1 um N+ square to the right of a 1 um tie, its far side at reach from the tie
    found = verdict(tmp_path, tie(0, 0) + nplus(reach, 0))
    assert (found == {"LU.b": 1}) if fails else (found == {})


@pytest.mark.parametrize("reach, fails", [(19.99, False), (20.01, True)])
def test_lu_b_tie_diagonal(tmp_path, reach, fails):
    # the N+ square off the tie's corner at 45 degrees, its far corner at reach from the tie's:
    # the reach is a circle, not a square or an octagon
    step = reach / math.sqrt(2) - 1
    found = verdict(tmp_path, tie(0, 0) + nplus(1 + step, 1 + step))
    assert (found == {"LU.b": 1}) if fails else (found == {})


def test_lu_b_every_part_of_an_area(tmp_path):
    # one N+ strip that starts next to the tie and runs on past 20 um: its far end fails
    assert verdict(tmp_path, tie(0, 0) + nplus(2, 0, w=19.0)) == {}
    assert verdict(tmp_path, tie(0, 0) + nplus(2, 0, w=19.02)) == {"LU.b": 1}


def test_lu_b_no_tie(tmp_path):
    assert verdict(tmp_path, nplus(0, 0)) == {"LU.b": 1}


def test_lu_b_what_counts(tmp_path):
    far = 40.0
    # N+ inside an n-well (an n-well tie) is not checked
    assert verdict(tmp_path, tie(0, 0) + nplus(far, 0) + [("NWell.drawing", far - 1, -1, far + 2, 2)]) == {}
    # Activ under nSD.block is no N+
    assert verdict(tmp_path, tie(0, 0) + nplus(far, 0) + [("nSD.block", far - 1, -1, far + 2, 2)]) == {}
    # Activ under pSD inside an n-well is a p-MOS, not a substrate tie
    pmos = tie(far - 5, 0) + [("NWell.drawing", far - 6, -1, far - 3, 2)]
    assert verdict(tmp_path, tie(0, 0) + nplus(far, 0) + pmos) == {"LU.b": 1}
    # the same p+ outside the well is a tie
    assert verdict(tmp_path, tie(0, 0) + nplus(far, 0) + tie(far - 5, 0)) == {}
    # under PWell.block there is no p-well: the N+ there is not checked, nor is a tie there one
    assert verdict(tmp_path, tie(0, 0) + nplus(far, 0) + [("PWell.block", far - 1, -1, far + 2, 2)]) == {}
    blocked_tie = tie(far - 5, 0) + [("PWell.block", far - 6, -1, far - 3, 2)]
    assert verdict(tmp_path, tie(0, 0) + nplus(far, 0) + blocked_tie) == {"LU.b": 1}


# ---- space beside a wide line ------------------------------------------------------------
def pair(layer, width, gap, run, length=None, neighbour=0.2):
    """A line of this width and a neighbour above it at gap, the two side by side over run."""
    length = length or run + 10.0
    start = (length - run) / 2 if run < length else 0.0
    return [(layer, 0, 0, length, width),
            (layer, start, width + gap, start + run, width + gap + neighbour)]


# (rule, layer, wide limit, space, run) for the small-width rules
NARROW = [("M1.e", "Metal1.drawing", 0.3, 0.22, 1.0)] + \
    [(f"M{n}.e", f"Metal{n}.drawing", 0.39, 0.24, 1.0) for n in (2, 3, 4, 5)]


@pytest.mark.parametrize("rule, layer, wide, space, run", NARROW)
def test_wide_gap(tmp_path, rule, layer, wide, space, run):
    width = wide + 0.01
    assert verdict(tmp_path, pair(layer, width, space - 0.005, 5.0)) == {rule: 1}
    assert verdict(tmp_path, pair(layer, width, space, 5.0)) == {}
    assert verdict(tmp_path, pair(layer, width, space + 0.005, 5.0)) == {}


@pytest.mark.parametrize("rule, layer, wide, space, run", NARROW)
def test_wide_width(tmp_path, rule, layer, wide, space, run):
    gap = space - 0.02
    assert verdict(tmp_path, pair(layer, wide, gap, 5.0)) == {}
    assert verdict(tmp_path, pair(layer, wide - 0.005, gap, 5.0)) == {}
    assert verdict(tmp_path, pair(layer, wide + 0.005, gap, 5.0)) == {rule: 1}


@pytest.mark.parametrize("rule, layer, wide, space, run", NARROW)
def test_wide_run(tmp_path, rule, layer, wide, space, run):
    width, gap = wide + 0.01, space - 0.02
    assert verdict(tmp_path, pair(layer, width, gap, run - 0.005)) == {}
    assert verdict(tmp_path, pair(layer, width, gap, run)) == {}
    assert verdict(tmp_path, pair(layer, width, gap, run + 0.005)) == {rule: 1}


def test_wide_run_is_the_overlap(tmp_path):
    # a long neighbour that passes the line's end overlaps it by 0.9 um only
    line = [("Metal1.drawing", 0, 0, 10, 0.4)]
    assert verdict(tmp_path, line + [("Metal1.drawing", 9.1, 0.6, 30, 0.8)]) == {}
    assert verdict(tmp_path, line + [("Metal1.drawing", 8.9, 0.6, 30, 0.8)]) == {"M1.e": 1}


def test_wide_notch(tmp_path):
    # one U-shaped Metal1 shape: a 0.2 um notch beside its wide arm, 3 um deep
    shape = [("Metal1.drawing", 0, 0, 1.0, 4.0), ("Metal1.drawing", 1.0, 0, 1.2, 1.0),
             ("Metal1.drawing", 1.2, 0, 1.4, 4.0)]
    assert verdict(tmp_path, shape) == {"M1.e": 1}


# the 0.6 um rule on Metal1 and on a Metal2 to Metal5 layer
@pytest.mark.parametrize("rule, layer", [("M1.f", "Metal1.drawing"), ("M3.f", "Metal3.drawing")])
def test_very_wide(tmp_path, rule, layer):
    # gap
    assert verdict(tmp_path, pair(layer, 10.01, 0.59, 20.0)) == {rule: 1}
    assert verdict(tmp_path, pair(layer, 10.01, 0.6, 20.0)) == {}
    # width
    assert verdict(tmp_path, pair(layer, 10.0, 0.5, 20.0)) == {}
    assert verdict(tmp_path, pair(layer, 9.99, 0.5, 20.0)) == {}
    assert verdict(tmp_path, pair(layer, 10.01, 0.5, 20.0)) == {rule: 1}
    # run
    assert verdict(tmp_path, pair(layer, 10.01, 0.5, 9.99)) == {}
    assert verdict(tmp_path, pair(layer, 10.01, 0.5, 10.0)) == {}
    assert verdict(tmp_path, pair(layer, 10.01, 0.5, 10.01)) == {rule: 1}


def test_topmetal2(tmp_path):
    layer = "TopMetal2.drawing"
    # gap
    assert verdict(tmp_path, pair(layer, 5.01, 4.99, 60.0, neighbour=2.0)) == {"TM2.bR": 1}
    assert verdict(tmp_path, pair(layer, 5.01, 5.0, 60.0, neighbour=2.0)) == {}
    # width
    assert verdict(tmp_path, pair(layer, 4.99, 3.0, 60.0, neighbour=2.0)) == {}
    assert verdict(tmp_path, pair(layer, 5.0, 3.0, 60.0, neighbour=2.0)) == {}
    assert verdict(tmp_path, pair(layer, 5.01, 3.0, 60.0, neighbour=2.0)) == {"TM2.bR": 1}
    # run
    assert verdict(tmp_path, pair(layer, 5.01, 3.0, 49.99, neighbour=2.0)) == {}
    assert verdict(tmp_path, pair(layer, 5.01, 3.0, 50.0, neighbour=2.0)) == {}
    assert verdict(tmp_path, pair(layer, 5.01, 3.0, 50.01, neighbour=2.0)) == {"TM2.bR": 1}
    # a wide line inside an inductor's IND region is not checked, as the kit phrases TM2.bR
    ind = [("IND.drawing", -1, -1, 71, 6.01)]
    assert verdict(tmp_path, pair(layer, 5.01, 3.0, 60.0, neighbour=2.0) + ind) == {}


def test_counts_printed(tmp_path):
    status, text = run(tmp_path, tie(0, 0) + nplus(25, 0) + pair("Metal2.drawing", 0.4, 0.2, 2.0))
    assert status == 1
    assert re.search(r"^LU\.b .* 1 N\+ areas outside NWell, 1 substrate ties; .*: 1", text, re.M)
    assert re.search(r"^M2\.e +Metal2 +2 polygons, 1 parts wider than 0.39 um; .*: 1", text, re.M)
    assert re.search(r"^M1\.e +Metal1 +0 polygons", text, re.M)
    assert "kit_rules: FAIL, 2 violations" in text
    status, text = run(tmp_path, tie(0, 0) + nplus(5, 0) + pair("Metal2.drawing", 0.4, 0.3, 2.0))
    assert status == 0, text
    assert "kit_rules: PASS, 0 violations" in text


# ---- inputs that must fail -----------------------------------------------------------------
GOOD = tie(0, 0) + nplus(5, 0)


def test_missing_layer_map(tmp_path):
    status, text = run(tmp_path, GOOD, "--layers", str(tmp_path / "none.lyp"))
    assert status == 2 and "missing" in text


def test_layer_map_lacking_a_layer(tmp_path):
    kit = kit_rules.kit_layer_map().read_text()
    lacking = re.sub(r"<name>NWell\.drawing</name>", "<name>NWell.gone</name>", kit)
    assert lacking != kit
    (tmp_path / "lacking.lyp").write_text(lacking)
    status, text = run(tmp_path, GOOD, "--layers", str(tmp_path / "lacking.lyp"))
    assert status == 2 and "lacks NWell.drawing" in text


def test_garbled_layer_map(tmp_path):
    (tmp_path / "garbled.lyp").write_text(kit_rules.kit_layer_map().read_text()[:5000])
    status, text = run(tmp_path, GOOD, "--layers", str(tmp_path / "garbled.lyp"))
    assert status == 2


def test_no_pdk_root(tmp_path, monkeypatch):
    gds = draw(tmp_path / "cell.gds", GOOD)
    assert kit_rules.main([str(gds)]) == 0
    monkeypatch.delenv("PDK_ROOT")
    assert kit_rules.main([str(gds)]) == 2


def test_layer_numbers_come_from_the_map(tmp_path):
    # the same drawing, with Metal1 moved to another number in the map: only that number is read
    kit = kit_rules.kit_layer_map().read_text()
    moved = re.sub(r"(<name>Metal1\.drawing</name>\s*<source>)8/0", r"\g<1>200/0", kit)
    assert moved != kit
    (tmp_path / "moved.lyp").write_text(moved)
    moved_layers = kit_rules.read_layer_map(tmp_path / "moved.lyp")
    assert moved_layers["Metal1.drawing"] == (200, 0)
    boxes = GOOD + pair("Metal1.drawing", 0.4, 0.2, 2.0)
    draw(tmp_path / "kit.gds", boxes)
    draw(tmp_path / "moved.gds", boxes, moved_layers)
    assert kit_rules.main([str(tmp_path / "kit.gds")]) == 1
    assert kit_rules.main([str(tmp_path / "kit.gds"), "--layers", str(tmp_path / "moved.lyp")]) == 0
    assert kit_rules.main([str(tmp_path / "moved.gds"), "--layers", str(tmp_path / "moved.lyp")]) == 1


def test_missing_gds(tmp_path):
    assert kit_rules.main([str(tmp_path / "none.gds")]) == 2


@pytest.mark.parametrize("garble", ["truncated", "noise", "empty"])
def test_garbled_gds(tmp_path, garble):
    gds = draw(tmp_path / "good.gds", GOOD + pair("Metal1.drawing", 0.4, 0.3, 2.0) * 50)
    data = gds.read_bytes()
    bad = {"truncated": data[: len(data) // 2], "noise": bytes(range(256)) * 8, "empty": b""}[garble]
    (tmp_path / "bad.gds").write_bytes(bad)
    assert kit_rules.main([str(tmp_path / "good.gds")]) == 0
    assert kit_rules.main([str(tmp_path / "bad.gds")]) == 2


def test_nothing_to_check(tmp_path):
    # a readable GDS with no shape on any checked layer is no pass
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(63, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "other.gds"))
    assert kit_rules.main([str(tmp_path / "other.gds")]) == 2


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("a", "b"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1.drawing"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "two.gds"))
    assert kit_rules.main([str(tmp_path / "two.gds")]) == 2
    assert kit_rules.main([str(tmp_path / "two.gds"), "--top", "a"]) == 0
