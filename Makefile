# =============================================================================
# Makefile   JABOT netlists, demo, checks and plots
# =============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN    := jabot_stage2 jabot_sense
LAYOUTS  := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all setup netlist layout layout-plot logic demo check test signoff plots afactor local stability crossings sweeps datasheet heldstep-plot cosim sequence-plot clean

all: netlist layout

# ----------------------------------------------------------------------------
# set-up
# ----------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build "$(HOME)/.xschem"
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/.setup
	mkdir -p build/xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/xschem -N $*.spice $<
	test -s $@

# ----------------------------------------------------------------------------
# layout of the drawn core
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/jabot_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/jabot_core.tcl . < /dev/null > magic.log 2>&1
	@for cell in $(DRAWN); do \
	    test -s build/layout/$$cell.gds || { tail -20 build/layout/magic.log; exit 1; }; \
	done

layout-plot: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout doc/figures/layout.png

# ----------------------------------------------------------------------------
# power sequencer: Icarus benches and yosys synthesis, in build/
# ----------------------------------------------------------------------------

logic:
	$(PYTHON) benches/sequencer.py
	$(PYTHON) benches/sequencer_synth.py

# ----------------------------------------------------------------------------
# demo: 1 kHz transient at typical in both ranges
# ----------------------------------------------------------------------------

demo: netlist layout
	signoff sim signoff/jabot.toml tran --corner tt
	signoff sim signoff/jabot.toml thd --corner tt
	$(PYTHON) doc/plot_tran.py build/signoff/jabot.sim.tran/spec/tran doc/figures/tran.png

plots: netlist layout
	signoff sim signoff/jabot.toml loop --corner tt --samples 0 --at gain=1 \
	    --at cload=5p,1n,20n --at iload=0,25m
	$(PYTHON) doc/plot_loop.py build/signoff/jabot.sim.loop/spec/loop doc/figures/loop.png

heldstep-plot: netlist layout
	$(PYTHON) doc/plot_heldstep.py

afactor: netlist layout
	signoff sim signoff/jabot.toml afactor_sweep --corner tt,slow,fast
	cat build/signoff/jabot.sim.afactor_sweep/spec/afactor_sweep/*/afactor.dat

# power sequence with the sequencer's RTL, at typical
cosim: netlist layout
	signoff sim signoff/jabot.toml seqsim --corner tt

sequence-plot: cosim
	$(PYTHON) doc/plot_sequence.py build/signoff/jabot.sim.seqsim/spec/seqsim/tt/seqsim.raw \
	    doc/figures/sequence.png $$(git rev-parse --short HEAD)

# ----------------------------------------------------------------------------
# sweeps outside CI: local loops, held-current steps, crossings, model sweeps
# ----------------------------------------------------------------------------

local: netlist layout
	signoff sim signoff/jabot.toml local --corner tt,slow,fast --at gain=0 \
	    --at cload=1n --at iload=0,2.5m,8m,-2.5m,-8m

stability: netlist layout
	$(PYTHON) doc/stability.py

crossings: netlist layout
	$(PYTHON) doc/crossings.py

sweeps: netlist layout
	$(PYTHON) doc/model_sweeps.py

# datasheet from a whole sign-off run (make check, or .ci/run in a clone), in RUNDIR
RUNDIR ?= build/signoff
COMMIT ?= $(shell git rev-parse --short HEAD)
PLOTS  ?= $(COMMIT)
datasheet:
	$(PYTHON) doc/datasheet.py $(RUNDIR) $(COMMIT) $(PLOTS)

# ----------------------------------------------------------------------------
# checks: tests, sign-off of every configuration, open items
# ----------------------------------------------------------------------------

check: test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: netlist layout
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in $(RUNS); do \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
