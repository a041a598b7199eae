PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem

CELLS := bias itrim cp lpf vco_stage vco pfd
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl gates layout reduced venv wake test signoff clean

all: netlists rtl gates

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(XSCHEM_HOME)
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@

# LOGIC
rtl: build/rtl/divider_tb.vvp build/rtl/divider_reset_tb.vvp build/rtl/divider_cosim.vvp

build/rtl/divider_tb.vvp: tb/divider_tb.sv rtl/divider.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/divider_reset_tb.vvp: tb/divider_reset_tb.sv rtl/divider.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/divider_cosim.vvp: rtl/divider_cosim.sv rtl/divider.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# GATE NETLIST
# The transistor benches simulate the netlist that the flow routes and times, typed out as kit
# cells in the top level's port order
FLOW_NETLIST := build/flow/main/results/ihp-sg13g2/divider/base/6_final.v

gates: build/gates/divider.spice

build/gates/divider.spice: build/flow/main/figures.txt synth/gates_to_spice.py signoff/osatune.toml
	@mkdir -p build/gates
	python3 synth/gates_to_spice.py $(FLOW_NETLIST) $(STDCELL_SPICE) $@ --config signoff/osatune.toml --bench power

# PYTHON
# A virtual environment under build/ holds pytest and numpy, because the system python3 of a
# Debian machine is externally managed. Its bin folder leads PATH in every check below, so the
# benches' post scripts run in it too.
VENV := build/venv
VENV_PATH := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := bias itrim cp

layout: $(LAYOUTS:%=build/layout/%.gds)

all: layout

build/layout/%.gds: layout/%.tcl layout/extblock.py $(VENV)/installed
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > $*.magic.log 2>&1
	@test -s $@ || (tail -20 build/layout/$*.magic.log; false)
	$(VENV_PATH) python3 layout/extblock.py $@

# REDUCED EXTRACTION
# The loop benches simulate Magic's extraction with its parallel fingers merged and its shorted
# dummies dropped, which is the same circuit with about a third of the devices. core.toml keeps
# Magic's own, so its rows cross-check the reduction.
reduced: $(LAYOUTS:%=build/reduced/%.spice)

all: reduced

build/reduced/%.spice: build/layout/%.gds osatune/reduce.py $(NETLISTS) $(VENV)/installed
	$(VENV_PATH) signoff extract signoff/core.toml $*
	$(VENV_PATH) python3 -m osatune.reduce build/extracted/$*.spice -o $@

# MAIN JOB
# One wake-up from power-down at typical, N = 25, printing t_settle_us.
wake: all venv
	$(VENV_PATH) signoff sim signoff/osatune.toml pll --corner tt --at n=25

# SHORT GAP
# Outside CI: one loop run at tt, N = 30, that wakes a second time after PD is high for GAP
GAP ?= 1e-7

.PHONY: pdgap crossloop

pdgap: all venv
	$(VENV_PATH) signoff sim benches/loops.toml pdgap --corner tt --at gap=$(GAP)

# CROSSINGS
# Outside CI, as the specification asks: each block's shortest bench at the crossings of its
# ranges. The results, failures too, are recorded in doc/crossings.md.
.PHONY: crossings

crossings: all venv
	$(VENV_PATH) signoff run benches/crossings.toml

# Outside CI: the loop at N = 20 at the cold crossing with fast passives
crossloop: all venv
	$(VENV_PATH) signoff sim benches/loops.toml pll --corner ss_res_bcs_cold --at n=20

# CHECKS
test: all venv
	@echo "signoff/pending (open items, one a line):"; cat signoff/pending
	$(VENV_PATH) python3 -m pytest -q tests
	$(VENV_PATH) signoff run signoff/osatune.toml
	$(VENV_PATH) signoff run signoff/core.toml

clean:
	rm -rf build

# FLOW
# The sweep runs the whole flow once for each period, so it stays out of CI
FLOW_SOURCES := rtl/divider.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)

.PHONY: flow flow-sweep

flow: build/flow/main/figures.txt

build/flow/main/figures.txt: $(FLOW_SOURCES)
	python3 flow/run.py

flow-sweep: $(FLOW_SOURCES)
	python3 flow/run.py --sweep

# PLOTS
# Outside CI. The curves are drawn from the runs that signoff/osatune.toml leaves under
# build/signoff, so `make test` must have run first. matplotlib gets a virtual environment of
# its own to keep it out of the CI one.
PLOTVENV := build/plotvenv
PLOT_RUNS ?= build/signoff/osatune/spec
PLOTS := wakeup tuning trim model

.PHONY: plots

$(PLOTVENV)/installed:
	python3 -m venv $(PLOTVENV)
	$(PLOTVENV)/bin/pip install -q --disable-pip-version-check matplotlib numpy
	touch $@

plots: $(PLOTVENV)/installed layout
	for plot in $(PLOTS); do $(PLOTVENV)/bin/python doc/plots/$$plot.py $(PLOT_RUNS) || exit 1; done
	$(VENV)/bin/python doc/plots/core.py
