#!/usr/bin/env tclsh
# logic bench: the Icarus reset test of sear_ctrl, then the Verilator bench around the DCO law

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts event_loop.tcl]
set rtl [file join $root rtl]
set cases {}
foreach {option value} $argv {
    switch -- $option {
        --rtl { set rtl [file normalize $value] }
        --cases { set cases $value }
        default { error "unknown option $option" }
    }
}

set sources [lsort [glob -nocomplain -directory $rtl *.sv]]
if {$sources eq ""} { error "no SystemVerilog in $rtl" }

# work folder
set temporary 0
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set base /tmp
    if {[info exists env(TMPDIR)]} { set base $env(TMPDIR) }
    set work [file join $base logic-[pid]]
    set temporary 1
}
file mkdir $work

proc timed {args} { ::event_loop::timed $::work {*}$args }

# build and run
set image [file join $work reset_tb.vvp]
set status [catch {
    timed iverilog -g2012 -o $image -s reset_tb [file join $root benches logic reset_tb.sv] {*}$sources
} log]
if {$status} {
    puts stderr "iverilog failed:\n$log"
    exit 1
}
set status [catch {timed vvp -n $image} log]
set handle [open [file join $work reset_tb.log] w]
puts $handle $log
close $handle
if {$status} {
    if {$temporary} { file delete -force $work }
    puts stderr "vvp failed:\n$log"
    exit 1
}

# figures
foreach line [split $log \n] {
    if {[string match UNKNOWN* $line]} { puts $line }
}
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]
    || ![regexp -line {^reset_checks = (\d+)$} $log -> checks] || $checks == 0} {
    puts stderr "the reset test printed no result:\n$log"
    if {$temporary} { file delete -force $work }
    exit 1
}
puts "reset test: $checks samples of every output"
puts "unknown_outputs = $unknown"

# Verilator bench
# Any failure to build or run, or a log without its summary, ends the bench without a failures figure.
proc give_up {message} {
    global temporary work
    puts stderr $message
    if {$temporary} { file delete -force $work }
    exit 1
}

set started [clock milliseconds]
if {[catch {::event_loop::build $rtl $work} binary]} { give_up $binary }
set built [expr {([clock milliseconds] - $started) / 1000.0}]

# The watchdog only guards against a hung run; the bench itself stops every run by simulated time. It limits
# CPU time, 600 s against the 50 s a run takes, and not wall time, since the bench may wait long for a core.
set status [catch {timed prlimit --cpu=600 $binary {*}$cases} log]
set handle [open [file join $work logic_bench.log] w]
puts $handle $log
close $handle
if {$status} { give_up "logic bench run failed:\n[string range $log end-3000 end]" }

set listed 0
set failed 0
foreach line [split $log \n] {
    if {[regexp {^case \S+ (pass|FAIL)} $line -> verdict]} {
        incr listed
        if {$verdict eq "FAIL"} { incr failed }
    }
    if {![regexp {^(cases \d+, failed \d+|failures = \d+|run cpu \S+ s)$} $line]} { puts $line }
}
if {![regexp -line {^cases (\d+), failed (\d+)$} $log -> count reported]
    || ![regexp -line {^failures = (\d+)$} $log -> figure]
    || ![regexp -line {^run cpu (\S+) s$} $log -> cpu]
    || $count != $listed || $reported != $failed || $figure != $failed || $listed == 0} {
    give_up "the logic bench printed no complete summary"
}
if {$temporary} { file delete -force $work }
puts "logic bench: $listed cases, build $built s, run $cpu s of CPU"
puts "failures = $failed"
puts [format "bench_cpu_min = %.3f" [expr {$::event_loop::cpu_seconds / 60.0}]]
