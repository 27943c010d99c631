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
