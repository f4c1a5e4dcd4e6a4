from pathlib import Path

import pytest

from plavon import flow_bench as bench
from plavon.flow_bench import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# routing

def test_route_takes_the_last_count():
    assert bench.route_violations(case("route_clean.log"), case("drc_empty.rpt")) == 0


def test_route_count_agrees_with_the_report():
    assert bench.route_violations(case("route_two.log"), case("route_two_drc.rpt")) == 2


def test_route_count_against_an_empty_report_fails():
    with pytest.raises(FlowError):
        bench.route_violations(case("route_two.log"), case("drc_empty.rpt"))


def test_route_garbled_count_fails():
    with pytest.raises(FlowError):
        bench.route_violations(case("route_garbled.log"), case("drc_empty.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        bench.route_violations(case("sta_slow.log"), case("drc_empty.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        bench.read_report(tmp_path / "5_route_drc.rpt")


# timing

def test_slacks_known_answer():
    setup, hold = bench.slacks(case("sta_slow.log"))
    assert setup == pytest.approx(999.3576, abs=1e-4)
    assert hold == pytest.approx(0.4292, abs=1e-4)


@pytest.mark.parametrize("name", ["sta_untimed.log", "sta_no_hold.log", "sta_garbled.log", "sta_no_path.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        bench.slacks(case(name))


def test_slack_reported_twice_fails():
    with pytest.raises(FlowError):
        bench.slacks(case("sta_slow.log") + "hold_slack_ns = 0.5\n")


# flow variables

def test_make_values():
    values = bench.make_values(case("flow_vars.log"), ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert values["SLOW_LIB_FILES"] == ["/kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib"]
    assert values["FAST_LIB_FILES"] == ["/kit/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"]


def test_make_value_missing_fails():
    with pytest.raises(FlowError):
        bench.make_values(case("flow_vars.log"), ["SLOW_LIB_FILES", "TYP_LIB_FILES"])
