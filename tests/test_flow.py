import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
BENCH = CASES.parent.parent / "benches" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# timer output

def test_routed_design_at_slow():
    assert flow.read_slacks(case("flow_sta_slow.log")) == (pytest.approx(99.4569), pytest.approx(0.3133))


@pytest.mark.parametrize("name", ["flow_sta_violated.log", "flow_sta_reversed.log"])
def test_worst_of_several_paths_in_either_order(name):
    setup, hold = flow.read_slacks(case(name))
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(0.042)


def test_negative_hold_is_not_taken_for_setup():
    setup, hold = flow.read_slacks(case("flow_sta_hold_violated.log"))
    assert setup == pytest.approx(1.3)
    assert hold == pytest.approx(-0.03)


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_no_hold.log", "flow_sta_unconstrained.log"])
def test_bad_timer_output_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(case(name))


def test_endpoints_must_agree_with_the_worst_slack_line():
    text = case("flow_sta_violated.log").replace("worst slack max -1.2500", "worst slack max -0.6250")
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


def test_timer_output_without_check_setup_fails():
    text = case("flow_sta_slow.log").replace("check_setup begin\n", "")
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


# routing reports

def test_drc_entries_are_counted():
    assert flow.count_drc(case("flow_drc_three.rpt")) == 3
    assert flow.count_drc(case("flow_drc_clean.rpt")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc(case("flow_drc_garbled.rpt"))


def test_route_metrics():
    values = flow.read_metrics(case("flow_route.json"), flow.ROUTE_KEYS, "flow_route.json")
    assert values == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1,
                      "detailedroute__antenna__violating__pins": 2}


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_garbled.json"])
def test_bad_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(case(name), flow.ROUTE_KEYS, name)


def test_cell_classes():
    classes = flow.cell_classes(case("flow_report.json"), "flow_report.json")
    assert classes["clock_buffer"] == 3
    assert classes["fill_cell"] == 716
    assert classes["sequential_cell"] == 7


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def flow_folder(tmp_path, drc="flow_drc_three.rpt", antenna=True):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    if antenna:
        (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return tmp_path


def test_violations_add_up(tmp_path):
    assert flow.count_violations(flow_folder(tmp_path)) == (3, 2, 5)


def test_drc_report_and_router_count_must_agree(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_violations(flow_folder(tmp_path, drc="flow_drc_clean.rpt"))


def test_missing_antenna_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_violations(flow_folder(tmp_path, antenna=False))
