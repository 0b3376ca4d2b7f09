# SEAR build and checks. Everything generated goes to build/.

CORNER ?= tt
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl test loop plots flow signoff wire2 crossings check clean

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

# the spectrum with RSS off and on and the phase noise by source at N = 16, from a model bench run at tt
# (the last whole sign-off's unless MODEL_RUN names another); RUN_NAME names the run in the titles
MODEL_RUN := build/signoff/sear/spec/model/tt
RUN_NAME := commit $(shell git rev-parse --short HEAD)
plots:
	tclsh scripts/plot_spur.tcl $(MODEL_RUN) 16 doc/plots/spur_rss.png \
	    "model bench, tt, N = 16, 254 reference cycles without random noise, $(RUN_NAME)"
	tclsh scripts/plot_jitter.tcl $(MODEL_RUN)/jitter/phase_noise.txt doc/plots/phase_noise.png \
	    "model bench, tt, N = 16, phase noise by source (estimate), $(RUN_NAME)"

# sear_ctrl through the stock OpenROAD flow as the flow bench runs it, with the picture of the routed block
flow:
	tclsh scripts/flow.tcl --work build/flow --image doc/plots/sear_ctrl_routed.png

# one job a run of the sign-off, so that every run starts at once and the benches' nice values order them;
# signoff takes its runs in the order of the rows, so with fewer jobs the last rows' runs would start late
SIGNOFF_JOBS = tclsh scripts/cpu_table.tcl jobs signoff/sear.toml

signoff: all
	jobs=$$($(SIGNOFF_JOBS)) && signoff run signoff/sear.toml -j $$jobs

# every row again with all wire loads doubled, against the last whole sign-off at wire_scale = 1 (make signoff
# or make check), whose figures are kept first because every sign-off empties its folder. Rows that miss with
# the wires doubled make the sign-off FAIL (exit 1) and still give the table; a sign-off that cannot run stops.
WIRE_VALUES := build/signoff/sear/spec/values.csv
wire2: all
	test -s $(WIRE_VALUES) || { echo "no sign-off at wire_scale = 1 in $(WIRE_VALUES): run make signoff first"; exit 1; }
	! cmp -s $(WIRE_VALUES) build/wire/values_2.csv || { echo "the last sign-off is the doubled-wire one: run make signoff first"; exit 1; }
	mkdir -p build/wire
	cp $(WIRE_VALUES) build/wire/values_1.csv
	rm -f build/wire/values_2.csv
	jobs=$$($(SIGNOFF_JOBS)) || exit 1; \
	status=0; signoff run signoff/sear.toml -D wire_scale=2 -j $$jobs > build/wire/signoff_2.log 2>&1 || status=$$?; \
	tail -n 60 build/wire/signoff_2.log; \
	if [ $$status -gt 1 ]; then echo "the doubled-wire sign-off did not run (exit $$status)"; exit 1; fi
	cp $(WIRE_VALUES) build/wire/values_2.csv
	tclsh scripts/wire_doubling.tcl build/wire/values_1.csv build/wire/values_2.csv doc/wire-doubling.md \
	    signoff/sear.limits.toml signoff/sear.toml

# each block's shortest bench at the four crossings beyond the sign-off corners, and doc/crossings.md; outside CI.
# One sim a crossing, because a sim leaves a row out at every corner once its bench fails at one. Failed runs and
# missed rows go into the table, and only a sim that cannot start stops the target.
CROSSINGS := slow_cold fast_hot_low slow_cap_low fast_cap_high
CROSSING_BENCHES := dco divider rss bbpd code_reg prescale tspc_window
crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	commit=$$(git rev-parse --short HEAD) && changes=$$(git --no-optional-locks status --porcelain) && \
	    if [ -n "$$changes" ]; then echo "$$commit with uncommitted changes"; else echo "$$commit"; fi > build/crossings/commit.txt
	for corner in $(CROSSINGS); do \
	    status=0; signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 2 \
	        --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=$$?; \
	    echo $$status > build/crossings/$$corner.status; \
	    grep -v '^Not a sign-off' build/crossings/$$corner.log; \
	    if [ $$status -gt 1 ]; then echo "the sim at $$corner did not run (exit $$status)"; exit 1; fi; \
	done
	tclsh scripts/crossings.tcl -benches "$(CROSSING_BENCHES)" build/crossings signoff/crossings.toml doc/crossings.md \
	    signoff/sear.limits.toml signoff/sear.toml signoff/crossings.toml

# unit tests, the whole sign-off, the open list, and one summary line
check: all
	tclsh scripts/check.tcl

clean:
	rm -rf build

# the datasheet's DCO tuning curves and bands from dco runs at tt, slow and fast, the lock transient from reset at
# N = 16 from a model run at tt, and the floorplan sketch, by default from the last whole sign-off; DCO_TT, DCO_SLOW
# and DCO_FAST name other dco run folders, LOGIC_UM the width and height at which the logic is drawn
DCO_RUN := build/signoff/sear/spec/dco
DCO_TT := $(DCO_RUN)/tt
DCO_SLOW := $(DCO_RUN)/slow
DCO_FAST := $(DCO_RUN)/fast
LOGIC_UM := 30.3 30.3
.PHONY: datasheet-plots
datasheet-plots:
	tclsh scripts/plot_dco.tcl doc/plots/dco_tuning.png doc/plots/dco_bands.png "dco bench, transistors, $(RUN_NAME)" \
	    tt=$(DCO_TT) slow=$(DCO_SLOW) fast=$(DCO_FAST)
	tclsh scripts/plot_reset.tcl $(MODEL_RUN) 16 doc/plots/lock_reset.png \
	    "model bench, tt, N = 16, run from reset, model ($(RUN_NAME))"
	tclsh scripts/plot_floorplan.tcl doc/plots/floorplan.png $(LOGIC_UM) \
	    "SEAR floorplan sketch, wire lengths of spice/sear_analog.spice at $$(git log -1 --format=%h -- spice/sear_analog.spice)"
