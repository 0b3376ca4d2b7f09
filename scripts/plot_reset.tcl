#!/usr/bin/env tclsh
# Lock transient from reset: DCO frequency, fine code, sequencer state and lock of a model bench run from reset

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]

lassign $argv folder n output title
if {$folder eq "" || ![string is integer -strict $n] || $output eq ""} {
    error "usage: plot_reset.tcl MODEL_RUN_FOLDER N OUTPUT.png ?TITLE?"
}
set run [file join $folder model reset_n${n}_0.0]
foreach name {loop.dat sear_state.txt reset.cir} {
    if {![file readable [file join $run $name]]} { error "no $name in $run" }
}

# The DCO's phase node holds its phase less fnom t, in cycles, so each reference cycle's mean frequency
# is fnom plus the node's change over the cycle divided by the cycle.
set handle [open [file join $run reset.cir]]
set deck [read $handle]
close $handle
if {![regexp {\mfnom=(\S+)} $deck -> fnom] || ![string is double -strict $fnom]} { error "no fnom in $run/reset.cir" }
set wave [file join $run loop.dat]
set reference [::measure::column $wave 1]
set half [expr {[tcl::mathfunc::max {*}[dict get $reference values]] / 2.0}]
set edges [::measure::crossings_of [dict get $reference times] [dict get $reference values] $half rise]
if {[llength $edges] < 10} { error "only [llength $edges] reference edges in $wave" }
set residue [::measure::column $wave 2]

set samples {}
set times [dict get $residue times]
set values [dict get $residue values]
set index 0
set last [expr {[llength $times] - 1}]
foreach edge $edges {
    while {$index < $last - 1 && [lindex $times $index+1] < $edge} { incr index }
    lassign [lrange $times $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    lappend samples [expr {$v0 + ($v1 - $v0) * ($edge - $t0) / ($t1 - $t0)}]
}

# frequency at the middle of each reference cycle, and the logic's state once a cycle
set data [file join [file dirname [file normalize $output]] reset_frequency.tmp]
set codes [file join [file dirname [file normalize $output]] reset_codes.tmp]
file mkdir [file dirname $data]
set handle [open $data w]
foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] p0 [lrange $samples 0 end-1] p1 [lrange $samples 1 end] {
    set frequency [expr {$fnom + ($p1 - $p0) / ($t1 - $t0)}]
    puts $handle [format "%.6e %.6f" [expr {($t0 + $t1) / 2}] [expr {$frequency / 1e9}]]
}
close $handle
set rows [::model::states [file join $run sear_state.txt]]
set handle [open $codes w]
set locked ""
foreach row $rows {
    dict with row {
        puts $handle [format "%.6e %.4f %d %d" [expr {$time_ps * 1e-12}] [expr {$integ / 64.0}] $state $lock]
        if {$lock && $locked eq ""} { set locked [expr {$time_ps * 1e-6}] }
    }
}
close $handle
if {$locked eq ""} { error "the run from reset in $run never locks" }
set stop [expr {[lindex $edges end] * 1e6}]

set script [join [list \
    "set terminal pngcairo size 760,620 font ',10'" \
    "set output '$output'" \
    "set multiplot layout 3,1 title '[string map {' ''} $title]'" \
    "set grid" \
    "set xrange \[0:$stop\]" \
    "set lmargin 12" \
    "set rmargin 10" \
    "set format x ''" \
    "set ylabel 'DCO (GHz)'" \
    "set key top right" \
    "set arrow 1 from $locked, graph 0 to $locked, graph 1 nohead dt 2 lc rgb 'gray30'" \
    "set label 1 '[format {lock %.2f us} $locked]' at $locked, graph 0.08 right offset -0.5,0" \
    "plot '$data' using (\$1*1e6):2 with steps lc rgb 'blue' title 'mean frequency each reference cycle', \\" \
    "     [expr {$fnom / 1e9}] with lines dt 3 lc rgb 'gray40' title 'N x 250 MHz'" \
    "unset label 1" \
    "set ylabel 'fine code (LSB)'" \
    "set yrange \[0:64\]" \
    "set ytics 0,16,64" \
    "plot '$codes' using (\$1*1e6):2 with steps lc rgb 'dark-green' title 'fine code with its fraction'" \
    "set format x '%g'" \
    "set xlabel 'time from reset (us)'" \
    "set ylabel 'state'" \
    "set yrange \[-0.5:9\]" \
    "set ytics ('idle' 0, 'PVT' 2, 'band' 3, 'mid' 4, 'acquire' 7, 'track' 8)" \
    "set key top left" \
    "set y2range \[-0.06:1.02\]" \
    "set y2tics (0, 1)" \
    "set y2label 'lock'" \
    "plot '$codes' using (\$1*1e6):3 with steps lc rgb 'black' title 'sequencer state', \\" \
    "     '$codes' using (\$1*1e6):4 axes x1y2 with steps lw 2 lc rgb 'red' title 'lock'" \
    "unset multiplot"] \n]
set handle [open |[list gnuplot 2>@stderr] w]
puts $handle $script
close $handle
file delete $data $codes
puts [format "wrote %s: lock at %.3f us" $output $locked]
