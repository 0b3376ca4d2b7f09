#!/usr/bin/env tclsh
# Builds the logic's co-simulation image for ngspice d_cosim and the behavioural DCO.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/cosim build/model

set sources [concat [list model/cosim/sear_cosim.sv] [lsort [glob rtl/*.sv]]]
exec iverilog -g2012 -o build/cosim/sear_cosim.vvp -s sear_cosim {*}$sources >@stdout 2>@stderr
puts "built build/cosim/sear_cosim.vvp"

exec openvaf model/dco.va -o build/model/dco.osdi >@stdout 2>@stderr
puts "built build/model/dco.osdi"
