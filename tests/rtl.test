# Loop logic: Icarus testbenches, Verilator lint, Yosys synthesis and the ngspice d_cosim smoke deck.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build rtl]
set cosim_build [file join $root build cosim]
file mkdir $build $cosim_build

set rtl_files [lsort [glob -directory [file join $root rtl] *.sv]]
set wrapper [file join $root model cosim sear_cosim.sv]
set cases [file join $root tests cases]

# Runs a command in a folder and returns its exit code and output; a missing tool is an error.
proc run {folder args} {
    set here [pwd]
    cd $folder
    set code [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "cannot run [lindex $args 0]: $output"
    }
    return [list [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# Reads "NAME: N checks, M failures" from a testbench log; no summary line is an error.
proc summary {bench log} {
    if {![regexp "$bench: (\\d+) checks, (\\d+) failures" $log -> checks failures]} {
        error "no summary from $bench:\n$log"
    }
    return [list $checks $failures [regexp -all -line {^FAIL} $log]]
}

proc last_line {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [lindex $lines end]
}

test rtl-lint {Verilator lint of sear_ctrl with every warning on} -body {
    lassign [run $build verilator --lint-only -Wall --top-module sear_ctrl {*}$rtl_files] code log
    list $code [regexp -all -line {^%(Warning|Error)} $log]
} -result {0 0}

test rtl-synth {Yosys read_slang synthesis of sear_ctrl, no latch, no problem found} -body {
    set script "read_slang $rtl_files; synth -top sear_ctrl; check -assert;\
        select -assert-none t:\$_DLATCH*; stat"
    lassign [run $build yosys -p $script] code log
    set flops [regexp -all -line {^\s+(\d+)\s+\$_DFF} $log]
    list $code [expr {$flops > 0}] [regexp {Build succeeded: 0 errors, 0 warnings} $log] \
        [regexp -line {^ERROR} $log]
} -result {0 1 1 0}

test rtl-bench {sear_ctrl testbench: registers, STATE handover, gears, searches and lock on a DCO law} -body {
    lassign [run $build iverilog -g2012 -o sear_ctrl_tb.vvp -s sear_ctrl_tb \
        [file join $root tests rtl sear_ctrl_tb.sv] {*}$rtl_files] code log
    if {$code} { error "build failed:\n$log" }
    lassign [run $build vvp -n sear_ctrl_tb.vvp] code log
    lassign [summary sear_ctrl_tb $log] checks failures fail_lines
    if {$failures || $fail_lines} { puts $log }
    list $code [expr {$checks >= 400}] $failures $fail_lines
} -result {0 1 0 0}

test rtl-counter {frequency counter: 16-cycle counts at count clocks of 0.34 to 2.5 GHz} -body {
    lassign [run $build iverilog -g2012 -o sear_counter_tb.vvp -s sear_counter_tb \
        [file join $root tests rtl sear_counter_tb.sv] [file join $root rtl sear_counter.sv]] code log
    if {$code} { error "build failed:\n$log" }
    lassign [run $build vvp -n sear_counter_tb.vvp] code log
    lassign [summary sear_counter_tb $log] checks failures fail_lines
    if {$failures || $fail_lines} { puts $log }
    list $code $checks $failures $fail_lines
} -result {0 6 0 0}

test cosim-build {wrapper builds as the only top module} -body {
    lassign [run $root iverilog -g2012 -o [file join $cosim_build sear_cosim.vvp] -s sear_cosim \
        $wrapper {*}$rtl_files] code log
    list $code [file exists [file join $cosim_build sear_cosim.vvp]]
} -result {0 1}

test cosim-bench {mode state: held outputs over the writes, then the loop from exactly that state} -body {
    lassign [run $build iverilog -g2012 -o sear_cosim_tb.vvp -s sear_cosim_tb \
        [file join $root tests rtl sear_cosim_tb.sv] $wrapper {*}$rtl_files] code log
    if {$code} { error "build failed:\n$log" }
    file delete [file join $build cosim_state.txt]
    lassign [run $build vvp -n sear_cosim_tb.vvp +preset_file+[file join $cases sear_preset_ok.txt] \
        +state_file+cosim_state.txt] code log
    lassign [summary sear_cosim_tb $log] checks failures fail_lines
    if {$failures || $fail_lines} { puts $log }
    # Four early decisions from integ 1234, sd 5, PRBS 42 with Kp = 1/8 and Ki = 1/64, in tracking
    # (state 8) at pvt 5 with no lock yet
    set state [last_line [file join $build cosim_state.txt]]
    list $code $checks $failures $fail_lines [lrange $state 0 7] [lrange $state 9 end]
} -result {0 9 0 0 {1238 0 96 9 6 19 0 4} {5 0 0 8 3 6}}

test cosim-reset {mode reset: registers written, then the PVT search at N = 15} -body {
    lassign [run $build vvp -n sear_cosim_tb.vvp +preset_file+[file join $cases sear_preset_reset.txt] \
        +state_file+cosim_reset_state.txt +preset_edges+7] code log
    lassign [summary sear_cosim_tb $log] checks failures fail_lines
    if {$failures || $fail_lines} { puts $log }
    list $code $checks $failures $fail_lines [regexp {sear_cosim: ERROR} $log]
} -result {0 4 0 0 0}

foreach {name file edges} {
    state-short sear_preset_ok.txt    8
    reset-short sear_preset_reset.txt 6
} {
    test cosim-$name "preset released one edge before the writes are done ($file) is an error" -body {
        set state_file [file join $build cosim_short_state.txt]
        file delete $state_file
        lassign [run $build vvp -n sear_cosim_tb.vvp +preset_file+[file join $cases $file] \
            +state_file+$state_file +preset_edges+$edges] code log
        lassign [summary sear_cosim_tb $log] checks failures fail_lines
        list $code $failures [regexp {sear_cosim: ERROR: preset fell} $log] \
            [string match ERROR* [last_line $state_file]]
    } -result {0 0 1 1}
}

foreach {name file} {
    missing         sear_preset_absent.txt
    missing-name    sear_preset_missing_name.txt
    garbled         sear_preset_garbled.txt
    garbled-float   sear_preset_garbled_float.txt
    negative        sear_preset_negative.txt
    zero-prbs       sear_preset_zero_prbs.txt
    unknown-name    sear_preset_unknown_name.txt
    reset-name      sear_preset_reset_state_name.txt
    out-of-range    sear_preset_out_of_range.txt
    shift-outside   sear_preset_shift_outside.txt
    repeated        sear_preset_repeated_name.txt
    extra-field     sear_preset_extra_field.txt
    no-mode         sear_preset_no_mode.txt
    bad-mode        sear_preset_bad_mode.txt
} {
    test cosim-bad-$name "a bad preset file ($name) drives the outputs unknown and says so" -body {
        set state_file [file join $build cosim_error_state.txt]
        file delete $state_file
        lassign [run $build vvp -n sear_cosim_tb.vvp +expect_error \
            +preset_file+[file join $cases $file] +state_file+$state_file] code log
        lassign [summary sear_cosim_tb $log] checks failures fail_lines
        list $code $checks $failures [regexp {sear_cosim: ERROR} $log] \
            [string match ERROR* [last_line $state_file]]
    } -result {0 1 0 1 1}
}

test cosim-ngspice {smoke deck under ngspice d_cosim: codes follow early_q by the start file's gains} -body {
    set init [open [file join $cosim_build .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    lassign [run $cosim_build ngspice -b [file join $root model cosim smoke.cir]] code log
    set figures {}
    foreach name {stop_ns fine_preset fine_after_early fine_after_late pvt_end coarse_end mid_end
                  dco_en_end restart_max sel_min sel_max} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
            error "no $name in the ngspice log:\n$log"
        }
        lappend figures [expr {round($value)}]
    }
    list $code [regexp {sear_cosim: ERROR} $log] $figures
} -result {0 0 {300 31 38 30 4 8 4 1 0 0 7}}

cleanupTests
