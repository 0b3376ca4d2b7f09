#!/usr/bin/env tclsh
# Builds the logic's co-simulation images for ngspice d_cosim and the behavioural models.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/cosim build/model

set sources [concat [list model/cosim/sear_cosim.sv] [lsort [glob rtl/*.sv]]]
exec iverilog -g2012 -o build/cosim/sear_cosim.vvp -s sear_cosim {*}$sources >@stdout 2>@stderr
puts "built build/cosim/sear_cosim.vvp"

# The benches start together in a sign-off and would otherwise each rebuild these on first use.
source [file join $root scripts model.tcl]
::model::build
puts "built build/model: [join [lsort [glob -tails -directory build/model *.osdi *.vvp]] {, }]"
