import pytest

from jonri import records


def fake_bench(tmp_path, status="0", log="", folders=None):
    folder = tmp_path / "state_record"
    folder.mkdir()
    (folder / "status").write_text(status + "\n")
    (folder / "sim.log").write_text(log)
    for name, text in (folders or {}).items():
        run = folder / "signoff" / "spec" / "state_record" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return records.Bench(tmp_path, "state_record")


def test_printed_figure_and_sample_folder(tmp_path):
    bench = fake_bench(tmp_path, folders={"tt": "state_pk_mv = 231.78\n", "ff_sample_3": "state_pk_mv = -12.5\n"})
    assert bench.figure("tt", "state_pk_mv") == pytest.approx(231.78)
    assert bench.figure("ff", "state_pk_mv", sample=3) == pytest.approx(-12.5)
    assert bench.failures == []


def test_missing_or_garbled_figures_are_failures(tmp_path):
    bench = fake_bench(tmp_path, folders={"tt": "state_pk_mv = lots\n", "ss": "tau_ns = 9.1\n"})
    assert bench.figure("tt", "state_pk_mv") is None
    assert bench.figure("ss", "state_pk_mv") is None
    assert bench.figure("ff", "state_pk_mv") is None
    assert len(bench.failures) == 3


def test_bad_status_and_failed_lines_are_listed(tmp_path):
    bench = fake_bench(tmp_path, status="2", log="state_record tt: failed: error: loop.sp failed at tt\n")
    reasons = [reason for _, reason in bench.failures]
    assert any("status 2" in reason for reason in reasons)
    assert any("loop.sp failed" in reason for reason in reasons)


def test_no_status_is_a_failure(tmp_path):
    (tmp_path / "state_record").mkdir()
    bench = records.Bench(tmp_path, "state_record")
    assert bench.failures


def test_verdict_and_difference():
    assert records.verdict(350.0) == "met"
    assert records.verdict(350.1) == "missed"
    assert records.verdict(None) == "failed"
    assert records.difference(205.0, 219.6) == pytest.approx(-14.6)
    assert records.difference(None, 219.6) is None


def test_plan_covers_every_point_once():
    plan = {bench: (names, samples) for bench, names, samples in records.plan()}
    names, samples = plan["state_record"]
    assert len(names) == len(set(names)) == 45 and samples == 0
    assert plan["linearity_record"] == (["ss", "ff"], 25)
