# velsense build

SHELL := /bin/bash
LEAVES := velsense_bias velsense_stage1 velsense_stage2 velsense_network velsense_runbuf
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SEQ_VVP := build/seq/velsense_seq.vvp
CONFIGS := signoff/velsense_core.toml signoff/velsense.toml

.PHONY: all netlists seq logic model channel record test signoff corners crossings margins plots polezero layout flow clean

all: netlists seq layout model

netlists: $(NETLISTS)

# Netlist each leaf with a private HOME, since xschem needs a .xschem folder there
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

seq: $(SEQ_VVP)

$(SEQ_VVP): rtl/velsense_seq.sv rtl/velsense_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ -s velsense_seq_cosim rtl/velsense_seq_cosim.sv rtl/velsense_seq.sv

# Run the sequencer's self-checking bench and reset test in Icarus
logic:
	tclsh benches/seq.tcl --work build/seq/bench

# Compile the Verilog-A channel model
MODEL_OSDI := build/model/velsense_model.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/velsense_model.va
	@mkdir -p build/model
	openvaf $< -o $@

# Run the main job: the whole channel at typical
channel: all
	signoff sim signoff/velsense.toml channel --corner tt

test:
	tclsh tests/run.tcl

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build

# Take the sequencer through the OpenROAD flow into build/flow
flow:
	tclsh flow/run.tcl --work build/flow

# Measure the one-corner rows at every corner, outside CI
corners: all
	signoff sim signoff/velsense.toml supply powerdown --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
	signoff sim signoff/velsense.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 40

# Run each block's shortest benches at the crossings of the ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,ss_passives_low,ff_passives_high,sf_cold,sf_hot,fs_cold,fs_hot,tt_iref_8u,tt_iref_12u
crossings: all
	for bench in ol gain loop wake channel; do \
	  signoff sim signoff/crossings/velsense_crossings.toml $$bench --corner $(CROSSINGS) || exit 1; \
	done

# Sample a sine with the model over 256 wakes at tt, outside CI
# The model bench runs first for the parameters. A row that it misses does not
# stop the record, but a bench that writes no model card does.
RECORD_RUN := build/signoff/velsense.sim.model/spec/model/tt
RECORD_OPTIONS ?=
record: all
	rm -rf build/signoff/velsense.sim.model
	-signoff sim signoff/velsense.toml model --corner tt
	tclsh scripts/record.tcl --run $(RECORD_RUN) $(RECORD_OPTIONS)

# Draw the datasheet's plots and schematic pictures (needs matplotlib, xvfb)
# A missed model row makes signoff sim exit 1, yet the model's wake waveforms still serve the plot.
plots: all
	signoff sim signoff/velsense.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
	signoff sim signoff/velsense.toml loop --corner tt
	signoff sim signoff/velsense.toml model --corner tt || test -s build/signoff/velsense.sim.model/spec/model/tt/wake_neg/wake_model.txt
	python3 scripts/plots.py build/signoff
	scripts/schematic_pngs.sh

# Measure each amplifier device's margin over VDSAT on the schematic, outside CI,
# since the extraction renumbers the devices that the probes name
margins: all
	signoff sim signoff/crossings/velsense_crossings.toml margins --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot

# Fit the loaded open-loop response with and without Rz at tt, on both views
POLEZERO_LOG := build/signoff/velsense.sim.polezero/spec/polezero/tt/command.log
polezero: all
	@mkdir -p build/polezero
	signoff sim signoff/velsense.toml polezero --corner tt
	cp $(POLEZERO_LOG) build/polezero/extracted.log
	signoff sim signoff/velsense.toml polezero --corner tt --schematic
	cp $(POLEZERO_LOG) build/polezero/schematic.log

# Draw the core in Magic: build/layout/velsense_core.mag and .gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/velsense_core.gds

build/layout/velsense_core.gds: layout/velsense_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/velsense_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep '^velsense_core:' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }
