#!/usr/bin/env python3
"""Model bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from calibrate import CODES, BenchError, best_code, compose, figures, simulate, top_level  # noqa: E402
from fit import (FitError, compare_offset_v, fit_compression, fit_detector, fit_resonance,  # noqa: E402
                 one_db_point, parameters_text)

BAND = 1
LRET = "30p"
TONE_HZ = 28e9
TONE_DBM = -35
# The detector is fitted up to the tone plus 6 dB, the range that a search sees, and saturates beyond
DETECTOR_TOP_DBM = TONE_DBM + 6
# Conditions of the reference calibration, set after each deck's own defaults
CONDITIONS = {"band": BAND, "lret": LRET}


def with_parameters(text, values):
    """The deck with .param lines ahead of its last .end, so they win over the deck's own."""
    lines = text.rstrip().split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError("the deck does not end with .end")
    return "\n".join(lines[:-1] + [f".param {name}={value}" for name, value in values.items()] + [".end", ""])


def run_deck(name, deck, folder, top, root, values, options=""):
    text = compose(deck, folder, top).replace("$ROOT", str(root))
    if options:
        if "\n.control\n" not in text:
            raise BenchError(f"the {name} deck has no .control line to put .options {options} ahead of")
        text = text.replace("\n.control\n", f"\n.options {options}\n.control\n", 1)
    return simulate(name, with_parameters(text, values), folder)


def read_sweep(path):
    """Frequencies and gains that wrdata wrote, one header line then two columns."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is not two columns of numbers: {error}") from None
    if data.shape[1] != 2 or len(data) < 5 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} does not hold a sweep of finite gains")
    return data[:, 0], data[:, 1]


def gain_at(freq, gain, target_hz):
    """The swept gain at a frequency that the sweep holds."""
    index = int(np.argmin(np.abs(freq - target_hz)))
    if abs(freq[index] - target_hz) > 1e3:
        raise BenchError(f"the sweep holds no point at {target_hz / 1e9:.4g} GHz")
    return float(gain[index])


def same(value, expected, what, tolerance=1e-6):
    if abs(value - expected) > tolerance * max(1.0, abs(expected)):
        raise BenchError(f"{what} was {value:.6g}, not {expected:.6g}")


def run_model(parameters, folder, root, testbench="model_tb", plusargs=()):
    """Compile the model, the search and a testbench against a parameter folder, and run it."""
    program = folder / f"{testbench}.vvp"
    sources = [root / "model/lna_model.sv", root / "rtl/cal_search.sv", root / f"model/{testbench}.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(parameters), "-o", str(program),
                               "-s", testbench, *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0 or not program.exists():
        raise BenchError(f"iverilog failed on the model:\n{compiled.stdout}{compiled.stderr}")
    print(f"model: running {testbench}", flush=True)
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{testbench}.log").write_text(output)
    if run.returncode != 0 or re.search(r"(?im)^(error|fatal)\b", output):
        raise BenchError(f"vvp stopped on {testbench} with exit code {run.returncode}:\n{output}")
    return output


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}

    # Link the search into the run folder, as the calibration bench does
    logic = root / "build/cosim/cal_search.vvp"
    sources = list((root / "rtl").glob("*.sv"))
    if not logic.exists() or any(source.stat().st_mtime > logic.stat().st_mtime for source in sources):
        raise BenchError(f"{logic} is missing or older than rtl/; run make logic")
    link = folder / "cal_search.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    top = top_level(root / "ip/lna_top.spice", cells, root).replace(str(logic), "./cal_search.vvp")
    (folder / "top.spice").write_text(top)
    top = folder / "top.spice"

    # Fit every band state's resonance
    sweep = run_deck("sweep", root / "benches/model_sparams.sp", folder, top, root, CONDITIONS)
    same(figures(sweep, ["sweep_lret_ph"], "the sweep deck")["sweep_lret_ph"], 30, "the sweep's lret in pH")
    states = {}
    tone_gains = {}
    for band in (0, 1):
        for code in CODES:
            freq, gain = read_sweep(folder / f"s21_b{band}_c{code}.txt")
            try:
                states[(band, code)] = fit_resonance(freq, gain)
            except FitError as error:
                raise BenchError(f"band {band} code {code}: {error}") from None
            if band == BAND:
                tone_gains[code] = gain_at(freq, gain, TONE_HZ)
    code = best_code(tone_gains)
    for (band, state_code), state in states.items():
        print(f"state b{band} c{state_code}: f0 {state['f0_hz'] / 1e9:.4f} GHz, Q {state['q']:.4f}, "
              f"peak {state['peak_db']:.4f} dB, residual {state['residual_db']:.4f} dB over "
              f"{state['low_hz'] / 1e9:.1f} to {state['high_hz'] / 1e9:.1f} GHz")

    # Sweep the tone's power at the best code for compression and the detector
    power = run_deck("power", root / "benches/model_power.sp", folder, top, root, {**CONDITIONS, "code": code})
    run = figures(power, ["power_tone_ghz", "power_band", "power_code", "power_lret_ph", "power_steps",
                          "quiet_v", "tau_ns"], "the power deck")
    same(run["power_tone_ghz"], TONE_HZ / 1e9, "the power deck's tone in GHz")
    same(run["power_band"], BAND, "the power deck's band")
    same(run["power_code"], code, "the power deck's code")
    same(run["power_lret_ph"], 30, "the power deck's lret in pH")
    steps = range(int(run["power_steps"]))
    levels = figures(power, [f"{kind}{step}_{unit}" for step in steps
                             for kind, unit in (("pin", "dbm"), ("pout", "dbm"), ("det", "v"))], "the power deck")
    pin = np.array([levels[f"pin{step}_dbm"] for step in steps])
    pout = np.array([levels[f"pout{step}_dbm"] for step in steps])
    det = np.array([levels[f"det{step}_v"] for step in steps])
    if not run["tau_ns"] > 0:
        raise BenchError(f"the detector's settling gave a time constant of {run['tau_ns']:.4g} ns")
    try:
        compression = fit_compression(pin, pout - pin)
        fitted = pin <= DETECTOR_TOP_DBM + 1e-9
        detector = fit_detector(pout[fitted], det[fitted], run["quiet_v"])
        transistor_ip1db = one_db_point(pin, pout - pin, compression["small_signal_db"])
    except FitError as error:
        raise BenchError(f"power sweep: {error}") from None
    detector["tau_ns"] = run["tau_ns"]

    # Resting offset of the compare path, without mismatch
    # The model's one offset changes sign with the exchange, so the common part of the two thresholds,
    # under a millivolt, is left out. Without mismatch both thresholds lie within 2.2 mV at every corner,
    # so the ramps span 4 mV, and the droop is not measured. That halves the deck's time. A threshold
    # outside the ramp fails the bench as a clipped ramp.
    # At the deck's default reltol the resolve time reads 0.2 ns early, so this run keeps 1e-4.
    offset = run_deck("offset", root / "benches/offset.sp", folder, top, root,
                      {"band": BAND, "span_mv": 4, "step_mv": 1, "droop_ns": 10}, options="reltol=1e-4")
    compare_figures = figures(offset, ["offset_mv", "offset_swapped_mv", "vref_v", "resolve_ns",
                                       "polarity_errors", "clipped_ramps", "check_step_mv"], "the offset deck")
    if compare_figures["polarity_errors"] != 0 or compare_figures["clipped_ramps"] != 0:
        raise BenchError(f"the offset deck gave {compare_figures['polarity_errors']:.0f} polarity errors and "
                         f"{compare_figures['clipped_ramps']:.0f} clipped ramps")
    compare = {"vref_v": compare_figures["vref_v"],
               "offset_v": compare_offset_v(compare_figures["offset_mv"], compare_figures["offset_swapped_mv"]),
               "unresolved_v": 0.0, "decision_ns": compare_figures["resolve_ns"],
               "check_step_v": compare_figures["check_step_mv"] / 1e3}

    # Calibrate the transistors for the reference
    search = run_deck("search", root / "benches/calibrate_search.sp", folder, top, root, CONDITIONS)
    reference = figures(search, ["tone_ghz", "lret_ph", "cal_code", "cal_gain_db"], "the search deck")
    same(reference["tone_ghz"], TONE_HZ / 1e9, "the search's tone in GHz")
    same(reference["lret_ph"], 30, "the search's lret in pH")
    codes = run_deck("codes", root / "benches/calibrate_codes.sp", folder, top, root, CONDITIONS)
    code_gains = figures(codes, [f"gain_code{code}_db" for code in CODES], "the codes deck")

    # Write the parameters and calibrate the model
    try:
        (folder / "lna_parameters.svh").write_text(parameters_text(states, compression, detector, compare))
    except FitError as error:
        raise BenchError(str(error)) from None
    output = run_model(folder, folder, root)
    model = figures(output, ["model_code", "model_gain_db", "model_cycles", "model_ip1db_dbm"], "model_tb")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    printed = {
        "best_code": code,
        "quiet_v": detector["quiet_v"],
        "square_v_per_mw": detector["square_v_per_mw"],
        "saturation_v": detector["saturation_v"],
        "tau_ns": detector["tau_ns"],
        "smoothness": compression["smoothness"],
        "offset_mv": compare["offset_v"] * 1e3,
        "decision_ns": compare["decision_ns"],
        "state_residual_db": max(state["residual_db"] for state in states.values()),
        "compression_residual_db": compression["residual_db"],
        "detector_residual_mv": detector["residual_v"] * 1e3,
        "transistor_ip1db_dbm": transistor_ip1db,
        "cal_code": reference["cal_code"],
        "cal_gain_db": reference["cal_gain_db"],
        "cal_code_gain_db": code_gains[f"gain_code{int(reference['cal_code'])}_db"],
        "model_code": model["model_code"],
        "model_gain_db": model["model_gain_db"],
        "model_cycles": model["model_cycles"],
        "ip1db_dbm": model["model_ip1db_dbm"],
        "gain_error_db": abs(model["model_gain_db"] - reference["cal_gain_db"]),
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.2f}")


def record(parameters, out, corner):
    """Gain against power and frequency from a fitted parameter file, as CSV files in out."""
    if not parameters.is_file():
        raise BenchError(f"{parameters} is missing; run the model bench at {corner} first")
    root = Path.cwd()
    out.mkdir(parents=True, exist_ok=True)
    names = [f"power_{corner}.csv", f"frequency_{corner}.csv"]
    for name in names:
        (out / name).unlink(missing_ok=True)
    output = run_model(parameters.parent, out, root, "model_record_tb",
                       [f"+folder={out}", f"+corner={corner}"])
    for name in names:
        written = out / name
        if not written.exists() or len(written.read_text().splitlines()) < 3:
            raise BenchError(f"the record wrote no {written}")
        print(f"model: wrote {written}")
    print(output.strip())


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "record":
            if len(sys.argv) != 5:
                raise BenchError("usage: model.py record PARAMETERS_FILE FOLDER CORNER")
            record(Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4])
        else:
            main()
    except (BenchError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
