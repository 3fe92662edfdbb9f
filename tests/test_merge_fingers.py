# Tests of the finger merge

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402

failures = 0


def check(name, condition):
    global failures
    print(("pass: " if condition else "FAIL: ") + name)
    failures += 0 if condition else 1


def params_of(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


# merge the three fingers of the test netlist
with open(os.path.join(ROOT, "tests", "cases", "fingers.spice")) as handle:
    merged, before, after = merge_fingers.merge(handle.readlines())
devices = {line.split()[0]: line for line in merged if line.startswith("X")}
check("five MOS lines become three devices", (before, after) == (5, 3))
switch = params_of(devices["X0"])
check("merged width is the sum of 2, 2 and 1 um", abs(merge_fingers.value(switch["w"]) - 5e-6) < 1e-12)
check("merged device has three fingers", switch["ng"] == "3")

# X1 is drawn with a and b exchanged, so its source junction belongs to the drain side
check("drain area sums 0.68, 0.40 and 0.38 square um",
      abs(merge_fingers.value(switch["ad"]) - 1.46e-12) < 1e-18)
check("source area sums 0.38, 0.30 and 0.38 square um", abs(merge_fingers.value(switch["as"]) - 1.06e-12) < 1e-18)
check("drain perimeter sums 4.68, 2.40 and 2.38 um", abs(merge_fingers.value(switch["pd"]) - 9.46e-6) < 1e-12)
check("a device of another length stays apart", "X4" in devices and params_of(devices["X4"])["ng"] == "1")
check("a device of another model and gate stays apart", "X3" in devices)
check("the capacitor passes unchanged", "Cw0 a gnd 1.2e-15" in merged)

# refuse what cannot be read
try:
    merge_fingers.merge(["X9 a g b gnd sg13_lv_nmos w=2u l=0.13u ad=0.3x\n"])
    check("a garbled number fails", False)
except ValueError as error:
    check("a garbled number fails with its text: " + str(error), "0.3x" in str(error))
try:
    merge_fingers.merge(["X9 a g b gnd sg13_lv_nmos l=0.13u\n"])
    check("a device without a width fails", False)
except ValueError as error:
    check("a device without a width fails: " + str(error), "no w" in str(error))
with tempfile.TemporaryDirectory() as folder:
    empty = os.path.join(folder, "empty.spice")
    open(empty, "w").write("* nothing\n")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), empty,
                          os.path.join(folder, "out.spice")], capture_output=True, text=True)
    check("a netlist without a subcircuit fails", run.returncode != 0 and "no subcircuit" in run.stderr)

print(f"{failures} failed")
sys.exit(1 if failures else 0)
