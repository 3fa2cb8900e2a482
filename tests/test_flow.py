import re
from pathlib import Path

import pytest

from jacora import flow
from jacora.flow import ReportError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def delays(text):
    """(command, bound, target) to value, from the SDC's delay lines."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(set_input_delay|set_output_delay) -clock clk -(max|min) (-?[\d.]+) (.+)$",
                         line)
        if match:
            command, bound, value, target = match.groups()
            found[command, bound, target] = float(value)
    return found


# ROUTE REPORT
def test_route_with_violations():
    assert flow.read_route(CASES / "flow_route_violations.rpt",
                           CASES / "flow_route_violations.log") == 3


def test_route_without_violations():
    assert flow.read_route(CASES / "flow_route_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_route_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ReportError):
        flow.read_route(CASES / "flow_route_clean.rpt", CASES / "flow_route_violations.log")
    with pytest.raises(ReportError):
        flow.read_route(CASES / "flow_route_violations.rpt", CASES / "flow_route_clean.log")


def test_missing_route_report_fails():
    with pytest.raises(ReportError):
        flow.read_route(CASES / "flow_route_none.rpt", CASES / "flow_route_clean.log")


def test_violation_without_its_place_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text(case("flow_route_violations.rpt").replace("\tbbox", "\tbox", 1))
    with pytest.raises(ReportError):
        flow.read_route(report, CASES / "flow_route_violations.log")


def test_unfinished_route_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text(case("flow_route_clean.log").replace("Complete detail routing.", ""))
    with pytest.raises(ReportError):
        flow.read_route(CASES / "flow_route_clean.rpt", log)


# TIMING REPORT
def test_setup_missed_at_the_slow_corner():
    figures = flow.read_timing(case("flow_timing_setup_slow.rpt"))
    assert figures["slow"]["setup"] == pytest.approx(-0.21)      # worse group second
    assert figures["slow"]["hold"] == pytest.approx(0.1884)
    assert figures["fast"]["setup"] == pytest.approx(0.356)      # worse group first
    assert figures["fast"]["hold"] == pytest.approx(0.0773)


def test_hold_missed_at_the_fast_corner():
    figures = flow.read_timing(case("flow_timing_hold_fast.rpt"))
    assert figures["fast"]["hold"] == pytest.approx(-0.042)      # worse group second
    assert figures["fast"]["setup"] == pytest.approx(0.356)
    assert figures["slow"]["setup"] == pytest.approx(0.1539)     # worse group first
    assert figures["slow"]["hold"] == pytest.approx(0.1884)


def test_derate_is_the_smaller_of_early_and_late():
    figures = flow.read_timing(case("flow_timing_setup_slow.rpt"))
    assert figures["slow"]["derate"] == pytest.approx(5.0)       # early 5 %, late 6 %
    assert figures["fast"]["derate"] == pytest.approx(5.0)       # early 6 %, late 5 %


def test_derate_on_cells_alone_counts_as_none_on_nets():
    lines = ["set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -late 1.0500"]
    assert flow.derate_pct(lines) == pytest.approx(0.0)
    assert flow.derate_pct(lines + ["set_timing_derate -net_delay -early 0.9700"]) == pytest.approx(3.0)


def test_derate_set_twice_counts_the_smaller_in_either_order():
    lines = ["set_timing_derate -early 0.9500", "set_timing_derate -cell_delay -early 0.9700",
             "set_timing_derate -late 1.0500"]
    assert flow.derate_pct(lines) == pytest.approx(3.0)
    assert flow.derate_pct([lines[1], lines[0], lines[2]]) == pytest.approx(3.0)


def test_missing_derate_reads_as_none():
    text = case("flow_timing_hold_fast.rpt").replace("set_timing_derate -late 1.0500\n", "", 1)
    figures = flow.read_timing(text)
    assert figures["slow"]["derate"] == 0.0
    assert figures["fast"]["derate"] == pytest.approx(5.0)


def test_missing_hold_section_fails():
    with pytest.raises(ReportError, match="hold"):
        flow.read_timing(case("flow_timing_no_hold.rpt"))


def test_missing_corner_fails():
    text = case("flow_timing_hold_fast.rpt")
    with pytest.raises(ReportError, match="fast"):
        flow.read_timing(text[:text.index("== corner fast")])


def test_unfinished_corner_fails():
    text = case("flow_timing_hold_fast.rpt")
    with pytest.raises(ReportError, match="end"):
        flow.read_timing(text[:text.rindex("== end")])


def test_garbled_slack_fails():
    text = case("flow_timing_hold_fast.rpt").replace("0.3560 (MET)", "0.35x0 (MET)")
    with pytest.raises(ReportError):
        flow.read_timing(text)


def test_untimed_path_fails():
    text = case("flow_timing_hold_fast.rpt").replace(
        "== constraints\n", "== constraints\nWarning: There is 1 unconstrained endpoint.\n", 1)
    with pytest.raises(ReportError):
        flow.read_timing(text)


def test_section_without_a_timed_path_fails():
    text = case("flow_timing_hold_fast.rpt")
    text = text.replace("4.6661 (MET)", "").replace("0.3560 (MET)", "")
    with pytest.raises(ReportError, match="no setup path"):
        flow.read_timing(text)


# CONSTRAINTS
def test_user_and_macro_pin_delays():
    found = delays(flow.sdc())
    assert found["set_input_delay", "max", "$user_pins"] == pytest.approx(18.5)
    assert found["set_input_delay", "min", "$user_pins"] == pytest.approx(0.5)
    assert found["set_output_delay", "max", "$macro_inputs"] == pytest.approx(1.0)
    assert found["set_output_delay", "min", "$macro_inputs"] == pytest.approx(-0.5)
    assert found["set_input_delay", "max", "[get_ports {mem_q[*]}]"] == pytest.approx(6.0)
    assert found["set_input_delay", "min", "[get_ports {mem_q[*]}]"] == pytest.approx(0.0)


def test_delays_follow_the_interface_timing(monkeypatch):
    monkeypatch.setattr(flow, "USER_SETUP", 2.0e-9)
    monkeypatch.setattr(flow, "USER_HOLD", 0.7e-9)
    monkeypatch.setattr(flow, "SETUP", 1.2e-9)
    monkeypatch.setattr(flow, "HOLD", 0.3e-9)
    found = delays(flow.sdc())
    assert found["set_input_delay", "max", "$user_pins"] == pytest.approx(18.0)
    assert found["set_input_delay", "min", "$user_pins"] == pytest.approx(0.7)
    assert found["set_output_delay", "max", "$macro_inputs"] == pytest.approx(1.2)
    assert found["set_output_delay", "min", "$macro_inputs"] == pytest.approx(-0.3)


def test_clock_and_derate():
    text = flow.sdc()
    assert "create_clock -name clk -period 20.000 [get_ports clk]" in text
    assert flow.derate_pct([line for line in text.splitlines()
                            if line.startswith("set_timing_derate")]) == pytest.approx(5.0)


def test_flow_settings():
    text = flow.config(Path("/run"))
    assert "export CORNERS = slow fast" in text
    assert "export NUM_CORES = 2" in text
    fill = re.search(r"^export FILL_CELLS = (.+)$", text, re.M).group(1)
    assert fill.split() and "decap" not in fill
