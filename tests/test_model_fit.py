#!/usr/bin/env python3
"""Model fit and model bench tests"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "model"))
sys.path.insert(0, str(root / "benches"))
import fit  # noqa: E402
import model  # noqa: E402

failures = 0


def check(name, ok):
    global failures
    print(("pass: " if ok else "FAIL: ") + name)
    failures += not ok


def fails(function, *arguments, errors=(fit.FitError, model.BenchError)):
    try:
        function(*arguments)
    except errors as error:
        return str(error)
    return ""


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


freq = np.arange(16e9, 46.05e9, 0.1e9)

print("checking the resonance fit")
for f0, q, peak in ((28e9, 3.3, 13.2), (24e9, 4.7, 16.0), (33e9, 2.5, -2.0)):
    state = fit.fit_resonance(freq, fit.resonance_db(freq, f0, q, peak))
    check(f"f0 {f0 / 1e9:g} GHz, Q {q}, peak {peak} dB recovered",
          close(state["f0_hz"], f0, 1e6) and close(state["q"], q, 1e-3) and close(state["peak_db"], peak, 1e-4))
    check(f"residual of an exact resonance at {f0 / 1e9:g} GHz is nil", state["residual_db"] < 1e-4)
gain = fit.resonance_db(freq, 28e9, 3.3, 13.2)
check("the window is the points within 3 dB of the peak",
      np.all(fit.resonance_db([fit.fit_resonance(freq, gain)["low_hz"]], 28e9, 3.3, 13.2) >= 13.2 - 3))
for index in (110, 130):
    bumped = gain.copy()
    bumped[index] += 0.25
    state = fit.fit_resonance(freq, bumped)
    check(f"a 0.25 dB bump at {freq[index] / 1e9:g} GHz shows in the worst residual",
          0.1 < state["residual_db"] < 0.3 and close(state["f0_hz"], 28e9, 0.1e9))
check("a peak at the end of the sweep fails", "end of the sweep" in fails(fit.fit_resonance, freq, -np.abs(freq - 46e9)))
check("a sweep that stops within the window fails",
      "sweep ends" in fails(fit.fit_resonance, freq, fit.resonance_db(freq, 44e9, 3.3, 13.2)))
check("a nan gain fails", "not finite" in fails(fit.fit_resonance, freq, np.where(freq == 30e9, np.nan, gain)))
check("unequal lengths fail", "values against" in fails(fit.fit_resonance, freq, gain[:-1]))
check("falling frequencies fail", "rising" in fails(fit.fit_resonance, freq[::-1], gain[::-1]))
check("a garbled gain fails", "not a number" in fails(fit.fit_resonance, freq, ["x"] * len(freq)))

print("checking the compression fit")
pin = np.arange(-44.0, -4.0, 3.0)
for p1db, smoothness in ((-12.4, 1.0), (-20.0, 3.0)):
    gain = 13.3 + fit.compression_db(pin, p1db, smoothness)
    result = fit.fit_compression(pin, gain)
    check(f"P1dB {p1db} dBm and smoothness {smoothness} recovered",
          close(result["ip1db_dbm"], p1db, 1e-3) and close(result["smoothness"], smoothness, 1e-2)
          and close(result["small_signal_db"], 13.3, 1e-4))
check("the Rapp term is -1 dB at P1dB", close(float(fit.compression_db(-12.0, -12.0, 2.0)), -1.0, 1e-12))
check("the Rapp term is nil far below P1dB", abs(float(fit.compression_db(-80.0, -12.0, 2.0))) < 1e-5)
line = 10.0 - 0.1 * (pin - pin[0])
check("the 1 dB point of a straight fall is where it drops 1 dB", close(fit.one_db_point(pin, line, 10.0), -34.0, 1e-9))
check("the 1 dB point follows the gain's own level", close(fit.one_db_point(pin, line + 1.0, 11.0), -34.0, 1e-9))
check("a lower reference gain moves the 1 dB point up", close(fit.one_db_point(pin, line, 9.5), -29.0, 1e-9))
check("a sweep without compression fails", "never falls" in fails(fit.fit_compression, pin, np.full(len(pin), 13.0)))
check("too few powers fail", "5 powers" in fails(fit.fit_compression, pin[:3], line[:3]))
check("falling powers fail", "rising" in fails(fit.one_db_point, pin[::-1], line, 10.0))

print("checking the detector fit")
pout = np.arange(-32.0, -14.0, 3.0)
for square, saturation in ((35.0, 0.6), (5.0, 0.2)):
    level = fit.detector_v(pout, 0.69, square, saturation)
    result = fit.fit_detector(pout, level, 0.69)
    check(f"square {square} V/mW and saturation {saturation} V recovered",
          close(result["square_v_per_mw"], square, 1e-3 * square) and close(result["saturation_v"], saturation, 1e-4))
level = fit.detector_v(pout, 0.69, 35.0, 0.6)
check("the level falls as the power rises", np.all(np.diff(level) < 0))
check("the order of the points does not matter",
      close(fit.fit_detector(pout[::-1], level[::-1], 0.69)["square_v_per_mw"], 35.0, 0.05))
check("a rising level fails", "does not fall" in fails(fit.fit_detector, pout, 1.4 - level, 0.69))
check("a missing quiet level fails", "not finite" in fails(fit.fit_detector, pout, level, float("nan")))

print("checking the compare offset")
check("thresholds +1.9 and -1.0 mV give +1.45 mV", close(fit.compare_offset_v(1.9, -1.0), 1.45e-3, 1e-12))
check("thresholds -1.0 and +1.9 mV give -1.45 mV", close(fit.compare_offset_v(-1.0, 1.9), -1.45e-3, 1e-12))
check("a common shift alone gives no offset", fit.compare_offset_v(0.5, 0.5) == 0)

print("checking the parameter file")
states = {(band, code): {"f0_hz": 28e9, "q": 3.0, "peak_db": 12.0} for band in (0, 1) for code in range(8)}
compression = {"ip1db_dbm": -12.0, "smoothness": 1.0}
detector = {"quiet_v": 0.69, "square_v_per_mw": 35.0, "saturation_v": 0.6, "tau_ns": 1.6}
compare = {"vref_v": 1.1, "offset_v": 0.0, "unresolved_v": 0.0, "decision_ns": 1.5, "check_step_v": 16e-3}
text = fit.parameters_text(states, compression, detector, compare)
check("every state and parameter is assigned", text.count(";") == 59 and "rf.peak_db[1][7] = 12;" in text)
check("the check step is written in volts", "    compare.check_step_v = 0.016;\n" in text)
unstepped = {key: value for key, value in compare.items() if key != "check_step_v"}
check("a missing check step fails", "check_step_v" in fails(fit.parameters_text, states, compression, detector, unstepped))
raised = dict(compare, check_step_v=-16e-3)
check("a check step that raises x fails", "positive step" in fails(fit.parameters_text, states, compression, detector, raised))
del states[(1, 7)]
check("a missing state fails", "band 1 code 7" in fails(fit.parameters_text, states, compression, detector, compare))
states[(1, 7)] = {"f0_hz": 28e9, "q": 3.0, "peak_db": 12.0}
untimed = {key: value for key, value in detector.items() if key != "tau_ns"}
check("a missing parameter fails", "tau_ns" in fails(fit.parameters_text, states, compression, untimed, compare))

print("checking the bench's readers")
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    (folder / "sweep.txt").write_text(" frequency gain_db\n" + "".join(
        f" {f:.6e} {g:.6e}\n" for f, g in zip(freq, fit.resonance_db(freq, 28e9, 3.3, 13.2))))
    read_freq, read_gain = model.read_sweep(folder / "sweep.txt")
    check("a wrdata sweep is read", len(read_freq) == len(freq) and close(model.gain_at(read_freq, read_gain, 28e9), 13.2, 1e-5))
    check("a point the sweep lacks fails", "no point" in fails(model.gain_at, read_freq, read_gain, 28.05e9))
    (folder / "bad.txt").write_text(" frequency gain_db\n 1e9 x\n")
    check("a garbled sweep fails", "not two columns" in fails(model.read_sweep, folder / "bad.txt"))
    check("a missing sweep fails", "not written" in fails(model.read_sweep, folder / "none.txt"))
deck = "title\nr1 a 0 1\n.param code=0\n.end\n"
placed = model.with_parameters(deck, {"code": 3})
check("parameters follow the deck's own", placed.index(".param code=3") > placed.index(".param code=0")
      and placed.rstrip().endswith(".end"))
check("a deck without .end fails", ".end" in fails(model.with_parameters, "title\nr1 a 0 1\n", {"code": 3}))

print("checking the model bench's testbench")
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    # Peak of band 1 at code 5 exactly at the tone, every other code off it, and P1dB at -15 dBm
    states = {(band, code): {"f0_hz": 28e9 + (code - 5) * 0.6e9, "q": 3.3, "peak_db": 13.0 - 0.1 * abs(code - 5)}
              for band in (0, 1) for code in range(8)}
    compression = {"ip1db_dbm": -15.0, "smoothness": 1.0}
    (folder / "lna_parameters.svh").write_text(fit.parameters_text(states, compression, detector, compare))
    output = model.run_model(folder, folder, root)
    found = model.figures(output, ["model_code", "model_gain_db", "model_ip1db_dbm"], "model_tb")
    expected = 13.0 + float(fit.compression_db(-35.0, -15.0, 1.0))
    check("the model calibrates to code 5", found["model_code"] == 5)
    check("the model's gain is code 5's peak at -35 dBm", close(found["model_gain_db"], expected, 1e-4))
    check("the model's P1dB is its parameter", close(found["model_ip1db_dbm"], -15.0, 0.02))
    flat = {key: {"f0_hz": 28e9, "q": 3.3, "peak_db": 13.0} for key in states}
    (folder / "lna_parameters.svh").write_text(fit.parameters_text(flat, compression, detector, compare))
    check("a bank that gives every code the same level stops on cal_fail",
          "found no tone" in fails(model.run_model, folder, folder, root))
    (folder / "lna_parameters.svh").write_text("    rf.q[0][0] = ;\n")
    check("a garbled parameter file fails", "iverilog failed" in fails(model.run_model, folder, folder, root))

print(f"{failures} failed")
sys.exit(1 if failures else 0)
