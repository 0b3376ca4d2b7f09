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

# The reset cases run one short case of the Verilator bench, which follows the reset test.
test logic-reset-clean {the RTL shows no unknown output or register read-back after reset} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
} -body {
    lassign [run_bench --cases R8_code] status log
    list $status [unknown_outputs $log] [regexp -line {^reset test: \d+ samples of every output$} $log]
} -result {0 0 1}

test logic-reset-dropped {a copy without the sigma-delta reset shows unknown outputs} -setup {
    file delete -force $work
    file mkdir [file join $work bench] [file join $work rtl]
    foreach source [glob -directory [file join $root rtl] *.sv] { file copy $source [file join $work rtl] }
    exec patch -p2 -d [file join $work rtl] -i [file join $root tests faults logic_reset_drop.patch]
} -body {
    lassign [run_bench --rtl [file join $work rtl] --cases R8_code] status log
    list $status [expr {[unknown_outputs $log] > 0}] [regexp {sd_state x} $log]
} -result {0 1 1}

test logic-reset-no-rtl {an empty RTL folder fails the bench} -setup {
    file delete -force $work
    file mkdir [file join $work bench] [file join $work empty]
} -body {
    lassign [run_bench --rtl [file join $work empty]] status log
    list $status [regexp -line {^unknown_outputs} $log]
} -result {1 0}

# Verilator bench around the DCO law

# Runs benches/logic.tcl with extra environment settings and returns its exit code and output
proc run_logic_bench {settings args} {
    global root work
    set here [pwd]
    cd $root
    set status [catch {
        exec env SIGNOFF_DIR=[file join $work bench] {*}$settings [info nameofexecutable] benches/logic.tcl {*}$args 2>@1
    } log]
    cd $here
    return [list $status $log]
}

proc case_lines {log} { return [regexp -all -line {^case \S+ (pass|FAIL)} $log] }
proc fail_lines {log} { return [regexp -all -line {^case \S+ FAIL} $log] }

proc failures_figure {log} {
    if {![regexp -line {^failures = (\d+)$} $log -> count]} { error "no failures figure in:\n$log" }
    return $count
}

# The only folder on PATH for a run: Icarus, and either no verilator or one that builds nothing
proc tool_folder {name fake} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    foreach tool {iverilog vvp} { file link -symbolic [file join $folder $tool] [auto_execok $tool] }
    if {$fake} {
        set handle [open [file join $folder verilator] w]
        puts $handle "#!/bin/sh\nexit 0"
        close $handle
        file attributes [file join $folder verilator] -permissions 0755
    }
    return $folder
}

test logic-bench-rtl {the bench on the RTL prints one line per case and a failures figure that counts the misses} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
} -body {
    lassign [run_logic_bench {}] status log
    list $status [case_lines $log] [expr {[failures_figure $log] == [fail_lines $log]}] \
        [regexp -line {^envelope corner scale} $log]
} -result {0 16 1 1}

test logic-bench-prbs-slip {a PRBS stepped once a cycle fails R7 and only R7} -setup {
    file delete -force $work
    file mkdir [file join $work bench] [file join $work rtl]
    foreach source [glob -directory [file join $root rtl] *.sv] { file copy $source [file join $work rtl] }
    exec patch -p2 -d [file join $work rtl] -i [file join $root tests cases logic_prbs_single_step.patch]
} -body {
    lassign [run_logic_bench {} --rtl [file join $work rtl] --cases {R7_selection R8_code}] status log
    list $status [failures_figure $log] [regexp -line {^case R7_selection FAIL \d+ of 64 selection pairs} $log] \
        [regexp -line {^case R8_code pass$} $log]
} -result {0 1 1 1}

# A copy of the RTL with one line of sear_ctrl.sv replaced
proc rtl_variant {name from to} {
    global root work
    set folder [file join $work $name]
    file mkdir $folder
    foreach source [glob -directory [file join $root rtl] *.sv] { file copy $source $folder }
    set path [file join $folder sear_ctrl.sv]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} { error "no "$from" in sear_ctrl.sv" }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $folder
}

test logic-bench-single-window {a loss on one window beyond 48 drops lock under noise alone, in R2_lock_hold and before the disturbances of R2_real_loss} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
    set folder [rtl_variant single "ONE_SIDED_LIMIT = 4'd12" "ONE_SIDED_LIMIT = 4'd1"]
} -body {
    lassign [run_logic_bench {} --rtl $folder --cases {R2_lock_hold R2_real_loss}] status log
    list $status [failures_figure $log] [regexp -line {^case R2_lock_hold FAIL lock high .* noise \d+ fs} $log] \
        [regexp -line {^case R2_real_loss FAIL lock fell before the disturbance} $log]
} -result {0 2 1 1}

test logic-bench-no-balance {without the balance rule a stuck detector drops lock only once it slips, too late for R2_real_loss} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
    set folder [rtl_variant unbalanced "(one_sided && one_sided_run >= ONE_SIDED_LIMIT - 4'd1)" "1'b0"]
} -body {
    lassign [run_logic_bench {} --rtl $folder --cases {R2_lock_hold R2_real_loss}] status log
    list $status [failures_figure $log] [regexp -line {^case R2_real_loss FAIL lock fell 2\.\d+ us after it, beyond 1\.04 us, decisions stuck early.* \(2 misses\)$} $log] \
        [regexp -line {^R2_real_loss: DCO 2% slower.*lock fell 0\.\d+ us} $log] [regexp -line {^case R2_lock_hold pass$} $log]
} -result {0 1 1 1 1}

test logic-bench-no-phase-count {without the phase count a loop slipping cycles 0.25% slow holds lock and fails R2_real_loss} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
    set folder [rtl_variant unslipped "assign slipped = phase_count >= 10'sd8 || phase_count <= -10'sd8;" \
        "assign slipped = 1'b0;"]
} -body {
    lassign [run_logic_bench {} --rtl $folder --cases {R2_real_loss}] status log
    list $status [failures_figure $log] [regexp -line {^case R2_real_loss FAIL lock held 4 us, DCO 0\.25% slower} $log] \
        [regexp -line {^R2_real_loss: decisions stuck early.*lock fell 0\.\d+ us} $log]
} -result {0 1 1 1}

test logic-bench-no-recovery {without the recovery gear a band handover 3 LSB off drops lock and fails S2_band_drift} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
    set folder [rtl_variant unrecovered "        recovery <= RECOVERY_CYCLES;" "        recovery <= '0;"]
} -body {
    lassign [run_logic_bench {} --rtl $folder --cases {S2_band_drift}] status log
    list $status [failures_figure $log] \
        [regexp -line {^case S2_band_drift FAIL lock fell \d+ times?, .*BANDSTEP written 217; first fall .* after a band handover} $log]
} -result {0 1 1}

test logic-bench-no-restart {without the PVT restart a drift past the coarse range ends in cal_fail and fails S2_band_end} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
    set folder [rtl_variant unrestarted "if (!ctrl_manual && ever_locked && coarse_end) begin" "if (1'b0) begin"]
} -body {
    lassign [run_logic_bench {} --rtl $folder --cases {S2_band_end}] status log
    list $status [failures_figure $log] [regexp -line {^(case S2_band_end FAIL|S2_band_end: also) cal_fail set} $log]
} -result {0 1 1}

test logic-bench-no-verilator {without Verilator the bench fails and prints no failures figure} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
    set folder [tool_folder bin 0]
} -body {
    lassign [run_logic_bench [list PATH=$folder]] status log
    list $status [regexp -line {^failures} $log] [regexp -line {^unknown_outputs} $log]
} -result {1 0 1}

test logic-bench-empty-build {a Verilator that builds nothing fails the bench} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
    set folder [tool_folder fake 1]
} -body {
    lassign [run_logic_bench [list PATH=$folder]] status log
    list $status [regexp -line {^failures} $log] [regexp {Verilator build failed} $log]
} -result {1 0 1}

test logic-bench-unknown-case {a case the bench does not know fails the bench} -setup {
    file delete -force $work
    file mkdir [file join $work bench]
} -body {
    lassign [run_logic_bench {} --cases {R7_selection R9_nothing}] status log
    list $status [regexp -line {^failures} $log] [regexp {unknown case R9_nothing} $log]
} -result {1 0 1}

cleanupTests
