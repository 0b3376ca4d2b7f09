# Event-driven loop of sear_ctrl around the DCO law (benches/logic/logic_bench.cpp), built by Verilator
package provide event_loop 1.0

namespace eval ::event_loop {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # CPU seconds of every command run through timed, their children's included
    variable cpu_seconds 0.0
}

# Runs a command under /usr/bin/time, with its CPU times in folder/cpu.txt, and returns its output; the CPU
# seconds count even when the command fails
proc ::event_loop::timed {folder args} {
    variable cpu_seconds
    set times [file join $folder cpu.txt]
    file delete -force $times
    set status [catch {exec /usr/bin/time -f {%U %S} -o $times {*}$args 2>@1} log]
    if {![file readable $times]} { return -code error "no CPU time for [lindex $args 0]: $log" }
    set handle [open $times]
    set used [lindex [split [string trim [read $handle]] \n] end]
    close $handle
    if {[llength $used] != 2 || ![string is double -strict [lindex $used 0]] || ![string is double -strict [lindex $used 1]]} {
        return -code error "no CPU time for [lindex $args 0]: $used"
    }
    set cpu_seconds [expr {$cpu_seconds + [lindex $used 0] + [lindex $used 1]}]
    if {$status} { return -code error $log }
    return $log
}

# Builds the loop from the SystemVerilog in rtl into folder/logic_obj and returns the binary's path; the
# build's log is folder/logic_build.log
proc ::event_loop::build {rtl folder} {
    variable root
    set sources [lsort [glob -nocomplain -directory $rtl *.sv]]
    if {$sources eq ""} { error "no SystemVerilog in $rtl" }
    file mkdir $folder
    set objects [file join $folder logic_obj]
    file delete -force $objects
    set status [catch {
        timed $folder verilator --cc --exe --build -j 2 --top-module sear_ctrl -Wno-fatal --Mdir $objects \
            -o logic_bench -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" {*}$sources \
            [file join $root benches logic logic_bench.cpp]
    } log]
    set handle [open [file join $folder logic_build.log] w]
    puts $handle $log
    close $handle
    set binary [file join $objects logic_bench]
    if {$status || ![file executable $binary]} { error "Verilator build failed:\n[string range $log end-3000 end]" }
    return $binary
}

# Results of a drift run (logic_bench --temperature) for the named cases, whose ramps span span degC: a dict of
# cases (name to losses, first_loss_degc, empty without a loss, band_steps, worst_error_ps and the run's line),
# total losses, reach_degc (the least change at a first loss, span without one) and worst_error_ps. A case
# without its lines, a garbled figure or a run that did not finish every case is an error.
proc ::event_loop::drift_results {log names span} {
    set cases {}
    set total 0
    set reach $span
    set worst 0.0
    foreach name $names {
        set pattern "^temperature_case $name losses (\\d+) first_loss (\\S+) worst_error_ps (\\S+) band_steps (\\d+) (\\d+)\$"
        if {![regexp -line $pattern $log -> losses first error up down]
            || ![string is double -strict $first] || ![string is double -strict $error] || $error < 0} {
            error "the drift run printed no result for $name"
        }
        if {![regexp -line "^temperature $name: (.*)\$" $log -> line]} { error "the drift run printed no line for $name" }
        set change ""
        if {$losses > 0} {
            if {$first < 0 || $first > 1} { error "the drift run gives $name a first loss at $first of the way" }
            set change [expr {$first * $span}]
            set reach [expr {min($reach, $change)}]
        } elseif {$first != -1} {
            error "the drift run gives $name no loss but a first one at $first"
        }
        dict set cases $name [dict create losses $losses first_loss_degc $change band_steps [expr {$up + $down}] \
            worst_error_ps $error line $line]
        incr total $losses
        set worst [expr {max($worst, $error)}]
    }
    if {![regexp -line {^temperature cases (\d+)$} $log -> count] || $count != [llength $names]} {
        error "the drift run did not finish its cases"
    }
    return [dict create cases $cases total $total reach_degc $reach worst_error_ps $worst]
}
