# Hubiq build and checks
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/spice/,$(addsuffix .spice,$(CELLS)))

JOBS     ?= $(shell nproc)
# the filter's run takes four jobs a core, the setting of the last timed CI run
FILTER_JOBS ?= $(shell echo $$((4 * $(JOBS))))
LP_RUN   := build/signoff/hubiq.sim.lp/spec/lp/tt

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS      := build/gds/hubiq_cdba.gds

.PHONY: all setup netlist lp test pytest signoff datasheet gds rules core layout_plot crossings ctrl ctrl_check mode_full clean
all: netlist

setup:
	python3 -m pip install --quiet -r requirements.txt

# main job: the low-pass bench at typical on the drawn core, with its plot under build/
lp: setup netlist gds
	signoff sim signoff/hubiq.toml lp --corner tt
	@mkdir -p build/plots
	python3 tools/plot_lp.py $(LP_RUN)/lp_ac.txt build/plots/lp_tt.png

pytest:
	python3 -m pytest -q tests

signoff: netlist gds ctrl
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run -j $(FILTER_JOBS) signoff/hubiq.toml
	signoff run -j $(JOBS) signoff/hubiq_core.toml

test: pytest signoff

netlist: $(NETLISTS)

# drawn core
gds: $(GDS)

# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names and deletes them again, so builds that run side by side (the planted faults) each get
# a folder of their own.
$(GDS): layout/hubiq_cdba.py build/spice/hubiq_cdba.spice
	@mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(KLAYOUT_PYTHON) layout/hubiq_cdba.py

rules: gds
	python3 -m hubiq.rules $(GDS) --cell hubiq_cdba

core: netlist gds
	signoff run -j $(JOBS) signoff/hubiq_core.toml

layout_plot: gds
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(GDS) doc/plots/hubiq_cdba_layout.png

# control logic: the flow into build/flow, then its gate-level netlist in kit cells
CTRL_SPICE := build/ctrl/hubiq_ctrl.spice

ctrl: $(CTRL_SPICE)

$(CTRL_SPICE): rtl/hubiq_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl \
               flow/sta.tcl hubiq/ctrl_flow.py tools/ctrl_spice.py
	python3 -m hubiq.ctrl_flow --work build/flow
	python3 tools/ctrl_spice.py --netlist build/flow/results/ihp-sg13g2/hubiq_ctrl/base/6_final.v --out $@

# the gate-level netlist alone in ngspice at tt: reset values, test-mode entry and exit
ctrl_check: $(CTRL_SPICE)
	python3 tools/ctrl_gate_check.py --netlist $(CTRL_SPICE)

# the mode bench at tt with the clock at 50 MHz all through, outside CI: about two hours on one core
mode_full: setup netlist gds ctrl
	signoff sim signoff/mode_full.toml mode_full --corner tt --out build/mode_full

# crossing runs, outside CI: each block's shortest bench once at every corner of crossings/corners.toml
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml)
CROSSING_BENCHES := cdba bias_start bank router osc lp mode
CROSSING_LOGS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

crossings: setup netlist gds ctrl
	rm -rf build/crossings
	mkdir -p build/crossings
	printf 'date = %s\ncommit = %s\n' "$$(date -u +%F)" "$$(git describe --always --dirty)" > build/crossings/run.txt
	$(MAKE) -j $(JOBS) $(CROSSING_LOGS)
	python3 tools/crossings.py build/crossings doc/crossings.md --benches "$(CROSSING_BENCHES)"

# signoff sim exits 1 on a missed row, which the report shows, so its status is ignored here.
# The cdba rows are in the core configuration.
build/crossings/%.log:
	@mkdir -p $(@D)
	-signoff sim crossings/$(if $(filter cdba,$(notdir $*)),hubiq_core,hubiq).toml $(notdir $*) \
	  --corner $(patsubst %/,%,$(dir $*)) --samples 0 -j 1 --out build/crossings/$* > $@ 2>&1

# xschem drops the netlist on a first run where HOME has no .xschem folder
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/spice $<
	@test -s $@

clean:
	rm -rf build

# datasheet tables and plots from the last `make test` run in build/signoff
RUN_NAME ?= sign-off run at commit $(shell git rev-parse --short HEAD)

datasheet: layout_plot
	python3 tools/datasheet_table.py --documents doc/datasheet.md README.md
	python3 tools/plot_datasheet.py build/signoff/hubiq doc/plots --source "$(RUN_NAME)"
	python3 tools/plot_lp.py build/signoff/hubiq/spec/lp/tt/lp_ac.txt doc/plots/lp_tt.png
