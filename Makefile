# =============================================================================
# Makefile  Build, simulation and test targets
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl layout full_drc sim curves datasheet test unit signoff crossings sequence sweeps clean

all: rtl

# ---------------------------------------------------------------- packages
deps:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- logic
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- layout
# Always redrawn, because the script takes seconds and a planted layout fault
# must reach the GDS. Magic reads no console input here and reports a failed
# script only by the missing GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -f build/layout/driver.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/driver.tcl < /dev/null
	test -s build/layout/driver.gds

# The kit's full KLayout deck with its front-end rules on, on the row and on
# three abutted rows. Its high-voltage diffusion and tap rules (hvdifftap) are
# checked by neither the manufacturing deck nor Magic's rules in full.
full_drc: deps layout
	$(PYTHON) scripts/full_drc.py build/layout/driver.gds build/full_drc

# ---------------------------------------------------------------- main job
# Whole macro through every mode at typical, WL at each step and a PNG under
# build/sim. The drawn driver is simulated from its extraction, so the layout
# is drawn first. The datasheet's own plot comes from `make datasheet`.
FUNCTION_RUN := build/signoff/wordline.sim.function/spec/function/tt

sim: deps rtl layout
	$(SIGNOFF) sim signoff/wordline.toml function --corner tt
	cat $(FUNCTION_RUN)/post.log
	mkdir -p build/sim
	PYTHONPATH=. $(PYTHON) scripts/plot_function.py $(FUNCTION_RUN)/function.dat \
	    build/sim/function_tt.png --run "commit $(COMMIT), bench function, tt, extracted driver"

# ---------------------------------------------------------------- datasheet curves
# Static power, stress margin and edges at typical. Each PNG names the commit
# it was run on, marked dirty when the tree held changes.
COMMIT     = $(shell git describe --always --dirty --abbrev=7)
STATIC_RUN := build/signoff/wordline.sim.static/spec/static
EDGES_RUN  := build/signoff/wordline.sim.edges/spec/edges/tt
STRESS_LOG := build/signoff/wordline.sim.stress/spec/stress/tt/command.log

curves: deps rtl layout
	$(SIGNOFF) sim signoff/wordline.toml static --corner tt
	$(SIGNOFF) sim signoff/wordline.toml edges --corner tt --samples 0
	-$(SIGNOFF) sim signoff/wordline.toml stress --corner tt
	PYTHONPATH=. $(PYTHON) scripts/plot_static.py $(STATIC_RUN)/tt/post.log \
	    $(STATIC_RUN)/tt_temp_85/post.log doc/static_power.png \
	    --run "commit $(COMMIT), bench static, tt at 27 and 85 C, extracted driver"
	PYTHONPATH=. $(PYTHON) scripts/plot_edges.py $(EDGES_RUN)/edges.dat doc/edges_tt.png \
	    --run "commit $(COMMIT), bench edges, tt, no mismatch, extracted driver"
	PYTHONPATH=. $(PYTHON) scripts/plot_stress.py $(STRESS_LOG) doc/stress_margin.png \
	    --run "commit $(COMMIT), bench stress (function and startup), tt, extracted driver"

# ---------------------------------------------------------------- tests
unit: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: unit full_drc signoff

# ---------------------------------------------------------------- crossings
# Block benches at the crossings of the specification's ranges, outside CI.
# Each bench runs all its crossings in one folder, so the benches take turns
# and share CROSSING_JOBS cores. A failed run is recorded, and the table
# marks it, so the other benches still run.
CROSSINGS        := crossings/crossings.toml
CROSSING_BENCHES := shifter_pos shifter_neg rail_switch bias edges
CROSSING_CORNERS := ff_hot_vmin,ss_cold_rclow,ff_hot_rchigh,sf_cold_vmin,sf_hot_vmin,fs_cold_vmin,fs_hot_vmin
CROSSING_JOBS    ?= 3

crossings: rtl layout
	rm -rf build/crossings
	mkdir -p build/crossings
	date -u '+%Y-%m-%d %H:%M UTC' > build/crossings/run.txt
	git rev-parse --short HEAD >> build/crossings/run.txt
	git status --porcelain | wc -l >> build/crossings/run.txt
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) \
	        > build/crossings/$$bench.log 2>&1; \
	    echo $$? > build/crossings/$$bench.status; \
	done
	$(PYTHON) scripts/crossings.py $(CROSSINGS) build/crossings doc/crossings.rst

# ---------------------------------------------------------------- datasheet
# Tables and curves of the datasheet from the last whole sign-off run (make
# test), named by RUN, for example RUN="sign-off run of .ci/run on 1a2b3c4".
SIGNOFF_SPEC := build/signoff/wordline/spec

datasheet:
	test -n "$(RUN)"
	$(PYTHON) scripts/datasheet_tables.py build/signoff doc/tables --run "$(RUN)"
	PYTHONPATH=. $(PYTHON) scripts/plot_static.py $(SIGNOFF_SPEC)/static/tt/post.log \
	    $(SIGNOFF_SPEC)/static/tt_temp_85/post.log doc/static_power.png \
	    --run "$(RUN), bench static, tt at 27 and 85 C, extracted driver"
	PYTHONPATH=. $(PYTHON) scripts/plot_edges.py $(SIGNOFF_SPEC)/edges/tt/edges.dat \
	    doc/edges_tt.png --run "$(RUN), bench edges, tt, extracted driver"
	PYTHONPATH=. $(PYTHON) scripts/plot_stress.py $(SIGNOFF_SPEC)/stress/tt/command.log \
	    doc/stress_margin.png --run "$(RUN), bench stress, tt, extracted driver"
	PYTHONPATH=. $(PYTHON) scripts/plot_function.py $(SIGNOFF_SPEC)/function/tt/function.dat \
	    doc/function_tt.png --run "$(RUN), bench function, tt, extracted driver"

# ---------------------------------------------------------------- model records
# Outside CI. Each runs the model bench's block runs at typical and names its
# run by commit, changed files and date.
RUN_NAME   = $$(git rev-parse --short HEAD) with $$(git status --porcelain | wc -l) files changed, $$(date -u '+%Y-%m-%d')
MODEL_RUN  := build/signoff/wordline.sim.model/spec/model/tt
SWEEPS_RUN := build/signoff/sweeps.sim.sweeps/spec/sweeps/tt

sequence: rtl layout
	$(SIGNOFF) sim signoff/wordline.toml model --corner tt
	PYTHONPATH=. $(PYTHON) -m model.sequence $(MODEL_RUN)/model.json doc/sequence.rst \
	    doc/sequence.png --run "model bench at tt on $(RUN_NAME)"

sweeps: rtl layout
	$(SIGNOFF) sim sweeps/sweeps.toml sweeps --corner tt
	PYTHONPATH=. $(PYTHON) scripts/plot_sweeps.py $(SWEEPS_RUN)/sweeps.json \
	    doc/delay_load.png doc/delay_rows.png --run "sweeps at tt on $(RUN_NAME)"

clean:
	rm -rf build
