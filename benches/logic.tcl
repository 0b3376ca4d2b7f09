#!/usr/bin/env tclsh
# logic bench: the Icarus reset test of sear_ctrl

# The self-checking bench around the model, with its calibration-fails case, is not built, so no failures figure is printed.

set root [file normalize [file join [file dirname [info script]] ..]]
set rtl [file join $root rtl]
foreach {option value} $argv {
    switch -- $option {
        --rtl { set rtl [file normalize $value] }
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

# build and run
set image [file join $work reset_tb.vvp]
set status [catch {
    exec iverilog -g2012 -o $image -s reset_tb [file join $root benches logic reset_tb.sv] {*}$sources 2>@1
} log]
if {$status} {
    puts stderr "iverilog failed:\n$log"
    exit 1
}
set status [catch {exec vvp -n $image 2>@1} log]
set handle [open [file join $work reset_tb.log] w]
puts $handle $log
close $handle
if {$temporary} { file delete -force $work }
if {$status} {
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
    exit 1
}
puts "reset test: $checks samples of every output"
puts "unknown_outputs = $unknown"
