#!/usr/bin/env python3
"""Search logic through the stock OpenROAD flow"""

import math
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_search"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# CTS leaves these dummy loads' outputs open, so their nets have no wire to extract
OPEN_DRIVER = re.compile(r"clkload\d+/\w+")
# Whole-chip density and coverage rules, which the chip's fill meets and a block alone cannot
CHIP_RULE = re.compile(r"density|coverage ratio", re.I)


class FlowError(Exception):
    pass


def route_drc_count(text, source):
    """Violations in the detailed router's DRC report, which holds one 'violation type:' line each."""
    count = len(re.findall(r"(?m)^violation type:", text))
    if count == 0 and text.strip():
        raise FlowError(f"{source} holds text but no 'violation type:' line")
    return count


def antenna_count(text, source):
    """Antenna net violations of the last check_antennas in a log."""
    found = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text)
    if not found:
        raise FlowError(f"{source} has no antenna check result (ANT-0002)")
    return int(found[-1])


def layout_drc_count(text, source):
    """Items in a KLayout report database, less those of whole-chip density and coverage rules."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{source} is not a KLayout report database: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None:
        raise FlowError(f"{source} is not a KLayout report database")

    descriptions = {}
    for category in database.iter("category"):
        descriptions[category.findtext("name", "")] = category.findtext("description", "")
    count = 0
    for item in database.iter("item"):
        name = item.findtext("category", "").strip().strip("'")
        if name not in descriptions:
            raise FlowError(f"{source} has an item of unknown rule {name!r}")
        if not CHIP_RULE.search(descriptions[name]):
            count += 1
    return count


def worst_slack(text, check, source):
    """The worst slack of report_worst_slack -max (setup) or -min (hold)."""
    found = re.findall(rf"(?m)^worst slack {check} (\S+)\s*$", text)
    if not found:
        raise FlowError(f"{source} has no 'worst slack {check}' line")
    if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(float(found[-1])):
        raise FlowError(f"{source} gives worst slack {check} = {found[-1]}, which is not a finite number")
    return float(found[-1])


def strobe_delay(text, source):
    """Clock-to-output delay of strobe: the arrival of its max path after the launching edge at the clock port.
    strobe is launched by a falling-edge flop, which OpenSTA reports as the rising edge of the inverted clock clk'."""
    marker = re.search(r"(?m)^strobe clock to output\s*$", text)
    if not marker:
        raise FlowError(f"{source} has no clock-to-output report of strobe")
    report = text[marker.end():]
    path = re.match(r"\s*Startpoint: .*?^Endpoint: strobe \(output port clocked by clk\)\s*$.*?^Path Type: max\s*$"
                    rf"(.*?)^\s*({NUMBER})\s+data arrival time\s*$", report, re.M | re.S)
    if not path:
        raise FlowError(f"{source} has no max path to strobe with a data arrival time")
    edge = re.search(rf"(?m)^\s*{NUMBER}\s+({NUMBER})\s+clock clk'? \((?:rise|fall) edge\)\s*$", path[1])
    if not edge:
        raise FlowError(f"{source} gives no clock edge that launches strobe")
    delay = float(path[2]) - float(edge[1])
    if not math.isfinite(delay) or delay <= 0:
        raise FlowError(f"{source} gives strobe a clock-to-output delay of {delay}, which is not a positive number")
    return delay


def unannotated_drivers(text, source):
    """Drivers that the SPEF left without parasitics, less the clock tree's open dummy loads."""
    match = re.search(r"(?ms)^Found (\d+) unannotated drivers\.\s*$(.*?)^Found \d+ partially unannotated drivers\.",
                      text)
    if not match:
        raise FlowError(f"{source} has no parasitic annotation report")
    names = match[2].split()
    if len(names) != int(match[1]):
        raise FlowError(f"{source} counts {match[1]} unannotated drivers but lists {len(names)}")
    return [name for name in names if not OPEN_DRIVER.fullmatch(name)]


def worst_of_corners(slacks):
    """The lowest slack and its corner."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def run(command, log, environment, step):
    """Run one step with its output in a log; a failure shows the log's last lines."""
    print(f"flow: {step}", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise FlowError(f"{step} failed with exit {result.returncode}, see {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    for name in ("SIGNOFF_DIR", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set; run this bench with signoff sim signoff/lna.toml flow")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / PLATFORM
    work = folder / "orfs"
    environment = dict(os.environ)

    # Build the block from RTL to GDS
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
         f"FLOW_PROJECT={ROOT}", "NUM_CORES=2", "finish"], folder / "orfs.log", environment, "ORFS to finish")
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Run the kit's minimal KLayout deck on the final GDS
    deck = platform / "drc/sg13g2_minimal.lydrc"
    run(["klayout", "-b", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={folder / 'drc.lyrdb'}",
         "-rd", "threads=1", "-r", str(deck)], folder / "drc.log", environment, "KLayout DRC")

    # Time each corner with its own Liberty alone
    setup, hold, strobe = {}, {}, {}
    for corner, liberty in CORNER_LIBERTY.items():
        corner_environment = dict(environment, FLOW_LIBERTY=str(platform / "lib" / liberty),
                                  FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                                  FLOW_SDC=str(ROOT / "flow/cal_search.sdc"))
        log = folder / f"sta_{corner}.log"
        text = run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/corner_sta.tcl")], log,
                   corner_environment, f"timing at the {corner} corner")
        if re.search(r"(?m)^\[ERROR|^Error:", text):
            raise FlowError(f"timing at the {corner} corner reported an error, see {log}")
        if missing := unannotated_drivers(text, log):
            raise FlowError(f"{log}: no parasitics for {', '.join(missing)}")
        setup[corner] = worst_slack(text, "max", log)
        hold[corner] = worst_slack(text, "min", log)
        strobe[corner] = strobe_delay(text, log)
        print(f"flow: {corner} setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns, "
              f"strobe out {strobe[corner]:.4f} ns after the clock edge", flush=True)

    # Count violations
    # The router's DRC and antenna counts, and the KLayout deck's less the whole-chip density rules.
    route_drc = route_drc_count(read(reports / "5_route_drc.rpt"), reports / "5_route_drc.rpt")
    antennas = antenna_count(read(logs / "5_2_route.log"), logs / "5_2_route.log")
    layout_drc = layout_drc_count(read(folder / "drc.lyrdb"), folder / "drc.lyrdb")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    setup_slack, setup_corner = worst_of_corners(setup)
    hold_slack, hold_corner = worst_of_corners(hold)
    print(f"flow: router DRC {route_drc}, antenna {antennas}, KLayout DRC {layout_drc}")
    print(f"flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"route_drc = {route_drc}")
    print(f"antenna_violations = {antennas}")
    print(f"layout_drc = {layout_drc}")
    print(f"violations = {route_drc + antennas + layout_drc}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"strobe_delay_ns = {strobe['slow']:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
