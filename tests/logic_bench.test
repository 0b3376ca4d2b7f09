# Reset test of the logic bench, on the RTL and on a copy with a dropped reset
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic]

# Runs benches/logic.tcl and returns its exit code and output
proc run_bench {args} {
    global root work
    set here [pwd]
    cd $root
    set status [catch {
        exec env SIGNOFF_DIR=[file join $work bench] [info nameofexecutable] benches/logic.tcl {*}$args 2>@1
    } log]
    cd $here
    return [list $status $log]
}

proc unknown_outputs {log} {
    if {![regexp -line {^unknown_outputs = (\d+)$} $log -> count]} { error "no unknown_outputs in:\n$log" }
    return $count
}

test logic-reset-clean {the RTL shows no unknown output after reset} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
} -body {
    lassign [run_bench] status log
    list $status [unknown_outputs $log] [regexp -line {^failures} $log]
} -result {0 0 0}

test logic-reset-dropped {a copy without the sigma-delta reset shows unknown outputs} -setup {
    file delete -force $work
    file mkdir [file join $work bench] [file join $work rtl]
    foreach source [glob -directory [file join $root rtl] *.sv] { file copy $source [file join $work rtl] }
    exec patch -p2 -d [file join $work rtl] -i [file join $root tests faults logic_reset_drop.patch]
} -body {
    lassign [run_bench --rtl [file join $work rtl]] status log
    list $status [expr {[unknown_outputs $log] > 0}] [regexp {sd_state x} $log]
} -result {0 1 1}

test logic-reset-no-rtl {an empty RTL folder fails the bench} -setup {
    file delete -force $work
    file mkdir [file join $work bench] [file join $work empty]
} -body {
    lassign [run_bench --rtl [file join $work empty]] status log
    list $status [regexp -line {^unknown_outputs} $log]
} -result {1 0}

cleanupTests
