#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

# Install what Debian serves
sudo=""
[ "$(id -u)" -eq 0 ] || sudo="sudo"
need=()
command -v make >/dev/null || need+=(make)
command -v git >/dev/null || need+=(git)
command -v python3 >/dev/null || need+=(python3 python3-venv)
command -v ngspice >/dev/null || need+=(ngspice)
command -v iverilog >/dev/null || need+=(iverilog)
command -v yosys >/dev/null || need+=(yosys)
if [ ${#need[@]} -gt 0 ]; then
  echo "setup: installing ${need[*]}"
  $sudo apt-get update -q
  $sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need[@]}"
fi

# Install the Python packages that the benches import
if ! python3 -c "import numpy" 2>/dev/null; then
  echo "setup: installing numpy for python3"
  python3 -m pip install -q numpy || $sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-numpy
fi

# Check what must be there before
missing=0
for tool in signoff openroad; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH and no package serves it"
    missing=1
  fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" ]; then
  echo "setup: the ihp-sg13g2 kit is missing under PDK_ROOT=${PDK_ROOT:-}"
  missing=1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
  echo "setup: OpenROAD-flow-scripts with the ihp-sg13g2 platform is missing under FLOW_HOME=${FLOW_HOME:-}"
  missing=1
fi
python="${PYTHON_EXE:-python3}"
if ! "$python" -c "import klayout.db" 2>/dev/null; then
  echo "setup: $python has no klayout module (set PYTHON_EXE to a Python that has it)"
  missing=1
fi
[ "$missing" -eq 0 ] || exit 1
echo "setup: every tool found"
