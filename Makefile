PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

LEAVES := stim_array stim_switches stim_ota stim_bias stim_output stim_bridge stim_level_shifter stim_enable
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))


.PHONY: all netlist layout pulse test rout-body-avss crossings clean

all: pulse

pulse: netlist layout
	signoff sim signoff/stim.toml pulse --corner tt

test: netlist layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/stim_array.toml
	signoff run signoff/stim.toml

netlist: $(NETLISTS)

# the array is redrawn on every call, so a patched script always reaches the GDS
layout:
	@mkdir -p build
	rm -f build/stim_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stim_array.tcl < /dev/null
	@test -s build/stim_array.gds || { echo "magic wrote no build/stim_array.gds"; exit 1; }

# MA with its body on AVSS, the comparison case for the isolated p-well
build/variants/stim_output_body_avss.spice: build/stim_output.spice
	@mkdir -p build/variants
	sed 's/^XMA out gate vx vx /XMA out gate vx avss /' $< > $@
	@grep -q '^XMA out gate vx avss ' $@ || { echo "MA not found in $<"; rm -f $@; exit 1; }

# the row is expected to miss here, so every corner runs whatever the previous one gave
rout-body-avss: netlist build/variants/stim_output_body_avss.spice
	for corner in tt ss_cold ff_hot; do \
		signoff sim tests/cases/rout_body_avss.toml output_resistance --corner $$corner; \
	done; true

# one short bench a block at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := replica_loop cascode_loop bias_startup power_sequence powerdown pulse

crossings: netlist
	signoff sim tests/cases/crossings.toml $(CROSSING_BENCHES) -j 2 --out build/signoff/crossings

# xschem wants its user folder before it netlists
build/%.spice: design/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build
