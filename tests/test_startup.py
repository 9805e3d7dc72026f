import numpy as np
import pytest

from jonri import measure, post

STEP = 0.1e-9
RELEASE = 100e-9


def record(state, end=1.2e-6, release=RELEASE, common=0.6):
    """rst_b, outp, outn and vcm for a differential state and an output common mode given as functions of time."""
    time = np.arange(0, end + STEP / 2, STEP)
    reset = 1.2 * np.clip((time - release) / STEP + 0.5, 0, 1)
    difference = state(time)
    middle = common(time) if callable(common) else common + 0 * time
    return time, reset, middle + difference / 2, middle - difference / 2, 0.6 + 0 * time


def write(path, columns, names=("time", "v(rst_b)", "v(outp)", "v(outn)", "v(vcm)")):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def railed(sign=1.0):
    # 0.8 V until the release, then 20 mV/ns down to a 0.1 V ripple: 0.35 V is crossed 22.5 ns later
    def state(time):
        ramp = 0.8 - 0.02e9 * np.clip(time - RELEASE, 0, None)
        ripple = 0.1 * np.sin(2 * np.pi * time / 10e-9)
        return sign * np.where(ramp > 0.1, ramp, ripple)
    return state


def figure(out):
    lines = [line for line in out.splitlines() if line.startswith("settle_ns = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def run(tmp_path, capsys, columns, band_mv=350, hold_ns=500):
    write(tmp_path / "slice_startup.dat", columns)
    status = post.main(["--dir", str(tmp_path), "slice_startup", "--band-mv", str(band_mv),
                        "--hold-ns", str(hold_ns)])
    return status, capsys.readouterr().out


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_known_answer_either_rail(tmp_path, capsys, sign):
    status, out = run(tmp_path, capsys, record(railed(sign)))
    assert status == 0
    assert figure(out) == pytest.approx(22.5, abs=0.01)


def test_band_scales_the_answer(tmp_path, capsys):
    # at 700 mV the ramp from 0.8 V is out of band for 5 ns
    status, out = run(tmp_path, capsys, record(railed()), band_mv=700)
    assert status == 0
    assert figure(out) == pytest.approx(5.0, abs=0.01)


def test_in_band_at_release_is_zero():
    time, _, plus, minus, _ = record(lambda time: 0.2 * np.sin(2 * np.pi * time / 10e-9))
    assert measure.settle_time(time, plus - minus, 0.35, RELEASE, 500e-9) == 0


def excursion(start, stop):
    """The railed start-up, out of band again from START to STOP."""
    def state(time):
        return np.where((time > start) & (time < stop), 0.4, railed()(time))
    return state


def test_late_exit_counts_not_the_first_entry(tmp_path, capsys):
    # in band 22.5 ns after the release, out again from 500 to 600 ns
    status, out = run(tmp_path, capsys, record(excursion(500e-9, 600e-9)))
    assert status == 0
    assert figure(out) == pytest.approx(500.0, abs=0.2)


def test_late_exit_too_close_to_the_end_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, record(excursion(800e-9, 900e-9)))
    assert status == 1
    assert "needed to tell" in out
    assert "settle_ns" not in out


def test_never_in_band_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, record(lambda time: 0.8 + 0 * time))
    assert status == 1
    assert "settle_ns" not in out


def test_limit_cycle_never_settles(tmp_path, capsys):
    # a loop that swings to 400 mV every 10 ns leaves the band up to the end of the record
    status, out = run(tmp_path, capsys, record(lambda time: 0.4 * np.sin(2 * np.pi * time / 10e-9)))
    assert status == 1
    assert "error:" in out
    assert "settle_ns" not in out


def test_state_outside_the_band_before_release_only():
    # a record that begins after the release cannot say when the state settled
    time, _, plus, minus, _ = record(railed())
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time[2000:], (plus - minus)[2000:], 0.35, RELEASE, 500e-9)


def test_reset_never_released_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, record(railed(), release=2e-6))
    assert status == 1
    assert "rst_b rises 0 times" in out


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["--dir", str(tmp_path), "slice_startup", "--band-mv", "350", "--hold-ns", "500"]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "slice_startup.dat"
    write(path, record(railed()))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["--dir", str(tmp_path), "slice_startup", "--band-mv", "350", "--hold-ns", "500"]) == 1
    assert "line 5001" in capsys.readouterr().out


def test_too_few_columns_fail(tmp_path, capsys):
    time, reset, plus, minus, _ = record(railed())
    write(tmp_path / "slice_startup.dat", (time, reset, plus, minus), names=("time", "v(rst_b)", "v(outp)", "v(outn)"))
    assert post.main(["--dir", str(tmp_path), "slice_startup", "--band-mv", "350", "--hold-ns", "500"]) == 1
    assert "columns" in capsys.readouterr().out


def common_mode(out):
    lines = [line for line in out.splitlines() if line.startswith("cm_error_mv = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_common_mode_known_answer(tmp_path, capsys):
    # 30 mV above vcm over the hold, 200 mV off before it
    status, out = run(tmp_path, capsys, record(railed(), common=lambda time: 0.6 + np.where(time < 500e-9, 0.2, 0.03)))
    assert status == 0
    assert common_mode(out) == pytest.approx(30.0, abs=0.01)
    assert figure(out) == pytest.approx(22.5, abs=0.01)


@pytest.mark.parametrize("rail", [0.0, 1.2])
def test_outputs_stuck_at_one_rail_fail(tmp_path, capsys, rail):
    # no differential state at all, so only the common mode tells
    status, out = run(tmp_path, capsys, record(lambda time: 0 * time, common=rail))
    assert status == 1
    assert "common mode" in out
    assert "settle_ns" not in out


@pytest.mark.parametrize("offset", [0.06, -0.06])
def test_common_mode_just_outside_fails(tmp_path, capsys, offset):
    status, out = run(tmp_path, capsys, record(railed(), common=0.6 + offset))
    assert status == 1
    assert common_mode(out) == pytest.approx(60.0, abs=0.01)
    assert "settle_ns" not in out
