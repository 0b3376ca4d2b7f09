# CPU table of a sign-off run, and the runs of a configuration
package require tcltest 2
namespace import ::tcltest::*
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cpu_table.tcl]
set cases [file join $root tests cases cpu]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cpu_table_test_[pid]]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "got $value, expected $expected within $tolerance"
}

# A copy of a case whose run folders started and ended at the given minutes: the start on signoff's
# cells.spice, the end on every other file
proc timed {case times} {
    set copy [file join $::scratch $case]
    file delete -force $copy
    file mkdir $::scratch
    file copy [file join $::cases $case] $copy
    set base 1700000000
    foreach {run start end} $times {
        set folder [file join $copy {*}$run]
        foreach file [glob -directory $folder *] {
            file mtime $file [expr {$base + round(60 * ([file tail $file] eq "cells.spice" ? $start : $end))}]
        }
    }
    return $copy
}

# start and end a run, in minutes
set run_times {
    {dco tt} 0 10   {bbpd tt} 1 4   {rss tt} 2 6   {model tt} 0.5 30   {loop tt} 1.5 50   {step tt} 3 64
}
proc line_of {table pattern} { lsearch -inline [dict get $table lines] $pattern }

test host-rate-paced {one host rate from the loop and step runs alone, not the model's or the detector's} -body {
    near [dict get [::cpu_table::report [timed run $run_times]] host_rate] 3.5 1e-9
} -result ok

test host-devices {a core of twice the reference's devices runs at half the reference rate on the reference host} -body {
    set table [::cpu_table::report [timed run $run_times] "" 2934]
    list [near [dict get $table host_reference] 0.7 1e-9] [near [dict get $table factor] 5.0 1e-9] \
        [string match "*deck of 2934 devices ran at 3.50 ns a CPU minute*5.00 times the 0.70*1467 devices*" \
            [line_of $table "  host:*"]]
} -result {ok ok 1}

test host-devices-garbled {a device count that is not a positive whole number fails} -body {
    list [catch {::cpu_table::report [timed run $run_times] "" 0}] [catch {::cpu_table::report [timed run $run_times] "" x}]
} -result {1 1}

test known-answer {every run converts by the one host factor, 3.5 / 1.4} -body {
    set table [::cpu_table::report [timed run $run_times]]
    list [near [dict get $table factor] 2.5 1e-9] [near [dict get $table total] 101.0 1e-6] \
        [near [dict get $table total_reference] 252.5 1e-6] \
        [regexp {^\s+step tt\s+40\.0\s+100\.0\s+3\.0\s+64\.0\s+88, over$} [line_of $table "*step tt*"]] \
        [regexp {^\s+loop tt\s+30\.0\s+75\.0\s+1\.5\s+50\.0\s+75$} [line_of $table "*loop tt*"]] \
        [regexp {^\s+model tt\s+20\.0\s+50\.0\s+0\.5\s+30\.0\s+40, over$} [line_of $table "*model tt*"]] \
        [regexp {^\s+dco tt\s+4\.0\s+10\.0\s+0\.0\s+10\.0\s+8, over$} [line_of $table "*dco tt*"]]
} -result {ok ok ok 1 1 1 1}

test wall-minutes {a run that prints no CPU time counts its wall minutes, and the blocks share one budget} -body {
    set table [::cpu_table::report [timed run $run_times]]
    list [regexp {^\s+bbpd tt\s+3\.0w\s+7\.5\s+1\.0\s+4\.0\s+with the blocks$} [line_of $table "*bbpd tt*"]] \
        [regexp {^\s+rss tt\s+4\.0w\s+10\.0\s+2\.0\s+6\.0\s+with the blocks$} [line_of $table "*rss tt*"]] \
        [regexp {^\s+blocks tt together\s+17\.5\s+15, over$} [line_of $table "*blocks tt*"]]
} -result {1 1 1}

test span {the runs' wall time from the first start to the last end, and the same at 1.4} -body {
    set table [::cpu_table::report [timed run $run_times]]
    list [near [dict get $table span] 64.0 1e-9] [dict get $table ended_last] \
        [string match "*64.0 wall minutes from the first start to the end of step tt, about 160 at 1.4*" \
            [line_of $table "  runs:*"]]
} -result {ok {step tt} 1}

test span-swapped {the first start and the last end are found in the other order too} -body {
    set table [::cpu_table::report [timed run {
        {dco tt} 3 64   {bbpd tt} 1 4   {rss tt} 2 6   {model tt} 0.5 30   {loop tt} 1.5 50   {step tt} 0 10
    }]]
    list [near [dict get $table span] 64.0 1e-9] [dict get $table ended_last] \
        [regexp {^\s+dco tt\s+4\.0\s+10\.0\s+3\.0\s+64\.0} [line_of $table "*dco tt*"]] \
        [regexp {^\s+model tt\s+20\.0\s+50\.0\s+0\.5\s+30\.0} [line_of $table "*model tt*"]]
} -result {ok {dco tt} 1 1}

test longest {the longest run at 1.4} -body {
    lassign [dict get [::cpu_table::report [timed run $run_times]] longest] minutes run
    list $run [near $minutes 100.0 1e-6]
} -result {{step tt} ok}

test longest-swapped {the longest run is found in the other order too} -body {
    set table [::cpu_table::report [timed swapped {{loop tt} 0 40 {step tt} 0 30}]]
    lassign [dict get $table longest] minutes run
    list $run [near $minutes 100.0 1e-6] [near [dict get $table total_reference] 175.0 1e-6]
} -result {{loop tt} ok ok}

test total-budget {all runs at 1.4 against the total budget} -body {
    set table [::cpu_table::report [timed run $run_times]]
    set within [string match "*252 at 1.4 ns a CPU minute (budget 720);*" [line_of $table "*all runs:*"]]
    set ::cpu_table::total_budget 250
    set table [::cpu_table::report [timed run $run_times]]
    list $within [string match "*252 at 1.4 ns a CPU minute (budget 250, over);*" [line_of $table "*all runs:*"]]
} -cleanup {
    set ::cpu_table::total_budget 720
} -result {1 1}

test garbled {a garbled figure fails} -body {
    ::cpu_table::report [timed garbled {{loop tt} 0 30}]
} -returnCodes error -match glob -result {*bench_cpu_min reads 'fast'*}

test missing-rate {a paced run that lacks one of its rates fails} -body {
    ::cpu_table::report [timed missing {{loop tt} 0 30 {step tt} 0 30}]
} -returnCodes error -match glob -result {loop tt printed no calibration_rate_ns_per_cpu_min*}

test no-rate {a sign-off with no paced run cannot be converted} -body {
    ::cpu_table::report [timed norate {{bbpd tt} 0 3 {dco tt} 0 4}]
} -returnCodes error -match glob -result {no loop or step run*}

test no-start {a run folder without signoff's own files has no start} -body {
    ::cpu_table::report [file join $cases nostart]
} -returnCodes error -match glob -result {*holds none of cells.spice*}

test missing {a missing spec folder fails} -body {
    ::cpu_table::report [file join $cases nothing]
} -returnCodes error -match glob -result {no run folders*}

# faults' reruns

set fault_times {
    {spec loop tt} 0 40   {spec step tt} 0 50   {faults dco_slip run spec model tt} 52 58
    {faults dco_slip run spec model fast} 51 54
}

test faults-known {each fault's rerun at the one host factor against its own budget, after the runs} -body {
    set table [::cpu_table::report [file join [timed faulted $fault_times] spec] [file join $scratch faulted faults]]
    list [near [dict get $table fault_total] 9.0 1e-9] [near [dict get $table fault_reference] 18.0 1e-9] \
        [near [dict get $table fault_span] 8.0 1e-9] [near [dict get $table span] 50.0 1e-9] \
        [regexp {^\s+dco_slip: model tt\s+6\.0\s+12\.0\s+52\.0\s+58\.0\s+10, over$} [line_of $table "*dco_slip: model tt*"]] \
        [regexp {^\s+dco_slip: model fast\s+3\.0\s+6\.0\s+51\.0\s+54\.0\s+10$} [line_of $table "*dco_slip: model fast*"]] \
        [regexp {^\s+logic_slip\s+no bench rerun$} [line_of $table "*logic_slip*"]] \
        [string match "*9 CPU minutes, 18 at 1.4; 8.0 wall minutes after the runs, about 16 at 1.4" \
            [line_of $table "  faults:*"]]
} -result {ok ok ok ok 1 1 1 1}

test faults-deck {the transistor-deck minutes of the runs alone, at 1.4, for the room they leave} -body {
    set table [::cpu_table::report [file join [timed faulted $fault_times] spec] [file join $scratch faulted faults]]
    near [dict get $table deck_reference] 140.0 1e-9
} -result ok

test faults-missing {a faults folder that is not there, or holds no fault, fails} -body {
    set copy [timed faulted $fault_times]
    set missing [catch {::cpu_table::report [file join $copy spec] [file join $copy nothing]} message]
    file mkdir [file join $copy empty]
    set empty [catch {::cpu_table::report [file join $copy spec] [file join $copy empty]} other]
    list $missing [string match "no faults folder*" $message] $empty [string match "no fault folders*" $other]
} -result {1 1 1 1}

# devices of the core

set spice [file join $root tests cases devices core.spice]

test devices-known {devices of a cell and of everything below it} -body {
    list [::cpu_table::devices top [list $spice]] [::cpu_table::devices pair [list $spice]] \
        [::cpu_table::devices LEAF [list $spice]]
} -result {7 4 2}

test devices-missing {a cell that is defined nowhere fails} -body {
    ::cpu_table::devices lost [list $spice]
} -returnCodes error -match glob -result {no subcircuit nowhere below lost}

test devices-recursive {a cell that instantiates itself fails} -body {
    ::cpu_table::devices loop [list $spice]
} -returnCodes error -result {subcircuit loop instantiates itself}

test devices-project {the core's devices from the project's netlists} -body {
    set count [::cpu_table::devices sear_analog [concat [glob [file join $root spice *.spice]] \
        [glob [file join $root build netlist *.spice]]]]
    expr {$count > 1000 && $count < 3000}
} -result 1

# CPU minutes a plain deck prints of its own ngspice run

test deck-cpu-known {a deck's own CPU minutes, within 5% of those the shell measures for the same ngspice} -constraints ngspice -body {
    set folder [file join $scratch deck]
    file mkdir $folder
    set text [string map [list {$ROOT} $root] [::cpu_table::slurp [file join $root tests cases devices burn.sp]]]
    set handle [open [file join $folder burn.sp] w]
    puts -nonewline $handle $text
    close $handle
    set output [exec bash -c "cd [list $folder] && ngspice -b burn.sp 2>&1; times"]
    regexp -line {^bench_cpu_min = (\S+)$} $output -> printed
    regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$} $output -> um us sm ss
    set measured [expr {(60 * $um + $us + 60 * $sm + $ss) / 60.0}]
    list [expr {$measured > 0.005}] [near $printed $measured [expr {0.05 * $measured + 0.002}]]
} -result {1 ok}

test deck-cpu-no-ngspice {outside an ngspice run it finds no process to read and fails} -body {
    exec sh [file join $root scripts deck_cpu.sh]
} -returnCodes error -match glob -result {*no ngspice process above*}

# runs of a configuration

proc runs_of {name} { ::cpu_table::runs [file join tests cases cpu config $name.toml] $::root }

test runs-known {each row's bench at its corners, conditions and samples; shared runs once; no row, no run} -body {
    lsort [runs_of config]
} -result {{alpha fast} {alpha slow} {alpha tt} {beta slow} {delta fast} {delta fast} {delta tt} {delta tt}\
    {epsilon tt} {epsilon tt} {epsilon tt} {gamma tt}}

test jobs-known {one job a run} -body {
    ::cpu_table::jobs [file join tests cases cpu config config.toml] $root
} -result 12

test jobs-project {the project's sign-off runs step, loop and model at every corner, phases and logic once} -body {
    set runs [::cpu_table::runs signoff/sear.toml $root]
    list [lmap run {{step tt} {step slow} {step fast} {loop tt} {loop slow} {loop fast} {model tt} {model slow}
        {model fast}} {expr {$run in $runs}}] [llength [lsearch -all $runs {phases *}]] \
        [llength [lsearch -all $runs {logic *}]]
} -result {{1 1 1 1 1 1 1 1 1} 1 1}

test jobs-command {the command line prints the count, and fails on a configuration it cannot read} -body {
    set here [pwd]
    cd $root
    set count [exec [info nameofexecutable] scripts/cpu_table.tcl jobs tests/cases/cpu/config/config.toml]
    set failed [catch {exec [info nameofexecutable] scripts/cpu_table.tcl jobs tests/cases/cpu/config/garbled.toml} message]
    list $count $failed [string match "*cannot be counted*garbled.toml is not TOML*line 14*" $message]
} -cleanup {
    cd $here
} -result {12 1 1}

test runs-missing-include {an included file that cannot be read fails} -body {
    runs_of missing_include
} -returnCodes error -match glob -result {cannot read *absent.toml}

test runs-garbled {a line that is no TOML fails} -body {
    runs_of garbled
} -returnCodes error -match glob -result {*garbled.toml is not TOML: *line 14*}

test runs-open-array {an array left open fails} -body {
    runs_of open_array
} -returnCodes error -match glob -result {*open_array.toml is not TOML: *line 1?*}

test runs-unknown-corner {a row on a corner that does not exist fails} -body {
    runs_of unknown_corner
} -returnCodes error -match glob -result {*names the corner 'hot'*}

test runs-no-corner {a configuration without corners fails} -body {
    runs_of no_corner
} -returnCodes error -match glob -result {*has no corner}

file delete -force $scratch
cleanupTests
