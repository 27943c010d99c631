import pytest

from quotabias.record import RecordError, netlist_kind


def test_netlist_named_by_the_closing_line():
    assert netlist_kind("open tt: x=1\nNot a sign-off. Configured netlists; runs in build/x") == "extracted"
    assert netlist_kind("open tt: x=1\nNot a sign-off. Schematic of lna_core; runs in build/x") == "schematic"


@pytest.mark.parametrize("output", ["open tt: x=1", "Not a sign-off. Something else; runs in build/x", ""])
def test_unknown_or_missing_closing_line_fails(output):
    with pytest.raises(RecordError):
        netlist_kind(output)
