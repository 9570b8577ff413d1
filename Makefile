PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

LEAVES := stim_array stim_switches stim_ota stim_bias stim_output stim_bridge stim_level_shifter stim_enable stim_and \
	stim_precharge_buffer stim_line_select
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))


.PHONY: all requirements netlist layout pulse test sequencer datasheet rout-body-avss crossings replica10 mirror-stack mismatch-inl \
	stim8-kick stim8-floorplan stim8 clean


all: pulse

pulse: netlist layout
	signoff sim signoff/stim.toml pulse --corner tt

# signoff runs at most SIGNOFF_JOBS benches at once, and the bench commands start at most STIM_NGSPICE_SLOTS
# ngspice processes beyond one each, shared through one folder with the planted faults' copies
SIGNOFF_JOBS ?= 5
export STIM_NGSPICE_SLOTS ?= 3
export STIM_SLOT_FOLDER := $(CURDIR)/build/ngspice_slots

test: requirements netlist layout
	$(PYTHON) -m pytest -q tests
	signoff run -j $(SIGNOFF_JOBS) signoff/stim_array.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/stim.toml

# the eight-channel macro's configuration while its bias generator is built, outside CI
stim8: netlist layout
	signoff run -j 3 tests/cases/stim8.toml

requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

netlist: $(NETLISTS)

# the sequencer's Icarus benches and its stock OpenROAD flow, about three minutes
sequencer:
	signoff sim signoff/stim.toml sequencer sequencer_flow --corner tt -j 2 --out build/signoff/sequencer

# table of characteristics and plots of doc/datasheet.rst from a whole run of signoff/stim.toml
RUN ?= build/signoff/stim
PARTIAL ?=

datasheet: layout
	@test -n "$(LABEL)" || { echo 'name the run in words: make datasheet RUN=folder LABEL="..."'; exit 1; }
	$(PYTHON) doc/datasheet.py $(RUN) --label "$(LABEL)" $(if $(PARTIAL),--partial)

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

# ten units in each replica, fed twice the replica current, for the level mismatch comparison
build/variants/stim_array_replica10.spice: build/stim_array.spice
	@mkdir -p build/variants
	awk '{ print } /^XMR[1-4]\[0\] / { unit = $$0; getline; print; for (i = 5; i < 10; i++) \
		{ copy = unit; sub(/\[0\]/, "[" i "]", copy); print copy; print } }' $< > $@
	@test $$(grep -c '^XMR[1-4]\[' $@) -eq 40 || { echo "replicas not widened in $<"; rm -f $@; exit 1; }

build/variants/stim_bias_replica10.spice: build/stim_bias.spice
	@mkdir -p build/variants
	awk '/^XMP[1-4] |^XMPC[1-4] / { widen = 1 } \
		widen && /mult=/ { match($$0, /mult=[0-9]+/); count = 2 * substr($$0, RSTART + 5, RLENGTH - 5); \
		gsub(/mult=[0-9]+ m=[0-9]+/, "mult=" count " m=" count); widen = 0 } { print }' $< > $@
	@test $$(grep -c 'mult=40 m=40' $@) -eq 2 || { echo "replica mirror not doubled in $<"; rm -f $@; exit 1; }

# MNR and MNP each as two stacked devices, which doubles their length for matching
build/variants/stim_bias_mirror_stack.spice: build/stim_bias.spice
	@mkdir -p build/variants
	awk '/^XMN[RP] / { name = $$1; mid = ($$2 == "nmirror") ? "nmirror_stack" : "ncasp_stack"; \
		upper = $$0; lower = $$0; sub(/ avss avss /, " " mid " avss ", upper); \
		sub(/^XMN[RP] [a-z]+ /, name "S " mid " ", lower); getline rest; \
		print upper; print rest; print lower; print rest; next } { print }' $< > $@
	@test $$(grep -c 'nmirror_stack\|ncasp_stack' $@) -eq 4 || { echo "mirror not stacked in $<"; rm -f $@; exit 1; }

# both rows are expected to miss or cost current here, so the runs go on whatever they give
replica10: netlist build/variants/stim_array_replica10.spice build/variants/stim_bias_replica10.spice
	signoff sim tests/cases/replica10.toml level_mismatch --corner tt --samples 20 -j 2; true
	signoff sim tests/cases/replica10.toml quiescent --corner tt; true

mirror-stack: netlist build/variants/stim_bias_mirror_stack.spice
	signoff sim tests/cases/mirror_stack.toml level_mismatch --corner tt --samples 20 -j 2; true

# the model's endpoint INL over 20 mismatch samples at tt, four samples at a time on one core each
MISMATCH_INL_OUT := build/signoff/mismatch_inl

mismatch-inl: netlist layout
	signoff sim tests/cases/mismatch_inl.toml model --corner tt --samples 20 -j 4 --out $(MISMATCH_INL_OUT)
	$(PYTHON) -m model.record $(MISMATCH_INL_OUT)/spec/model 20

# the kick bench with the precharge, then on a copy with tests/faults/no_precharge.patch, without it
KICK_CORNER ?= tt
KICK_COPY := build/no_precharge

stim8-kick: netlist
	signoff sim tests/cases/stim8_kick.toml kick --corner $(KICK_CORNER) --out build/signoff/stim8_kick
	rm -rf $(KICK_COPY)
	mkdir -p $(KICK_COPY)
	git ls-files | grep -v '^build/' | tar cf - -T - | tar xf - -C $(KICK_COPY)
	cd $(KICK_COPY) && patch -p1 < tests/faults/no_precharge.patch && $(MAKE) netlist && \
		signoff sim tests/cases/stim8_kick.toml kick --corner $(KICK_CORNER) --out build/signoff/stim8_kick

# area estimate, wire figures and floor plan of stim8, counted from its netlists
stim8-floorplan: netlist
	$(PYTHON) layout/stim8_floorplan.py --rst doc/stim8_area.rst --png doc/stim8_floorplan.png

# xschem wants its user folder before it netlists
build/%.spice: design/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build
