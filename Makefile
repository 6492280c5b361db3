SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias ota cmfb bootstrap sampler latch clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := cmfb ota
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
SEQUENCER_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds
PYTHON_EXE ?= python3

.PHONY: all netlists layout rules pairs pictures area model test run mismatch cm_step crossings flow seq_bench seq_reset clean

all: netlists

netlists: $(NETLISTS)

cells/%.sch: cells/%_sch.py cells/sheet.py
	python3 $<

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)

# wiring capacitance of every differential pair of the drawn cells, side against side
OTA_PAIRS := --pair inp,inn --pair a,b --pair outp,outn --pair x9,x10 --pair x11,x12 --pair m7,m8 \
	--chain inp,inn,s --victim vrep
CMFB_PAIRS := --pair outp,outn --pair r1b,r2b --pair r1t,r2t --victim vcmc --victim vocm --victim vcmref
pairs: layout
	signoff extract signoff/ota.toml ota
	signoff extract signoff/cmfb.toml cmfb
	python3 -m measure.pairs build/extracted/ota.spice $(OTA_PAIRS)
	python3 -m measure.pairs build/extracted/cmfb.spice $(CMFB_PAIRS)

# the ota's fingers joined into the schematic's devices, for the whole-circuit benches. The fingers
# of the matched devices are never averaged: identical ones share a line with m equal to their count,
# exact at a corner, and the mismatch search splits them into instances for their own sigma(W) and sigma(L)
JOINED := build/extracted/ota_joined.spice
MATCHED := M1_*,M2_*,M3,M4,M13_*,M14_*,M15_*,M16_*,MT15_*,MT16_*
$(JOINED): build/layout/ota.gds build/netlist/ota.spice layout/fingers.py
	signoff extract signoff/ota.toml ota
	python3 layout/fingers.py build/extracted/ota.spice build/netlist/ota.spice --matched '$(MATCHED)' -o $@

# the sequencer for d_cosim. vlnggen names its library after a .v source, and with SystemVerilog
# sources alone it writes .so
COSIM := build/cosim/sequencer.so
$(COSIM): rtl/sequencer.sv benches/sequencer_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sequencer_cosim -Wall \
		../../benches/sequencer_cosim.sv ../../rtl/sequencer.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# logic benches in Icarus, compiled from the sources on every run
LOGIC_OUT ?= build/logic
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

seq_bench:
	@mkdir -p $(LOGIC_OUT)
	$(IVERILOG) -o $(LOGIC_OUT)/seq_bench.vvp benches/logic/seq_bench.sv model/hokamp_model.sv rtl/sequencer.sv
	vvp -N $(LOGIC_OUT)/seq_bench.vvp

seq_reset:
	@mkdir -p $(LOGIC_OUT)
	$(IVERILOG) -o $(LOGIC_OUT)/seq_reset.vvp benches/logic/seq_reset.sv rtl/sequencer.sv
	vvp -N $(LOGIC_OUT)/seq_reset.vvp

# the layout pictures, and the datasheet's plots from the last full sign-off run
pictures: layout $(SEQUENCER_GDS)
	for cell in $(DRAWN); do klayout -zz -r doc/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png; done
	klayout -zz -r doc/layout_png.py -rd gds=$(SEQUENCER_GDS) -rd png=doc/sequencer_layout.png -rd width=600 -rd height=600
	python3 doc/plots.py build/signoff/hokamp

# the drawn cells' outlines, and the others estimated from their devices
area: netlists layout
	python3 -m measure.area top/hokamp.spice $(foreach cell,$(CELLS),--netlist $(cell)=build/netlist/$(cell).spice) \
		$(foreach cell,$(DRAWN),--drawn $(cell)=build/layout/$(cell).gds) \
		--lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef --table build/area/table.md

# real-number model and its benches, built and linted on their own
MODEL_BENCHES := hokamp_model_tb hokamp_model_sweep
model:
	@mkdir -p build/model
	for bench in $(MODEL_BENCHES); do \
		iverilog -g2012 -s $$bench -o build/model/$$bench.vvp model/hokamp_model.sv model/$$bench.sv || exit 1; \
	done
	verilator --lint-only -Wall model/hokamp_model.sv

test: netlists layout $(JOINED) $(COSIM) model
	python3 -m pytest -q tests
	$(MAKE) rules
	$(MAKE) pairs
	signoff run signoff/cmfb.toml
	signoff run signoff/ota.toml
	signoff run signoff/hokamp.toml

run: netlists $(JOINED)
	signoff sim signoff/hokamp.toml hold --corner tt
	grep '^sample' build/signoff/hokamp.sim.hold/spec/hold/tt/run.log

# outside CI: sfdr over 10 mismatch samples and the untrimmed offset of 30, at tt on the schematic,
# since an extracted sfdr run takes about half an hour a sample
MISMATCH_JOBS ?= 4
mismatch: netlists
	@mkdir -p build/mismatch
	signoff sim benches/mismatch.toml offset --corner tt --samples 30 --schematic -j $(MISMATCH_JOBS) \
		--out build/mismatch/offset 2>&1 | tee build/mismatch/offset.log
	signoff sim benches/mismatch.toml sfdr --corner tt --samples 10 --schematic -j $(MISMATCH_JOBS) \
		--out build/mismatch/sfdr 2>&1 | tee build/mismatch/sfdr.log

# outside CI: a 40 mV step of the input common mode at tt, on the extracted ota and on the schematic
cm_step: netlists $(JOINED)
	@mkdir -p build/cm_step
	signoff sim benches/cm_step.toml cm_step --corner tt -j 1 --out build/cm_step/extracted 2>&1 | tee build/cm_step/extracted.log
	signoff sim benches/cm_step.toml cm_step --corner tt -j 1 --schematic --out build/cm_step/schematic 2>&1 | tee build/cm_step/schematic.log

# outside CI: every block's shortest bench at the corner crossings
crossings: netlists $(JOINED)
	python3 -m measure.crossings

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	python3 flow/seq_flow.py

$(SEQUENCER_GDS):
	python3 flow/seq_flow.py

clean:
	rm -rf build
