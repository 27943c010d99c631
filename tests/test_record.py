import pytest

from quotabias.record import RecordError, netlist_kind


def test_netlist_named_by_the_closing_line():
    assert netlist_kind("open tt: x=1\nNot a sign-off. Configured netlists; runs in build/x") == "extracted"
    assert netlist_kind("open tt: x=1\nNot a sign-off. Schematic of lna_core; runs in build/x") == "schematic"


@pytest.mark.parametrize("output", ["open tt: x=1", "Not a sign-off. Something else; runs in build/x", ""])
def test_unknown_or_missing_closing_line_fails(output):
    with pytest.raises(RecordError):
        netlist_kind(output)


def test_a_missed_row_is_recorded_but_an_error_is_not():
    from quotabias.record import only_missed_rows

    missed = "trim x: code=15, error_db=1.09\nrow trim_landing, missed: 1.09 dB (at most 1) at x\nNot a sign-off. Configured netlists; runs in b"
    assert only_missed_rows(missed.replace("\\\n", "\n"))
    assert not only_missed_rows("row trim_landing, met: 0.1 dB (at most 1) at x")
    assert not only_missed_rows("row s21, missed: 1 of 1 runs gave no value at x")


def logged_run(tmp_path, post_text):
    folder = tmp_path / "spec" / "curves" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ncode = 7\n")
    (folder / "post.log").write_text(post_text)
    return f"curves tt: code=7, a=1.2346 and 1 more\nNot a sign-off. Configured netlists; runs in {tmp_path / 'spec'}"


def test_figures_past_the_printed_ones_come_from_the_logs(tmp_path):
    from quotabias.record import logged_figures

    output = logged_run(tmp_path, "a = 1.234567\nb = -2.5e-3\n")
    assert logged_figures(output, "curves", {"code": 7.0, "a": 1.2346}, 1) == {"code": 7.0, "a": 1.234567, "b": -0.0025}


def test_figures_of_a_command_bench_come_from_its_command_log(tmp_path):
    from quotabias.record import logged_figures

    folder = tmp_path / "spec" / "model_wide" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code = 7\na = 1.234567\nb = -2.5e-3\n")
    output = f"model_wide tt: code=7, a=1.2346 and 1 more\nNot a sign-off. Configured netlists; runs in {tmp_path / 'spec'}"
    assert logged_figures(output, "model_wide", {"code": 7.0, "a": 1.2346}, 1) == {"code": 7.0, "a": 1.234567, "b": -0.0025}


@pytest.mark.parametrize("post_text", ["a = 1.234567\n", "a = 1.3\nb = 2\n", "a = 1.234567\nb = 2\nc = 3\n"])
def test_logs_that_disagree_with_the_printout_fail(tmp_path, post_text):
    from quotabias.record import logged_figures

    output = logged_run(tmp_path, post_text)
    with pytest.raises(RecordError):
        logged_figures(output, "curves", {"code": 7.0, "a": 1.2346}, 1)


@pytest.mark.parametrize("jobs", ["--jobs=0", "--jobs=two", "--jobs="])
def test_bad_job_count_is_refused(jobs):
    from quotabias.record import main

    assert main(["model", "signoff/lna.toml", "runs/none.csv", "tt", jobs]) == 2
