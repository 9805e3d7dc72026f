import itertools
import tomllib

import pytest

from jonri import crossings


def locked():
    with open(crossings.LIMITS, "rb") as handle:
        return tomllib.load(handle)


# crossing corners
def test_every_crossing_once():
    corners = locked()["corner"]
    temps = {min(c["temp"] for c in corners), max(c["temp"] for c in corners)}
    supplies = {min(c["vdd"] for c in corners), max(c["vdd"] for c in corners)}
    found = [crossings.point(c["process"], c["res"], c["temp"], c["vdd"]) for c in crossings.crossings()]
    wanted = [crossings.point(*combination) for combination in
              itertools.product(crossings.PROCESSES, ["wcs", "bcs"], temps, supplies)]
    assert sorted(found) == sorted(wanted)


def test_passives_move_together():
    for corner in crossings.crossings():
        assert corner["res"] == corner["cap"] == corner["hbt"]


# row judgement
def rows():
    return {row["name"]: row for row in locked()["spec"]}


def test_row_with_its_own_temperature():
    row = rows()["ota_ugf_hot"]
    assert crossings.applies(row, {"temp": 85, "vdd": 1.14})
    assert not crossings.applies(row, {"temp": -20, "vdd": 1.14})
    assert crossings.applies(rows()["ota_ugf"], {"temp": -20, "vdd": 1.14})


@pytest.mark.parametrize("value, met", [(200, True), (190, True), (189.9, False), (210.1, False)])
def test_two_sided_margin(value, met):
    assert (crossings.margin(rows()["hd2_swing"], value) >= 0) == met


def test_negative_limit_margin():
    assert crossings.margin(rows()["hd2"], -62.0) == pytest.approx(2.0)
    assert crossings.margin(rows()["hd2"], -58.0) < 0


def test_least_slack_and_where():
    assert crossings.least({"tt_wcs_cold_low": 1.9, "ss_wcs_cold_low": 1.81, "ff_bcs_hot_high": 2.1}) == \
        (1.81, "ss_wcs_cold_low")
    assert crossings.least({"tt_wcs_cold_low": 1.9, "ss_wcs_cold_low": None}) is None
    assert crossings.least({}) is None
