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


# the DC record and the mismatch sample
def test_dc_figures_from_known_bits():
    # 300 high of 400 is a mean of 0.5, so 100 mV at a 200 mV DAC level against 120 mV in
    transistors = [1] * 300 + [0] * 100
    own = [1] * 301 + [0] * 99
    errors = [0.001] * 100 + [-0.003] + [0.0] * 299
    found = records.dc_figures(transistors, own, 0.2, 0.12, errors)
    assert found["transistor_mean"] == pytest.approx(0.5)
    assert found["transistor_estimate_mv"] == pytest.approx(100.0)
    assert found["transistor_transfer"] == pytest.approx(100 / 120)
    assert found["model_estimate_mv"] == pytest.approx(101.0)
    assert found["transfer_ratio"] == pytest.approx(1.01)
    assert found["replay_error_100_mv"] == pytest.approx(1.0)
    assert found["replay_error_mv"] == pytest.approx(3.0)
    assert found["dc_clocks"] == 400


def test_dc_figures_refuse_records_of_different_lengths():
    with pytest.raises(ValueError):
        records.dc_figures([1, 0, 1], [1, 0], 0.2, 0.12, [0, 0, 0])
    with pytest.raises(ValueError):
        records.dc_figures([1, 0], [1, 0], 0.2, 0.12, [0, 0, 0])
    with pytest.raises(ValueError):
        records.dc_figures([1, 2], [1, 0], 0.2, 0.12, [0, 0])


DC_LOG = """transistor_mean = 0.585
model_mean = 0.585
transistor_estimate_mv = 117
model_estimate_mv = 117
transistor_transfer = 0.975
model_transfer = 0.975
transfer_ratio = 1
replay_error_100_mv = 1.25
replay_error_mv = 3.5
decision_misses = 0
dc_input_mv = 120
dc_clocks = 400
"""


def bench_folder(tmp_path, bench, where, text, status="0", log=None):
    folder = tmp_path / bench
    run = folder / "signoff" / "spec" / bench / where
    run.mkdir(parents=True)
    (folder / "status").write_text(status + "\n")
    (folder / "sim.log").write_text(log if log is not None else f"{bench} {where}: transfer_ratio=1\n")
    (run / "command.log").write_text(text)


def test_dc_section_judges_both_aims(tmp_path):
    bench_folder(tmp_path, "dc_record", "tt", DC_LOG)
    text, failures = records.dc_section(tmp_path)
    words = " ".join(" ".join(text).split())
    assert failures == []
    assert "0.00% apart against an aim of 0.2%, which is met" in words
    assert "3.50 mV against an aim of 4 mV, which is met" in words
    assert "0.975" in words


def test_dc_section_misses_a_wide_replay(tmp_path):
    bench_folder(tmp_path, "dc_record", "tt", DC_LOG.replace("replay_error_mv = 3.5", "replay_error_mv = 4.2")
                 .replace("transfer_ratio = 1\n", "transfer_ratio = 1.0085\n"))
    words = " ".join(" ".join(records.dc_section(tmp_path)[0]).split())
    assert "0.85% apart against an aim of 0.2%, which is missed" in words
    assert "4.20 mV against an aim of 4 mV, which is missed" in words


@pytest.mark.parametrize("change", [
    lambda log: log.replace("transfer_ratio = 1\n", ""),
    lambda log: log.replace("replay_error_mv = 3.5", "replay_error_mv = nan"),
    lambda log: "error: state.sp failed at tt\n",
])
def test_dc_section_fails_a_missing_or_garbled_record(tmp_path, change):
    bench_folder(tmp_path, "dc_record", "tt", change(DC_LOG))
    text, failures = records.dc_section(tmp_path)
    assert failures
    assert "neither aim is judged" in " ".join(" ".join(text).split())


def test_dc_section_fails_without_a_run(tmp_path):
    text, failures = records.dc_section(tmp_path)
    reasons = " ".join(reason for _, reason in failures)
    assert "no sim.log" in reasons and "status" in reasons


SAMPLE_LOG = """comparator_offset_mv = 7.4
offset_mv = -1.2
sample_seed = 5
state_pk_transistor_mv = 262.3
replay_error_mv = 2.1
decision_misses = 0
model_state_pk_100_mv = 259.8
model_clocks = 10000
model_state_pk_mv = 281.5
"""


def test_sample_section(tmp_path):
    bench_folder(tmp_path, "state_sample", "ff", SAMPLE_LOG)
    text, failures = records.sample_section(tmp_path)
    assert failures == []
    line = [item for item in text if "262.3" in item]
    assert line
    assert text.count("     - met") == 2


def test_sample_section_fails_a_garbled_record(tmp_path):
    bench_folder(tmp_path, "state_sample", "ff", SAMPLE_LOG.replace("262.3", "lots"), status="1",
                 log="state_sample ff: failed: error: aperture.sp failed\n")
    text, failures = records.sample_section(tmp_path)
    assert any("aperture.sp failed" in reason for _, reason in failures)
    assert any("state_pk_transistor_mv" in reason for _, reason in failures)
    assert "     - failed" in text


def test_plan_runs_the_dc_record_and_the_sample():
    plan = {bench: (names, samples) for bench, names, samples in records.plan()}
    assert plan["dc_record"] == (["tt"], 0)
    assert plan["state_sample"] == (["ff"], 0)
