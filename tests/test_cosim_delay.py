#!/usr/bin/env python3
"""The co-simulation delay against the strobe delay row"""

import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from checks import check, finish  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UNITS = {"p": 1e-12, "n": 1e-9}

# Read the d_cosim delay of the top level
print("reading the search's co-simulation delay and the strobe_delay row")
netlist = (ROOT / "ip/lna_top.spice").read_text()
delays = re.findall(r"(?im)^\.model\s+\S+\s+d_cosim\b.*\bdelay=([\d.]+)([pn])\s*$", netlist)
check("the top level has exactly one d_cosim model with a delay", len(delays) == 1)

# Read the row's bound
config = tomllib.loads((ROOT / "signoff/lna.toml").read_text())
rows = [row for row in config.get("spec", []) if row.get("name") == "strobe_delay"]
check("signoff/lna.toml has one strobe_delay row with a max", len(rows) == 1 and "max" in rows[0])

if len(delays) == 1 and len(rows) == 1 and "max" in rows[0]:
    delay_ns = float(delays[0][0]) * UNITS[delays[0][1]] * 1e9
    bound_ns = float(rows[0]["max"])
    print(f"d_cosim delay {delay_ns:.4g} ns, row bound {bound_ns:.4g} ns")
    check("the row holds the routed delay within the netlist's own delay", abs(delay_ns - bound_ns) < 1e-9)
finish()
