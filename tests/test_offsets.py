import argparse
import pathlib

import numpy as np
import pytest

from jonri import measure, offsets
from jonri.decks import BenchError
from jonri.offsets import COARSE, FINE, Ramp

PERIOD = 5e-9
START = 20e-9
VCM = 0.6


def comparator(ramp, center, offset, hysteresis=0.0, flips=None, step=25e-12):
    """Clock, decision and input of a Schmitt-trigger comparator on offset.sp's ramp.

    FLIPS holds the numbers of rising edges whose decision is forced the other way."""
    time = np.arange(0, START + (2 * ramp.clocks + 1) * PERIOD, step)
    phase = time % PERIOD
    clock = np.clip(np.minimum(phase, PERIOD / 2 - phase + 50e-12) / 50e-12, 0, 1) * 1.2

    # ramp up from center - span/2 and back, as the deck's PWL source
    corners = [0, START, START + ramp.clocks * PERIOD, START + 2 * ramp.clocks * PERIOD]
    levels = [center - ramp.span / 2, center - ramp.span / 2, center + ramp.span / 2, center - ramp.span / 2]
    state = np.interp(time, corners, levels)

    # decisions at each rising edge, on q 0.3 ns later
    edges = np.arange(0, time[-1], PERIOD) + 25e-12
    bits = []
    bit = False
    for number, value in enumerate(np.interp(edges, corners, levels)):
        if bit and value < offset - hysteresis / 2:
            bit = False
        elif not bit and value > offset + hysteresis / 2:
            bit = True
        bits.append(bit != bool(flips and number in flips))
    latest = np.searchsorted(edges + 0.3e-9, time, side="right") - 1
    decision = np.where(latest >= 0, np.array(bits, dtype=float)[np.maximum(latest, 0)], 0.0) * 1.2
    return time, clock, decision, state


def thresholds(ramp, center, offset, hysteresis=0.0, flips=None):
    time, clock, decision, state = comparator(ramp, center, offset, hysteresis, flips)
    return offsets.ramp_thresholds(time, clock, decision, state, ramp, center)


class Bench:
    """Stands in for a Corner: writes the synthetic comparator's offset.dat for each ramp asked for."""

    def __init__(self, folder, offset, hysteresis=0.0, drift=0.0):
        self.folder = pathlib.Path(folder)
        self.offset = offset
        self.hysteresis = hysteresis
        self.drift = drift
        self.ramps = []

    def simulate(self, deck, **params):
        ramp = Ramp(float(params["span"]), int(params["ramp"]))
        center = float(params["center"])
        offset = self.offset + self.drift * len(self.ramps)
        self.ramps.append((ramp, center))
        time, clock, decision, state = comparator(ramp, center, offset, self.hysteresis)
        folder = self.folder / pathlib.Path(deck).stem
        folder.mkdir(parents=True, exist_ok=True)
        columns = np.column_stack([time, clock, decision, VCM + state / 2, VCM - state / 2])
        np.savetxt(folder / "offset.dat", columns, header="time v(clk) v(d) v(outp) v(outn)", comments="")
        return folder, ""

    def sample(self, seed):
        return Bench(self.folder / f"sample_{seed}", 1e-3 * seed - 3.3e-3, self.hysteresis)


# known answers
@pytest.mark.parametrize("offset", [-21.37e-3, -9.137e-3, -0.2113e-3, 0.0131e-3, 2.718e-3, 14.61e-3])
@pytest.mark.parametrize("hysteresis", [0.0, 0.173e-3])
def test_coarse_ramp_recovers_offset_and_hysteresis(offset, hysteresis):
    found, width = thresholds(COARSE, 0.0, offset, hysteresis)
    assert abs(found - offset) <= COARSE.step / 2
    assert abs(width - hysteresis) <= COARSE.step


@pytest.mark.parametrize("offset", [-0.8137e-3, -0.0113e-3, 0.4131e-3, 0.9021e-3])
@pytest.mark.parametrize("hysteresis", [0.0, 0.0371e-3, 0.523e-3])
def test_fine_ramp_recovers_offset_and_hysteresis(offset, hysteresis):
    center = 0.2e-3
    found, width = thresholds(FINE, center, center + offset, hysteresis)
    assert abs(found - center - offset) <= FINE.step / 2
    assert abs(width - hysteresis) <= FINE.step


@pytest.mark.parametrize("offset, hysteresis", [(-14.6123e-3, 0.0), (-6.1234e-3, 0.0), (3.3071e-3, 0.211e-3),
                                                (0.0173e-3, 0.0)])
def test_offset_comes_from_the_fine_ramp(tmp_path, offset, hysteresis):
    bench = Bench(tmp_path, offset, hysteresis)
    found, width = offsets.comparator_offset(bench)
    assert [ramp for ramp, _ in bench.ramps] == [COARSE, FINE]
    assert abs(bench.ramps[1][1] - offset) <= COARSE.step / 2
    assert abs(found - offset) <= FINE.step / 2
    assert abs(width - hysteresis) <= FINE.step
    assert (tmp_path / "offset_coarse" / "offset.dat").is_file()
    assert (tmp_path / "offset_fine" / "offset.dat").is_file()


def test_samples_in_seed_order(tmp_path):
    seeds = [5, 1, 3]
    found = offsets.offset_samples(Bench(tmp_path, 0.0), seeds, jobs=2)
    for seed, offset in zip(seeds, found):
        assert abs(offset - (1e-3 * seed - 3.3e-3)) <= FINE.step / 2


# refusals
def test_decision_that_flips_twice_fails():
    with pytest.raises(measure.MeasureError, match="changed 2 times on the rising"):
        thresholds(COARSE, 0.0, 1.1e-3, flips=set(range(60, 84)))


def test_glitch_on_the_falling_ramp_fails():
    with pytest.raises(measure.MeasureError, match="changed 3 times on the falling"):
        thresholds(FINE, 0.0, 0.1e-3, flips={70})


def test_decision_against_the_ramp_fails():
    time, clock, decision, state = comparator(COARSE, 0.0, 1.1e-3)
    with pytest.raises(measure.MeasureError, match="against the ramp"):
        offsets.ramp_thresholds(time, clock, 1.2 - decision, state, COARSE, 0.0)


@pytest.mark.parametrize("offset", [40e-3, -40e-3])
def test_decision_that_never_flips_fails(offset):
    with pytest.raises(measure.MeasureError, match="changed 0 times"):
        thresholds(COARSE, 0.0, offset)


def test_flip_near_the_end_fails():
    with pytest.raises(measure.MeasureError, match="near the end"):
        thresholds(FINE, 0.0, 1.31e-3)


def test_short_record_fails():
    time, clock, decision, state = comparator(FINE, 0.0, 0.0)
    keep = time < START + FINE.clocks * PERIOD
    with pytest.raises(measure.MeasureError, match="rising edges"):
        offsets.ramp_thresholds(time[keep], clock[keep], decision[keep], state[keep], FINE, 0.0)


def test_coarse_fine_step_is_refused_before_simulating(tmp_path):
    bench = Bench(tmp_path, 1.0e-3)
    with pytest.raises(measure.MeasureError, match="coarser than 0.050 mV"):
        offsets.comparator_offset(bench, fine=Ramp(2e-3, 39))
    assert bench.ramps == []


def test_fine_step_at_the_limit_is_taken(tmp_path):
    found, _ = offsets.comparator_offset(Bench(tmp_path, 1.0123e-3), fine=Ramp(3e-3, 60))
    assert abs(found - 1.0123e-3) <= 0.025e-3


def test_flip_missed_by_the_fine_ramp_fails(tmp_path):
    # the offset moves by 2 mV between the ramps, so the fine one never sees it
    with pytest.raises(measure.MeasureError, match="changed 0 times"):
        offsets.comparator_offset(Bench(tmp_path, 1.3e-3, drift=2e-3))


def test_failed_sample_names_its_seed(tmp_path):
    with pytest.raises(measure.MeasureError, match="seed 40: "):
        offsets.offset_samples(Bench(tmp_path, 0.0), [1, 40])


def test_nominal_offset_beyond_a_fine_step_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="nominal comparator"):
        offsets.nominal_symmetry(Bench(tmp_path, 0.0813e-3))


def test_nominal_offset_within_a_fine_step_is_taken(tmp_path):
    found, _ = offsets.nominal_symmetry(Bench(tmp_path, 0.0123e-3))
    assert abs(found) <= FINE.step


def test_seed_lists():
    assert offsets.seed_list("1-4,9") == [1, 2, 3, 4, 9]
    for text in ("3-1", "1,1", "", "a-b"):
        with pytest.raises(argparse.ArgumentTypeError):
            offsets.seed_list(text)


def offset_record(corner, offsets, seeds=None):
    seeds = list(range(1, len(offsets) + 1)) if seeds is None else seeds
    return {"corner": corner, "seeds": seeds, "samples": [[value, 0.0] for value in offsets]}, ("abc1234", {})


def test_comparison_gives_sigma_and_worst_before_and_after():
    before = [offset_record("ff", [-14.425e-3, 2e-3, 4e-3]), offset_record("tt", [1e-3, -1e-3, 3e-3])]
    after = [offset_record("tt", [0.5e-3, -0.5e-3, 1e-3]), offset_record("ff", [-5e-3, 1e-3, 2e-3])]
    rows = offsets.comparison(before, after)
    assert [row[0] for row in rows] == ["tt", "ff"]
    assert rows[1][1] == offsets.millivolts(offsets.sample_sigma([-14.425e-3, 2e-3, 4e-3]))
    assert rows[1][3] == "-14.425 (1)"
    assert rows[1][4] == "-5.000 (1)"
    assert rows[0][4] == "1.000 (3)"


def test_comparison_refuses_other_seeds_or_a_missing_corner():
    with pytest.raises(BenchError, match="different seeds"):
        offsets.comparison([offset_record("tt", [1e-3, 2e-3], [1, 2])], [offset_record("tt", [1e-3, 2e-3], [1, 3])])
    with pytest.raises(BenchError, match="no earlier run at ff"):
        offsets.comparison([offset_record("tt", [1e-3, 2e-3])], [offset_record("ff", [1e-3, 2e-3])])
