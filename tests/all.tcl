#!/usr/bin/env tclsh
# Runs every tests/*.test file with tcltest and ends with the line "N passed, N failed".

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file *.test -singleproc 1 -verbose {start pass fail error}
if {$argc > 0} { configure -file $argv }

set passed 0
set failed 0
proc tally {line} {
    global passed failed
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    }
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {$argc > 0} { set files [lmap name $argv {file join $here $name}] }
if {$files eq ""} {
    puts "no test files"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        tally $line
    }
    if {[catch {close $pipe} message]} {
        if {![string match "*child process exited abnormally*" $message]} { puts $message }
        incr failed
        puts "$file: exited abnormally"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
