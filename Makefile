# SEAR build and checks. Everything generated goes to build/.

CORNER ?= tt
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl test loop signoff check clean

all: netlist rtl

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch scripts/netlist.tcl cells/xschemrc
	tclsh scripts/netlist.tcl $*

rtl:
	tclsh scripts/build_rtl.tcl

test: all
	tclsh tests/all.tcl

# the typical-corner locked loop, with its figures and the lock-transient plot
loop: all
	signoff sim signoff/sear.toml loop --corner $(CORNER)
	tclsh scripts/plot_lock.tcl build/signoff/sear.sim.loop/spec/loop/$(CORNER) doc/plots/lock_transient.png

signoff: all
	signoff run signoff/sear.toml

# unit tests, the whole sign-off, the open list, and one summary line
check: all
	tclsh scripts/check.tcl

clean:
	rm -rf build
