#!/usr/bin/env python3
"""Calibration bench arithmetic tests"""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calibrate  # noqa: E402
from checks import check  # noqa: E402
import checks  # noqa: E402


def fails(function, *arguments):
    return checks.fails(calibrate.BenchError, function, *arguments)


# Peak at code 3, 1 dB a code on either side
peaked = {code: 12.0 - abs(code - 3) for code in range(8)}

print("checking the best code and the calibration error")
result = calibrate.calibration_figures(peaked, 5, 10.1)
check("best code is the peak", result["best_code"] == 3)
check("error of code 5 is 2 dB", abs(result["cal_error_db"] - 2.0) < 1e-12)
check("error of the best code is 0", calibrate.calibration_figures(peaked, 3, 12.0)["cal_error_db"] == 0)
check("agreement is output gain less the chosen code's gain", abs(result["gain_agreement_db"] - 0.1) < 1e-12)
check("agreement has no sign", abs(calibrate.calibration_figures(peaked, 5, 9.9)["gain_agreement_db"] - 0.1) < 1e-12)

# Unequal peaks in both orders
rising = {code: float(code) for code in range(8)}
falling = {code: float(7 - code) for code in range(8)}
check("best of a rising bank is code 7", calibrate.best_code(rising) == 7)
check("best of a falling bank is code 0", calibrate.best_code(falling) == 0)
two = dict(peaked)
two[6] = 12.5
check("a higher later peak wins", calibrate.best_code(two) == 6)
two[6], two[1] = 12.0, 12.5
check("a higher earlier peak wins", calibrate.best_code(two) == 1)
flat = {code: 10.0 for code in range(8)}
check("a tie keeps the lower code", calibrate.best_code(flat) == 0)

print("checking that bad input fails")
check("a missing code fails", "codes" in fails(calibrate.best_code, {code: 1.0 for code in range(7)}))
check("a chosen code out of range fails", "code 8" in fails(calibrate.calibration_figures, peaked, 8, 10.0))
log = "tone_ghz = 28\ncal_code = 3\ngain_code0_db = nan\ncal_gain_db = 1.2e+01\n"
found = calibrate.figures(log, ["tone_ghz", "cal_code", "cal_gain_db"], "test log")
check("figures are read", found == {"tone_ghz": 28.0, "cal_code": 3.0, "cal_gain_db": 12.0})
check("a missing figure fails", "no supply_ma" in fails(calibrate.figures, log, ["supply_ma"], "test log"))
check("a nan figure fails", "not a finite" in fails(calibrate.figures, log, ["gain_code0_db"], "test log"))
check("a garbled figure fails", "not a finite" in fails(calibrate.figures, "cal_code = 3x\n", ["cal_code"], "test log"))
check("a timestep failure voids the run", "Timestep too small" in fails(calibrate.check_log, "doAnalyses: TRAN:  Timestep too small; time = 1e-07", "test log"))
check("an error line voids the run", "Error" in fails(calibrate.check_log, "Error: measure t_done failed\n", "test log"))
check("a failed measure voids the run", fails(calibrate.check_log, "t_done = failed\n", "test log") != "")
check("a clean log passes", fails(calibrate.check_log, "cal_code = 3\nNote: Starting dynamic gmin stepping\n", "test log") == "")

print("checking the top level's includes")
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    (folder / "bank.spice").write_text(".subckt unit a b\n.ends unit\n.subckt bank a b\nx1 a b unit\n.ends bank\n")
    (folder / "other.spice").write_text(".subckt other a b\n.ends other\n")
    (folder / "top.spice").write_text(f".include {folder}/bank.spice\n.include {folder}/other.spice\nxtop a b bank\n")
    flat = calibrate.top_level(folder / "top.spice", {"bank"}, folder)
    check("a cell's file is left out with its own parts", ".subckt unit" not in flat and ".subckt bank" not in flat)
    check("a file of no listed cell is read in", ".subckt other" in flat and "xtop a b bank" in flat)

checks.finish()
