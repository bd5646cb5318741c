# ridgeline-amp build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LEAVES := gain_cell comp_cell bias_gen term_servo
BUILD := build

.PHONY: all views netlists decoder stimuli sparam blocks test meas-test signoff pending clean

all: views sparam

views: netlists decoder stimuli

netlists: $(LEAVES:%=$(BUILD)/xschem/%.spice)

# xschem needs its own folder in HOME, or some runs exit 1 with no netlist
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o $(abspath $(@D)) -N $(@F) $(notdir $<)
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

decoder: $(BUILD)/decoder/trim_decoder.spice

$(BUILD)/decoder/trim_decoder.json: rtl/trim_decoder.sv scripts/synth_decoder.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l $(BUILD)/decoder/yosys.log -c scripts/synth_decoder.tcl

$(BUILD)/decoder/trim_decoder.spice: $(BUILD)/decoder/trim_decoder.json scripts/spice_from_json.tcl
	tclsh scripts/spice_from_json.tcl $< trim_decoder $(STDCELLS) $@

stimuli: $(BUILD)/benches/prbs7.inc

$(BUILD)/benches/prbs7.inc: meas/prbs.tcl
	@mkdir -p $(@D)
	tclsh meas/prbs.tcl $@

# Verilog-A stage model, loaded by the model bench
views: $(BUILD)/model/ridgeline_stage.osdi

$(BUILD)/model/ridgeline_stage.osdi: model/ridgeline_stage.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# main job: S-parameters at typical
sparam: views
	signoff sim signoff/ridgeline.toml sparam --corner tt

# block benches at typical, which no locked row runs
blocks: views
	@for bench in gain_cell comp_cell bias_gen; do \
	  signoff sim signoff/ridgeline.toml $$bench --corner tt || exit 1; \
	done

# every part runs, and the target fails if any failed
test: views
	@status=0; \
	$(MAKE) --no-print-directory meas-test || status=1; \
	$(MAKE) --no-print-directory blocks || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

meas-test:
	tclsh tests/all.tcl

signoff: views layout joined
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# shortest benches at the specification's crossings, outside CI; the
# corners are in signoff/crossings/, which CONFIGS does not reach
.PHONY: crossings
crossings: views layout joined
	tclsh scripts/crossings.tcl

# drawn core: Magic writes the GDS, then the resistor layers that Magic
# leaves out are added, then the plot for the datasheet
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout plots
layout: $(BUILD)/layout/da_core.gds

# committed plot, written by layout/plot.py
plots: doc/da_core_layout.png datasheet-plots

$(BUILD)/layout/da_core.gds: layout/da_core.tcl layout/gds_fixup.py
	@mkdir -p $(@D)
	rm -f $@
	DA_CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/da_core.tcl </dev/null >$(@D)/magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }
	$(PYTHON_EXE) layout/gds_fixup.py $@

doc/da_core_layout.png: $(BUILD)/layout/da_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< da_core $@

clean:
	rm -rf $(BUILD)

# the project's extraction: Magic's netlist through signoff with the
# extracted key emptied, then each drawn device's fingers joined into one
# instance by the device table read from the GDS
.PHONY: joined
joined: $(BUILD)/joined/da_core.spice

$(BUILD)/joined/da_core.spice: $(BUILD)/layout/da_core.gds $(LEAVES:%=$(BUILD)/xschem/%.spice) netlist/da_core.spice \
  layout/devices.py scripts/join_fingers.tcl signoff/ridgeline.toml
	@mkdir -p $(@D)
	rm -rf $(BUILD)/magic
	signoff extract signoff/ridgeline.toml da_core -D joined= --out $(BUILD)/magic --to $(BUILD)/magic
	$(PYTHON_EXE) layout/devices.py $< da_core $(@D)/devices.txt
	tclsh scripts/join_fingers.tcl $(BUILD)/magic/cells/da_core $(BUILD)/magic/da_core.spice \
	  $(@D)/devices.txt $@ $(@D)/da_core_bound.spice

# datasheet runs and plots, outside CI: the benches are in signoff/datasheet/,
# which CONFIGS does not reach, and the runs take about 25 minutes on two cores
DATASHEET_INPUTS := $(LEAVES:%=$(BUILD)/xschem/%.spice) $(BUILD)/decoder/trim_decoder.spice \
  $(BUILD)/benches/prbs7.inc $(BUILD)/layout/da_core.gds $(wildcard netlist/*.spice) \
  benches/fixture.inc benches/sparam.sp benches/p1db.sp benches/eye.sp benches/noise.sp \
  benches/overdrive.sp $(wildcard meas/*.tcl) signoff/ridgeline.toml \
  signoff/ridgeline.limits.toml signoff/datasheet/ridgeline.toml

.PHONY: datasheet-runs datasheet-plots
datasheet-runs: $(BUILD)/datasheet/runs.done

$(BUILD)/datasheet/runs.done: $(DATASHEET_INPUTS)
	rm -f $@
	tclsh scripts/plots.tcl run
	touch $@

datasheet-plots: $(BUILD)/datasheet/runs.done
	tclsh scripts/plots.tcl plot

# trim decoder: Icarus benches on the RTL and the gate netlist, and the
# stock OpenROAD flow with its slack and violations
.PHONY: logic flow
logic: decoder
	tclsh tb/logic.tcl build/logic

flow:
	flow/run.sh build/flow
	tclsh flow/figures.tcl build/flow
