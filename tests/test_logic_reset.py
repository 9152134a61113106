import pytest

from wacon import logic_reset

REPORT = """VCD info: dumpfile wl_sar.vcd opened for output.
edges_checked = 232
releases = 2
unknown_bits = 3
hold_failures = 1
start_failures = 0
early_valid = 2
late_valid = 0
tests/logic/wl_sar_reset_tb.sv:157: $finish called at 7468750 (1ps)
"""


def test_failures_add_up():
    figures = logic_reset.figures(logic_reset.parse(REPORT))
    assert figures["unknown_outputs"] == 6
    assert figures["edges_checked"] == 232


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("late_valid = 0\n", ""),
    REPORT.replace("unknown_bits = 3", "unknown_bits = x"),
    REPORT.replace("hold_failures = 1", "hold_failures = -1"),
    REPORT.replace("early_valid = 2", "early_valid = 2\nearly_valid = 0"),
    REPORT.replace("edges_checked = 232", "edges_checked = 0"),
    REPORT.replace("releases = 2", "releases = 1"),
    REPORT[:REPORT.index("start_failures")],
])
def test_garbled_or_missing_report_fails(text):
    with pytest.raises(logic_reset.ReportError):
        logic_reset.parse(text)
