#!/usr/bin/env python3
"""Calibration bench"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

CODES = range(8)
# Conditions that a row may set, ahead of the header, whose .param then wins
DEFAULTS = {"power_up": 0, "clock": "249.7meg", "period_points": 12, "record": 0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIMULATION_ERRORS = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|undefined parameter|"
    r"unable to open|measure.*failed|^\s*\w+\s*=\s*failed", re.I | re.M)


class BenchError(Exception):
    pass


def figures(text, names, source):
    """The last value printed as 'name = number' for each name. A name missing or not a number fails."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not lines:
            raise BenchError(f"{source} printed no {name}")
        if not re.fullmatch(NUMBER, lines[-1]) or not math.isfinite(float(lines[-1])):
            raise BenchError(f"{source} printed {name} = {lines[-1]}, which is not a finite number")
        found[name] = float(lines[-1])
    return found


def best_code(gains):
    """The code of highest gain. A tie keeps the lower code, as the search does."""
    if sorted(gains) != list(CODES):
        raise BenchError(f"the gains cover codes {sorted(gains)}, not 0 to 7")
    best = 0
    for code in CODES:
        if gains[code] > gains[best]:
            best = code
    return best


def calibration_figures(gains, chosen, gain_at_output):
    """Error of the chosen code against the best, and the output gain against the chosen code's S21."""
    if chosen not in gains:
        raise BenchError(f"the search chose code {chosen}, which is not one of 0 to 7")
    best = best_code(gains)
    return {
        "best_code": best,
        "best_gain_db": gains[best],
        "code_gain_db": gains[chosen],
        "cal_error_db": gains[best] - gains[chosen],
        "gain_agreement_db": abs(gain_at_output - gains[chosen]),
    }


def check_log(text, source):
    """Fail on any line that voids a simulation."""
    if bad := SIMULATION_ERRORS.search(text):
        raise BenchError(f"{source}: {bad.group(0).strip()}")


def top_level(path, cells, root, seen=()):
    """The file with its includes read in, less the files of the cells that the netlist already holds.

    A cell's file may also define the cell's own parts (the bank's unit), which only the cell uses."""
    text = path.read_text().replace("$ROOT", str(root))
    kept = []
    for line in text.split("\n"):
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if not match:
            kept.append(line)
            continue
        other = Path(match[1])
        defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", other.read_text()))
        if {name.lower() for name in defined} & cells:
            continue
        if other not in seen:
            kept.append(top_level(other, cells, root, (*seen, path)))
    return "\n".join(kept)


def compose(deck, folder, top):
    """The bench deck with the header, netlist and top level ahead of its body."""
    lines = deck.read_text().split("\n")
    return "\n".join([lines[0],
                      *(f".param {name}={value}" for name, value in DEFAULTS.items()),
                      f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                      f'.include "{top}"', *lines[1:]])


def simulate(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    print(f"{Path(sys.argv[0]).stem}: running {name}", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    check_log(output, f"{name} deck")
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped on the {name} deck with exit code {done.returncode}; see {log}")
    return output


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}

    # Link the search into the run folder, since ngspice lowers the case of sim_args
    logic = root / "build/cosim/cal_search.vvp"
    sources = list((root / "rtl").glob("*.sv"))
    if not logic.exists() or any(source.stat().st_mtime > logic.stat().st_mtime for source in sources):
        raise BenchError(f"{logic} is missing or older than rtl/; run make logic")
    link = folder / "cal_search.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    top = top_level(root / "ip/lna_top.spice", cells, root)
    top = top.replace(str(logic), "./cal_search.vvp")
    (folder / "top.spice").write_text(top)

    # Search on the whole circuit, then S21 of every code
    deck = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "benches/calibrate_search.sp"
    search = simulate("search", compose(deck, folder, folder / "top.spice"), folder)
    codes = simulate("codes", compose(root / "benches/calibrate_codes.sp", folder, folder / "top.spice"), folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    printed = ["tone_ghz", "source_ghz", "lret_ph", "clock_mhz", "cal_cycles", "cal_code", "cal_gain_db", "supply_ma", "cal_fail"]
    run = figures(search, printed + ["tran_points"], "the search deck")
    names = [f"gain_code{code}_db" for code in CODES]
    gain_figures = figures(codes, names + ["codes_lret_ph"], "the codes deck")
    if abs(gain_figures["codes_lret_ph"] - run["lret_ph"]) > 1e-6:
        raise BenchError(f"the two decks ran at lret {run['lret_ph']} and {gain_figures['codes_lret_ph']} pH")
    gains = {code: gain_figures[name] for code, name in zip(CODES, names)}
    result = calibration_figures(gains, int(run["cal_code"]), run["cal_gain_db"])

    for name in printed:
        print(f"{name} = {run[name]:.6g}")
    for code in CODES:
        print(f"gain_code{code}_db = {gains[code]:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"tran_points = {run['tran_points']:.0f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
