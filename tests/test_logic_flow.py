import pytest

from wacon import logic_flow, logic_power


def path(group, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: weights[167] (input port clocked by clk)
Endpoint: code[9]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: {group}
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
  12.5000   12.5000 ^ input external delay
            45.1000   data arrival time
-------------------------------------------------------------
            63.2700   data required time
           -45.1000   data arrival time
-------------------------------------------------------------
{slack:19.4f}   slack ({state})

"""


def report(setup, hold, margin=0.3228):
    return ("Warning: There is 1 unconstrained endpoint.\n  cmp_clk\n=== setup ===\n"
            + "".join(path(group, slack) for group, slack in setup)
            + "=== hold ===\n"
            + "".join(path(group, slack) for group, slack in hold)
            + "=== end ===\nstrobe gate _2068_: enable _2068_/B_N moves at 0.6 ns, clock _2068_/A rises by 0.28 ns\n"
            + f"strobe_gate_margin = {margin:.4f}\n")


def test_report_gives_slacks_and_margin():
    found = logic_flow.timing(report([("clk", 18.1726)], [("clk", 0.6692)]))
    assert found == {"setup": pytest.approx(18.1726), "hold": pytest.approx(0.6692), "strobe_gate": pytest.approx(0.3228)}


def test_negative_values_keep_their_sign():
    found = logic_flow.timing(report([("clk", -0.0421)], [("asynchronous", -1.25)], margin=-0.05))
    assert found["setup"] == pytest.approx(-0.0421)
    assert found["hold"] == pytest.approx(-1.25)
    assert found["strobe_gate"] == pytest.approx(-0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_groups_in_either_order(order):
    setup = [("asynchronous", 17.6326), ("clk", 2.3977)][::order]
    hold = [("asynchronous", 0.2212), ("clk", -0.1203)][::order]
    found = logic_flow.timing(report(setup, hold))
    assert found["setup"] == pytest.approx(2.3977)
    assert found["hold"] == pytest.approx(-0.1203)


@pytest.mark.parametrize("text", [
    "",
    report([("clk", 2.0)], [("clk", 0.5)]).replace("=== end ===", ""),
    report([("clk", 2.0)], [("clk", 0.5)]).replace("strobe_gate_margin = 0.3228\n", ""),
    report([], [("clk", 0.5)]),
    report([("clk", 2.0)], []).replace("=== hold ===\n", "=== hold ===\nNo paths found.\n"),
    report([("clk", 2.0)], [("clk", 0.5)]).replace("slack (MET)", "slack"),
    "=== hold ===\n" + path("clk", 0.5) + "=== setup ===\n" + path("clk", 2.0) + "=== end ===\nstrobe_gate_margin = 0.3\n",
])
def test_garbled_or_missing_timing_report_fails(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.timing(text)


def test_drc_report_is_counted():
    violation = "violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1\n"
    assert logic_flow.drc_violations("") == 0
    assert logic_flow.drc_violations(violation * 3) == 3


def test_route_violations_need_the_report_and_the_log(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(tmp_path)
    reports = logic_flow.reports_folder(tmp_path)
    logs = tmp_path / "logs" / "sky130hd" / "wl_sar" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 4.\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(tmp_path)
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 4.\n"
                                        "[INFO DRT-0199]   Number of violations = 0.\n")
    assert logic_flow.route_violations(tmp_path) == 0


POWER = """Annotated 4987 pin activities.
vcd          4987
unannotated     3
=== power ===
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.594903e-05 2.969508e-06 7.518446e-10 4.891929e-05  35.0%
Combinational        1.377285e-05 1.911338e-05 5.689420e-09 3.289193e-05  23.5%
Clock                3.568411e-05 2.222613e-05 1.719073e-10 5.791042e-05  41.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                9.540597e-05 4.430902e-05 6.613174e-09 1.397216e-04 100.0%
                            68.3%        31.7%         0.0%
=== end ===
"""


def test_power_total_row():
    found = logic_power.power(POWER)
    assert found["total"] == pytest.approx(139.7216e-6)
    assert found["internal"] == pytest.approx(95.40597e-6)
    assert found["switching"] == pytest.approx(44.30902e-6)
    assert found["leakage"] == pytest.approx(6.613174e-9)
    assert logic_power.annotation(POWER) == (4987, 3)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("=== end ===\n", ""),
    POWER.replace("Total                9.540597e-05", "Total                ?"),
    POWER.replace("1.397216e-04", "2.397216e-04"),
])
def test_garbled_or_missing_power_report_fails(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.power(text)
