CELLS := bias preamp cds follower
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/sequencer.spice
LAYOUT_CELLS := preamp cds
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= python3

# The flow testbench runs under signoff, which gets only what make exports
export PDK_ROOT FLOW_HOME
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist layout figures channel signoff pytest test cases crossings mismatch records plots flow resistance clean

all: channel

netlist: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so check the file
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# SEQUENCER
# The flow's routed netlist, clock tree included, written as a SPICE subcircuit of the kit's cells
# for the wakeup and supply benches. The synthesised netlist has no clock tree, so its power-down
# current reads low.
STD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ROUTED := build/flow/results/sky130hd/sequencer/base/6_final.v

$(ROUTED): rtl/sequencer.sv $(wildcard flow/*)
	flow/run.sh build/flow || { rm -f $@; exit 1; }

build/netlist/sequencer.spice: $(ROUTED) rtl/gates_to_spice.py
	@mkdir -p build/netlist
	$(PYTHON_EXE) rtl/gates_to_spice.py $< $(STD_SPICE) $@

layout: $(LAYOUTS)

# Magic can exit 0 after a script error, so check the file
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for $*, see build/layout/$*.log"; exit 1; }

figures: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds doc/render_layout.py
	$(PYTHON_EXE) doc/render_layout.py $*

cases:
	python3 tests/cases/make_cases.py

channel: netlist layout
	signoff sim signoff/altcor.toml channel --corner tt

# SIGNOFF OPEN exits 0 and lists what is pending; FAIL and ERROR stop here
signoff: netlist layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# CROSSINGS
# Each block's bench, the startup bench and the model at the crossings of the specification's
# ranges that the signed-off corners leave out, outside CI. One folder a bench, so
# `make -j4 crossings` runs four.
CROSSING_BENCHES := bias preamp cds follower startup model
CROSSING_CORNERS := ss_cold_rc_low ss_cold ff_hot_low_supply ff_hot_rc_high
# The rows that CI samples are sampled at each crossing too; CROSSING_SAMPLES=--samples=0 leaves
# them out, for a quicker run.
CROSSING_SAMPLES ?=

crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)

build/crossings/%.txt: netlist layout
	@mkdir -p build/crossings
	rm -f $@ $@.part
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/crossings.toml $* --corner $$corner $(CROSSING_SAMPLES) >> $@.part 2>&1; \
	  echo "exit status $$? at $$corner" >> $@.part; \
	done
	mv $@.part $@

# MISMATCH
# Every block bench and the linearity and pedestal benches with 30 mismatch samples at the three
# signed-off corners, outside CI. One folder a bench; MISMATCH_CORES cores each.
MISMATCH_BENCHES := bias preamp cds follower linearity pedestal
MISMATCH_CORES ?= 2

mismatch: $(MISMATCH_BENCHES:%=build/mismatch/%.txt)

build/mismatch/%.txt: netlist layout
	@mkdir -p build/mismatch
	rm -f $@ $@.part
	signoff sim mismatch/mismatch.toml $* --samples 30 -j $(MISMATCH_CORES) --out build/mismatch/$* > $@.part 2>&1; \
	  echo "exit status $$?" >> $@.part
	mv $@.part $@

# RECORDS
# The model at the three corners, the CDS transfer, the transfer curves and the wake-up on
# transistors at tt, outside CI. altcor/records.py writes doc/records/ from these runs and
# doc/plots.py draws the datasheet's plots from doc/records/.
RECORD_CORNERS := tt ss_cold ff_hot
RECORD_CORES ?= 2

records: netlist layout
	rm -rf build/records
	for corner in $(RECORD_CORNERS); do \
	  signoff sim records/records.toml model --corner $$corner -j $(RECORD_CORES) --out build/records/model_$$corner || exit 1; \
	done
	for bench in cds_transfer linearity wakeup; do \
	  signoff sim records/records.toml $$bench --corner tt -j $(RECORD_CORES) --out build/records/$$bench || exit 1; \
	done
	python3 -m altcor.records write build/records doc/records

plots:
	python3 doc/plots.py

# RESISTANCE
# Magic's resistance extraction of the drawn preamp, run outside the sign-off and solved at the tt
# and ff_hot operating points. The report goes to build/resistance/report.txt.
resistance: build/layout/preamp.gds build/netlist/preamp.spice build/netlist/bias.spice layout/resistance.py
	rm -rf build/resistance
	mkdir -p build/resistance
	$(PYTHON_EXE) layout/resistance.py build/resistance > build/resistance/report.txt; \
	  status=$$?; cat build/resistance/report.txt; exit $$status

# SEQUENCER FLOW
# The kit's stock OpenROAD flow on the sequencer, outside signoff, into build/flow
flow: $(ROUTED)
	python3 -m altcor.flow_report build/flow

pytest:
	python3 -m pytest -q tests

test: signoff pytest

clean:
	rm -rf build
