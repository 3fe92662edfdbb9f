# Coarse-band LNA build and benches

CONFIG := signoff/lna.toml
CORNER ?= tt
BAND ?= 1
LRET ?= 30p
CLOCK ?= 249.7meg
COSIM := build/cosim/cal_search.vvp
RTL := rtl/cal_search.sv rtl/cal_search_cosim.sv

.PHONY: all tools logic layout calibrate calibrate-mismatch bench test signoff clean

all: tools logic layout

# Check the tools before any deck runs
tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the IHP SG13G2 kit lives under it)"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "error: the ihp-sg13g2 kit is missing under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: Icarus Verilog (iverilog) is not on PATH"; exit 1; }
	@command -v vvp >/dev/null || { echo "error: Icarus Verilog (vvp) is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH"; exit 1; }
	@echo "tools: PDK_ROOT, ihp-sg13g2, ngspice, iverilog and signoff found"

# Compile the search for d_cosim
logic: $(COSIM)

$(COSIM): $(RTL) | tools
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s cal_search_cosim $(RTL)

# Draw the cascode pair and the ring switch into build/gds, with a picture of each in layout/
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: | tools
	$(PYTHON_EXE) layout/draw_cells.py

# Calibrate one band at one corner (make calibrate CORNER=ss_hot BAND=0 LRET=60p CLOCK=100meg)
calibrate: all
	signoff sim $(CONFIG) calibrate --corner $(CORNER) --at band=$(BAND) --at lret=$(LRET) --at clock=$(CLOCK)

# Calibrate with mismatch, five fixed seeds at the typical corner
calibrate-mismatch: all
	signoff sim $(CONFIG) calibrate --corner tt --at band=1 --at lret=30p --samples 5

# Run any other bench at one corner (make bench NAME=sparams CORNER=ss_hot)
bench: all
	signoff sim $(CONFIG) $(NAME) --corner $(CORNER)

# Short tests of the logic and of the project's own scripts
test: all
	bash tests/run

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
