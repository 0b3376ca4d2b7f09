#!/usr/bin/env tclsh
# Phase-noise plot by source from the table that scripts/jitter.py writes (model bench, N = 16)

lassign $argv table output title
if {$table eq "" || $output eq ""} { error "usage: plot_jitter.tcl PHASE_NOISE_TABLE OUTPUT.png ?TITLE?" }
source [file join [file dirname [file normalize [info script]]] jitter.tcl]
set read [::jitter::read_table $table]
set names [dict get $read names]
file mkdir [file dirname $output]

# The total in black, each source in its own colour, and the free-running ring dashed in the DCO's colour.
# The top of the frame sits 10 dB over the in-loop total so the ring's rise at low offsets leaves the frame.
proc column {name} { expr {[lsearch -exact $::names $name] + 2} }
set plots [list "'$table' using 1:[column total] with lines lw 2.5 lc rgb 'black' title 'total'"]
set style 1
foreach name $names {
    if {$name in {total free_running}} continue
    incr style
    lappend plots "'$table' using 1:[column $name] with lines lw 1.5 lt $style title '$name'"
    if {$name eq "dco"} {
        lappend plots "'$table' using 1:[column free_running] with lines lw 1.5 lt $style dt 2 title 'dco, free-running'"
    }
}
set top [tcl::mathfunc::max {*}[lmap row [dict get $read rows] {lindex $row [column total]-1}]]
set top [expr {10 * ceil($top / 10.0) + 10}]

set script [join [list \
    "set terminal pngcairo size 720,420 font ',10'" \
    "set output '$output'" \
    "set logscale x" \
    "set autoscale xfix" \
    "set yrange \[*:$top\]" \
    "set format x '10^{%L}'" \
    "set xlabel 'offset from the carrier (Hz)'" \
    "set ylabel 'phase noise (dBc/Hz)'" \
    "set grid" \
    "set title '[string map {' ''} $title]'" \
    "set key bottom left" \
    "set arrow from 1e6, graph 0 to 1e6, graph 1 nohead dt 2 lc rgb 'gray40'" \
    "plot [join $plots {, }]"] \n]
set handle [open |[list gnuplot 2>@stderr] w]
puts $handle $script
close $handle
puts "wrote $output"
