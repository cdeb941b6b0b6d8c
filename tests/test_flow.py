"""The flow bench's reading of the route and timing reports (wento/bench_flow.py)."""

import json
import re

import pytest

from wento import bench_flow as bf

# a two-entry TritonRoute DRC report, as detailed_route -output_drc writes it
DRC_TWO = """violation type: Short
  srcs: net:_12_ net:VDD
  bbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1
violation type: Metal Spacing
  srcs: net:SCK net:_30_
  bbox = ( 11.0, 4.2 ) - ( 11.3, 4.4 ) on Layer met2
"""

# the lines flow/sta_corner.tcl's report_worst_slack prints, among others
STA_SLOW = """Found 6 unannotated drivers.
 clkload0/X
Found 0 partially unannotated drivers.
worst slack max 19.0220
worst slack min 0.8871
Startpoint: RST_N (input port)
"""


def metrics(case, name, count):
    return case(name, json.dumps({"detailedroute__route__iter": 3, "detailedroute__route__drc_errors": count}))


# Route violations

def test_clean_route_reads_zero(case):
    assert bf.route_violations(metrics(case, "flow_route_clean.json", 0), case("flow_drc_empty.rpt", "")) == 0


def test_route_violations_count_both_entries(case):
    assert bf.route_violations(metrics(case, "flow_route_two.json", 2), case("flow_drc_two.rpt", DRC_TWO)) == 2


def test_report_and_metrics_disagreeing_fail(case):
    with pytest.raises(bf.FlowError, match="lists 2"):
        bf.route_violations(metrics(case, "flow_route_one.json", 1), case("flow_drc_two.rpt", DRC_TWO))
    with pytest.raises(bf.FlowError, match="lists 0"):
        bf.route_violations(metrics(case, "flow_route_two.json", 2), case("flow_drc_empty.rpt", ""))


def test_missing_route_reports_fail(case, tmp_path):
    rpt = case("flow_drc_empty.rpt", "")
    with pytest.raises(bf.FlowError, match="no route metrics"):
        bf.route_violations(tmp_path / "5_2_route.json", rpt)
    with pytest.raises(bf.FlowError, match="no route DRC report"):
        bf.route_violations(metrics(case, "flow_route_clean.json", 0), tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("name, text", [
    ("flow_route_truncated.json", '{"detailedroute__route__drc_errors": '),
    ("flow_route_nokey.json", '{"detailedroute__route__iter": 3}'),
    ("flow_route_text.json", '{"detailedroute__route__drc_errors": "none"}'),
    ("flow_route_float.json", '{"detailedroute__route__drc_errors": 0.0}'),
    ("flow_route_negative.json", '{"detailedroute__route__drc_errors": -1}'),
    ("flow_route_list.json", '[0]'),
])
def test_garbled_route_metrics_fail(case, name, text):
    with pytest.raises(bf.FlowError):
        bf.route_violations(case(name, text), case("flow_drc_empty.rpt", ""))


def test_garbled_drc_report_fails(case):
    with pytest.raises(bf.FlowError, match="outside any entry"):
        bf.route_violations(metrics(case, "flow_route_clean.json", 0),
                            case("flow_drc_garbled.rpt", "[ERROR DRT-0001] route failed\n"))


# Worst slacks

def test_slacks_known_answer():
    assert bf.worst_slacks(STA_SLOW) == (19.022, 0.8871)


def test_setup_and_hold_not_swapped_in_either_order():
    # min printed first, and unequal values, so a swapped reading shows
    text = "worst slack min -0.0312\nworst slack max 2.5e-1\n"
    assert bf.worst_slacks(text) == (0.25, -0.0312)


@pytest.mark.parametrize("text", [
    "worst slack max 19.0220\n",                               # no hold line
    "worst slack min 0.8871\n",                                # no setup line
    "worst slack max INF\nworst slack min 0.8871\n",           # no path at all
    "worst slack max 19.02 ns\nworst slack min 0.8871\n",      # trailing word
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",  # read twice
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(bf.FlowError):
        bf.worst_slacks(text)


# Corners

def test_corner_views_are_the_configs_and_not_swapped():
    config = bf.CONFIG.read_text()
    for corner, lib in bf.CORNER_LIBS.items():
        line = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*(\S+)", config, re.MULTILINE)
        assert line and line.group(1).endswith("/" + lib)
    assert bf.CORNER_LIBS["slow"].startswith("sky130_fd_sc_hd__ss_") and "1v60" in bf.CORNER_LIBS["slow"]
    assert bf.CORNER_LIBS["fast"].startswith("sky130_fd_sc_hd__ff_") and "1v95" in bf.CORNER_LIBS["fast"]
    assert re.search(r"^export CORNERS\s*=\s*slow fast\s*$", config, re.MULTILINE)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bf.FlowError, match="SIGNOFF_DIR"):
        bf.main()
