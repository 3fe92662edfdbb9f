# Coarse-band LNA build and benches

CONFIG := signoff/lna.toml
CORNER ?= tt
BAND ?= 1
LRET ?= 30p
CLOCK ?= 249.7meg
COSIM := build/cosim/cal_search.vvp
RTL := rtl/cal_search.sv rtl/cal_search_cosim.sv

DRAWN_SWITCHES := ring_switch cap_bank

.PHONY: all setup tools logic layout extract crossings figures calibrate calibrate-mismatch detector-mismatch model model-record bench flow test signoff clean

all: tools logic layout extract

# Install what Debian serves and check the rest, before any deck runs
setup:
	bash scripts/setup.sh

tools: setup

# Compile the search for d_cosim
logic: $(COSIM)

$(COSIM): $(RTL) | tools
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s cal_search_cosim $(RTL)

# Draw the cascode pair, the ring switch and the capacitor bank into build/gds, with a picture of each in layout/
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes a fixed file name in the temporary folder, so each tree keeps its own
layout: | tools
	@mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/draw_cells.py

# Extract the drawn switches and join their fingers, so the benches simulate one device a switch
extract: layout
	@for cell in $(DRAWN_SWITCHES); do \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		python3 layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# Calibrate one band at one corner (make calibrate CORNER=ss_hot BAND=0 LRET=60p CLOCK=100meg)
calibrate: all
	signoff sim $(CONFIG) calibrate --corner $(CORNER) --at band=$(BAND) --at lret=$(LRET) --at power_up=0 --at clock=$(CLOCK)

# Calibrate with mismatch, five fixed seeds at one corner (make calibrate-mismatch CORNER=ss_hot)
calibrate-mismatch: all
	signoff sim $(CONFIG) calibrate --corner $(CORNER) --at band=$(BAND) --at lret=$(LRET) --at power_up=0 --samples 5

# Run the detector bench with mismatch, 30 fixed seeds at ss_hot
detector-mismatch: all
	signoff sim $(CONFIG) detector --corner ss_hot --samples 30

# Fit the model at one corner and compare it with the transistors' calibration (make model CORNER=ss_hot)
model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

# Fit at one corner, then record the model's gain against power and frequency into build/model
MODEL_RUN = build/signoff/lna.sim.model/spec/model/$(CORNER)

model-record: model
	python3 benches/model.py record $(MODEL_RUN)/lna_parameters.svh build/model $(CORNER)

# Crossings of process, temperature, supply and passives, outside CI
crossings: all
	signoff run crossings/lna_crossings.toml

# Datasheet figures at the typical corner, outside CI, into doc/ (matplotlib from PyPI in build/venv)
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

figures: all $(PLOT_PYTHON)
	signoff sim doc/figures/figures.toml response --corner tt
	signoff sim $(CONFIG) calibrate --corner tt --at band=1 --at lret=30p --at power_up=0 --at record=1
	$(MAKE) model-record CORNER=tt
	$(PLOT_PYTHON) doc/figures/plot.py

# Run any other bench at one corner (make bench NAME=sparams CORNER=ss_hot)
bench: all
	signoff sim $(CONFIG) $(NAME) --corner $(CORNER)

# Take the search logic through the stock OpenROAD flow and time it at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow

# Short tests of the logic and of the project's own scripts
test: all
	bash tests/run

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
