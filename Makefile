PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := stim_array stim_switches stim_ota stim_bias stim_output stim_bridge stim_level_shifter stim_enable
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))

.PHONY: all netlist pulse test clean

all: pulse

pulse: netlist
	signoff sim signoff/stim.toml pulse --corner tt

test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run signoff/stim.toml

netlist: $(NETLISTS)

# xschem wants its user folder before it netlists
build/%.spice: design/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build
