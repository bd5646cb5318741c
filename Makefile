# ridgeline-amp build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/ridgeline.toml
LEAVES := gain_cell comp_cell bias_gen
BUILD := build

.PHONY: all views netlists decoder sparam test meas-test signoff clean

all: views sparam

views: netlists decoder

netlists: $(LEAVES:%=$(BUILD)/xschem/%.spice)

# xschem needs its own folder in HOME, or some runs exit 1 with no netlist
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o $(abspath $(@D)) -N $(@F) $(notdir $<)
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

sparam: views
	signoff sim $(CONFIG) sparam --corner tt

clean:
	rm -rf $(BUILD)
