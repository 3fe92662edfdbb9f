#!/usr/bin/env python3
"""Flow report reading tests"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from checks import check  # noqa: E402
import checks  # noqa: E402

CASES = ROOT / "tests/cases"


def fails(function, *arguments):
    return checks.fails(run_flow.FlowError, function, *arguments)


def case(name):
    return (CASES / name).read_text()


slow = case("flow_sta_slow.log")
fast = case("flow_sta_fast.log")
garbled = case("flow_sta_garbled.log")

print("checking the slack of each corner")
check("negative setup slack stays negative", run_flow.worst_slack(slow, "max", "slow") == -0.123)
check("hold slack is read from its own line", run_flow.worst_slack(slow, "min", "slow") == 0.045)
check("negative hold slack stays negative", run_flow.worst_slack(fast, "min", "fast") == -0.01)
check("positive setup slack stays positive", run_flow.worst_slack(fast, "max", "fast") == 0.25)

print("checking the worse of two corners in both orders")
setup = {"slow": -0.123, "fast": 0.25}
check("slow first gives the slow setup", run_flow.worst_of_corners(setup) == (-0.123, "slow"))
check("fast first gives the slow setup", run_flow.worst_of_corners(dict(reversed(setup.items()))) == (-0.123, "slow"))
hold = {"slow": 0.045, "fast": -0.01}
check("slow first gives the fast hold", run_flow.worst_of_corners(hold) == (-0.01, "fast"))
check("fast first gives the fast hold", run_flow.worst_of_corners(dict(reversed(hold.items()))) == (-0.01, "fast"))
check("no corner fails", "no corner" in fails(run_flow.worst_of_corners, {}))

print("checking the parasitic annotation")
check("an open clock-tree load is allowed", run_flow.unannotated_drivers(slow, "slow") == [])
check("any other driver is listed", run_flow.unannotated_drivers(fast, "fast") == ["_137_/Y"])
check("a missing annotation report fails", "no parasitic" in fails(run_flow.unannotated_drivers, "worst slack max 1", "x"))
short = slow.replace(" clkload0/Y\n", "")
check("a count that differs from the list fails", "lists 0" in fails(run_flow.unannotated_drivers, short, "x"))

print("checking the clock-to-output delay of strobe")
check("the arrival after the launching edge is read", run_flow.strobe_delay(slow, "slow") == 0.9404)
launched = slow.replace("   0.0000    0.0000   clock clk (rise edge)", "   4.0000    4.0000   clock clk (rise edge)", 1)
check("a later launching edge is taken off", abs(run_flow.strobe_delay(launched.replace(
    "0.9404   data arrival time", "4.9404   data arrival time", 1), "slow") - 0.9404) < 1e-12)
check("a log without the report fails", "no clock-to-output" in fails(run_flow.strobe_delay, fast, "fast"))
check("a report cut before its arrival time fails", "no max path" in fails(run_flow.strobe_delay, garbled, "garbled"))
other = slow.replace("Endpoint: strobe (output port", "Endpoint: swap (output port")
check("a path to another port fails", "no max path" in fails(run_flow.strobe_delay, other, "slow"))
for edge in ("clock clk' (rise edge)", "clock clk (fall edge)"):
    falling = slow.replace("   0.0000    0.0000   clock clk (rise edge)", f"   2.0000    2.0000   {edge}", 1)
    check(f"a falling launching edge, reported as {edge}, is taken off", abs(run_flow.strobe_delay(falling.replace(
        "0.9404   data arrival time", "2.9404   data arrival time", 1), "slow") - 0.9404) < 1e-12)
unlaunched = slow.replace("clock clk (rise edge)", "clock other (rise edge)", 1)
check("a path without its launching edge fails", "no clock edge" in fails(run_flow.strobe_delay, unlaunched, "slow"))

print("checking the violation counts")
check("3 router violations read as 3", run_flow.route_drc_count(case("flow_route_drc.rpt"), "drc") == 3)
check("an empty router report reads 0", run_flow.route_drc_count("", "drc") == 0)
check("the last antenna check counts", run_flow.antenna_count(case("flow_route.log"), "route") == 2)
check("KLayout items less the chip's density rules", run_flow.layout_drc_count(case("flow_drc.lyrdb"), "drc") == 2)

print("checking that missing or garbled reports fail")
check("INF setup slack fails", "not a finite" in fails(run_flow.worst_slack, garbled, "max", "garbled"))
check("a blank hold slack fails", "no 'worst slack min'" in fails(run_flow.worst_slack, garbled, "min", "garbled"))
check("a log with no slack fails", "no 'worst slack max'" in fails(run_flow.worst_slack, "Error: read_db", "max", "x"))
check("a router report with no violation line fails",
      "no 'violation type:'" in fails(run_flow.route_drc_count, "bbox = ( 1, 2 )\n", "drc"))
check("a route log with no antenna check fails",
      "no antenna" in fails(run_flow.antenna_count, "[INFO DRT-0198] Complete detail routing.\n", "route"))
check("a truncated KLayout report fails",
      "not a KLayout" in fails(run_flow.layout_drc_count, case("flow_drc_truncated.lyrdb"), "drc"))
check("another XML file fails", "not a KLayout" in fails(run_flow.layout_drc_count, "<metrics/>", "drc"))
unknown = case("flow_drc.lyrdb").replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1)
check("an item of an unknown rule fails", "unknown rule" in fails(run_flow.layout_drc_count, unknown, "drc"))
check("a missing report fails", "missing" in fails(run_flow.read, CASES / "flow_no_such_report.rpt"))

checks.finish()
