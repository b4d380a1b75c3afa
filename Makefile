CELLS := bias preamp cds follower
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist channel test clean

all: channel

netlist: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so check the file
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

clean:
	rm -rf build
