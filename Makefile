# =============================================================================
# Makefile  Build, simulation and test targets
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl sim test unit signoff clean

all: rtl

# ---------------------------------------------------------------- packages
deps:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- logic
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- main job
# Whole macro through every mode at typical, WL at each step and a PNG
FUNCTION_RUN := build/signoff/wordline.sim.function/spec/function/tt

sim: deps rtl
	$(SIGNOFF) sim signoff/wordline.toml function --corner tt
	cat $(FUNCTION_RUN)/post.log
	PYTHONPATH=. $(PYTHON) scripts/plot_function.py $(FUNCTION_RUN)/function.dat doc/function_tt.png

# ---------------------------------------------------------------- tests
unit: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
