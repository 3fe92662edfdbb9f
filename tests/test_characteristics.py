#!/usr/bin/env python3
"""Datasheet table tests"""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc/figures"))
import characteristics  # noqa: E402
from checks import check  # noqa: E402
import checks  # noqa: E402


def fails(function, *arguments):
    return checks.fails(characteristics.TableError, function, *arguments)


def written(text):
    path = Path(tempfile.mkdtemp()) / "values.csv"
    path.write_text(text)
    return path


HEADER = "row,where,value,unit,netlist\n"

# Least, typical and greatest, in both orders
print("checking the least, typical and greatest figure of a row")
rising = characteristics.values(written(HEADER + "nf,tt,2.5,dB,x\nnf,ss_cold,2.7,dB,x\nnf,ss_hot,3.5,dB,x\n"))
falling = characteristics.values(written(HEADER + "nf,ss_hot,3.5,dB,x\nnf,ss_cold,2.7,dB,x\nnf,tt,2.5,dB,x\n"))
check("least, typical and greatest in rising order", characteristics.summary(rising["nf"]) == ("2.5", "2.5", "3.5"))
check("least, typical and greatest in falling order", characteristics.summary(falling["nf"]) == ("2.5", "2.5", "3.5"))
negative = characteristics.values(written(HEADER + "s11,tt,-12,dB,x\ns11,ss_hot,-9,dB,x\n"))
check("a negative figure keeps its sign", characteristics.summary(negative["s11"]) == ("-12", "-12", "-9"))
bands = characteristics.values(written(HEADER + 'cal_gain,tt band=0 lret=30p,16.6,dB,x\n'
                                       'cal_gain,tt band=1 lret=30p,13.3,dB,x\ncal_gain,ss_hot band=1,11.2,dB,x\n'))
check("several typical figures give a range", characteristics.summary(bands["cal_gain"]) == ("11.2", "13.3 to 16.6", "16.6"))
close = characteristics.values(written(HEADER + "cal_cycles,tt band=0,47.8078,,x\ncal_cycles,tt band=1,47.8081,,x\n"))
check("typical figures equal when printed give one value", characteristics.summary(close["cal_cycles"])[1] == "47.8")
quoted = characteristics.values(written(HEADER + 'offset,"tt, sigma of 30 samples",1.06,mV,x\n'))
check("a quoted place is read", characteristics.summary(quoted["offset"]) == ("1.06", "1.06", "1.06"))

# Limits and sources
print("checking limits and sources")
check("a lone minimum", characteristics.limit({"min": 8}) == "at least 8")
check("both bounds", characteristics.limit({"min": 1, "max": 6}) == "at least 1, at most 6")
check("a stretch row says so", characteristics.limit({"min": -20, "stretch": True}) == "at least -20 (stretch)")
check("a model figure comes from the model", characteristics.source({"figure": "model.gain_error_db"}).startswith("model"))
check("a bench figure comes from transistors", characteristics.source({"figure": "noise.nf_db"}).startswith("transistors"))

# Missing and garbled input
print("checking that missing and garbled input fails")
check("a missing file fails", "missing" in fails(characteristics.values, Path("/nonexistent/values.csv")))
check("a garbled value fails", "reads" in fails(characteristics.values, written(HEADER + "nf,tt,abc,dB,x\n")))
check("a value that is not finite fails", "finite" in fails(characteristics.values, written(HEADER + "nf,tt,nan,dB,x\n")))
check("a file without the columns fails", "columns" in fails(characteristics.values, written("a,b\n1,2\n")))

checks.finish()
