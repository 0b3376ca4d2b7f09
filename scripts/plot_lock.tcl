#!/usr/bin/env tclsh
# Lock-transient plot from a loop bench run: phase error by reference cycle, transistors and model.

lassign $argv folder output title
if {$folder eq "" || $output eq ""} { error "usage: plot_lock.tcl LOOP_RUN_FOLDER OUTPUT.png ?TITLE?" }
set data [file join $folder lock_transient.txt]
if {![file readable $data]} { error "no lock_transient.txt in $folder" }
file mkdir [file dirname $output]

set script [join [list \
    "set terminal pngcairo size 720,420 font ',10'" \
    "set output '$output'" \
    "set xlabel 'reference cycle'" \
    "set ylabel 'fb - reference (ps)'" \
    "set grid" \
    "set title '[string map {' ''} $title]'" \
    "set key top right" \
    "plot '$data' using 1:2 with linespoints pt 7 ps 0.6 title 'transistors', \\" \
    "     '$data' using 1:3 with linespoints pt 6 ps 0.6 title 'model, same start'"] \n]
set handle [open |[list gnuplot 2>@stderr] w]
puts $handle $script
close $handle
puts "wrote $output"
