#!/usr/bin/env tclsh
# Unit tests, then the whole sign-off, then the open list. Ends with "N passed, N failed".

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc run_streamed {command} {
    set pipe [open |[concat $command [list 2>@1]] r]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        lappend lines $line
    }
    set status 0
    if {[catch {close $pipe}]} { set status 1 }
    return [list $status $lines]
}

set passed 0
set failed 0

# unit tests
lassign [run_streamed [list tclsh tests/all.tcl]] status lines
set counted 0
foreach line $lines {
    if {[regexp {^(\d+) passed, (\d+) failed$} $line -> pass fail]} {
        incr passed $pass
        incr failed $fail
        set counted 1
    }
}
if {!$counted} {
    puts "unit tests printed no summary"
    incr failed
}

# sign-off, whole
lassign [run_streamed [list signoff run signoff/sear.toml]] status lines
set verdict [lindex $lines end]
if {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
    incr passed
} else {
    puts "sign-off did not pass: $verdict"
    incr failed
}

# open items
puts "\nOpen items (signoff/pending):"
set handle [open signoff/pending]
puts -nonewline [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
