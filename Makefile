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

# the typical-corner locked loop, with its figures and the lock-transient plot; the bench's log,
# progress lines included, is shown while it runs
LOOP_RUN := build/signoff/sear.sim.loop/spec/loop/$(CORNER)
loop: all
	signoff sim signoff/sear.toml loop --corner $(CORNER) & pid=$$!; \
	tail -F --pid=$$pid $(LOOP_RUN)/command.log 2>/dev/null; wait $$pid
	tclsh scripts/plot_lock.tcl $(LOOP_RUN) doc/plots/lock_transient.png \
	    "loop bench, $(CORNER), transistors with the logic RTL against the model, commit $$(git rev-parse --short HEAD)"

signoff: all
	signoff run signoff/sear.toml -j 12

# unit tests, the whole sign-off, the open list, and one summary line
check: all
	tclsh scripts/check.tcl

clean:
	rm -rf build
