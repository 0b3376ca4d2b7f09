#!/usr/bin/env tclsh
# The model and loop benches: blocks measured at the corner, model fitted and settled, then the
# transistor loop started from the model's settled state.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure dco model core} {
    source [file join $root scripts $library.tcl]
}

proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
    flush stdout
}

proc note {text} {
    puts "# $text"
    flush stdout
}

proc run_ngspice {folder deck log} {
    set script "cd [list $folder] && ngspice -b [list $deck] > [list $log] 2>&1; echo status=\$?; times"
    set started [clock milliseconds]
    set output [exec bash -c $script]
    if {![regexp {status=(\d+)} $output -> status] || $status != 0} {
        error "ngspice failed in $folder, see $log"
    }
    set children [lindex [split [string trim $output] \n] end]
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} $children -> um us sm ss]} {
        error "no CPU time in '$children'"
    }
    return [expr {60*$um + $us + 60*$sm + $ss}]
}

proc read_text {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {file text} {
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

# DCO fit at the corner

proc code {coarse mid fine dither} {
    return [dict create coarse $coarse mid $mid fine $fine dither $dither]
}

# Two sweeps of the transistor DCO with its buffers: a coarse one to place the band, then a local
# one around the chosen code for the gains. The local fit is what the loop model uses.
proc fit_dco {header netlist folder target} {
    set global {}
    foreach coarse {0 5 10 15} { lappend global [code $coarse 4 32 0] }
    lappend global [code 8 0 32 0] [code 8 7 32 0] [code 8 4 0 0] [code 8 4 64 0] [code 8 4 32 1]
    set points [::dco::measure $header $netlist [file join $folder global] $global]
    set coarse_fit [::dco::fit $points]

    set chosen [::model::preset_codes [dict merge [::model::defaults] $coarse_fit \
        [dict create n [expr {round($target / 250e6)}]]]]
    set c [dict get $chosen coarse]
    set m [dict get $chosen mid]
    set c_next [expr {$c < 15 ? $c + 1 : $c - 1}]
    set m_next [expr {$m < 7 ? $m + 1 : $m - 1}]
    set local [list [code $c $m 32 0] [code $c $m 16 0] [code $c $m 48 0] [code $c $m 32 1] \
        [code $c $m_next 32 0] [code $c_next $m 32 0]]

    # The operating point at coarse 15 fails to converge at the fast corner, so the sweep starts at
    # the first global code, whose window is dropped.
    set points [::dco::measure $header $netlist [file join $folder local] \
        [linsert $local 0 [lindex $global 0]]]
    set points [lrange $points 1 end]
    set local_fit [::dco::fit $points]
    return [dict create global $coarse_fit local $local_fit points $points]
}

# Model settling at N from a preset near lock

proc model_params {fit n rss_en folder name} {
    set params [dict create dir $folder name $name header $::env(SIGNOFF_HEADER) \
        vdd $::env(SIGNOFF_VDD) n $n rss_en $rss_en]
    foreach key {t0 tc tm tf td} { dict set params $key [dict get $fit $key] }
    return $params
}

# Transistor loop

proc transistor_settings {dir n} {
    global root
    return [dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) root $root \
        vdd $::env(SIGNOFF_VDD) tstep 1p maxstep 4p tref 4e-9 n $n rss_en 1 \
        vvp [file join $root build cosim sear_cosim.vvp] preset_file preset.txt state_file state.txt \
        wave_file wave.txt dco_en_at 0.2e-9]
}

proc preset_text {state} {
    set lines {}
    foreach key {coarse mid integ sd prbs} { lappend lines "$key [dict get $state $key]" }
    lappend lines "kp_shift 3" "ki_shift 6" "start 1"
    return "[join $lines \n]\n"
}

proc run_transistors {folder settings state} {
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nosdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]\n"
    write_text [file join $folder preset.txt] [preset_text $state]
    dict set settings code_bits [::model::bank_bits [dict get $state coarse] [dict get $state mid] \
        [dict get $state integ] [dict get $state sd]]
    write_text [file join $folder loop.sp] [::core::deck $settings]
    foreach file {wave.txt state.txt loop.log} { file delete -force [file join $folder $file] }
    set cpu [run_ngspice $folder loop.sp loop.log]
    set log [read_text [file join $folder loop.log]]
    set stop [dict get $settings tstop]
    # echo prints five digits, so the deck prints how far short of its stop time the run ended
    if {![regexp {stop_short_ps = ([-+0-9.eE]+)} $log -> short] || abs($short) > 0.01} {
        error "transistor run in $folder did not reach [format %.4g $stop] s"
    }
    if {[regexp -line {^.*sear_cosim: ERROR.*$} $log line]} { error $line }
    set wave [file join $folder wave.txt]
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    return [dict create cpu_s $cpu wave $wave \
        out [::measure::crossings $wave 1 $half rise] \
        fb [::measure::crossings $wave 3 $half rise] \
        ref [::measure::crossings $wave 5 $half rise] \
        states [::model::states [file join $folder state.txt]]]
}

# Mean of column (i(vdd)) between two times, trapezoidal
proc mean_current {file from to} {
    set current [::measure::column $file 7]
    set times [dict get $current times]
    set values [dict get $current values]
    set sum 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set a [expr {max($previous_time, $from)}]
            set b [expr {min($time, $to)}]
            set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($b - $a)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$sum / ($to - $from)}]
}

# Main

set mode [lindex $argv 0]
set cycles 24
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        --cycles { set cycles $value }
        default { error "unknown option $option" }
    }
}
if {$mode ni {model loop} || ![string is integer -strict $cycles] || $cycles < 4} {
    error "usage: loop.tcl model|loop ?--cycles N?"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    required $name
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set fref 250e6
set n 16

# blocks at the corner
set fit [fit_dco $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join $dir dco] [expr {$n * $fref}]]
set local [dict get $fit local]
note "DCO fit at $::env(SIGNOFF_CORNER): [dict map {key value} $local {format %.4g $value}]"
figure dco_fine_lsb_mhz [expr {[dict get $local tf] * ($n * $fref) ** 2 / 1e6}]
figure dco_fit_rms_fs [expr {[dict get $local rms] * 1e15}]

if {$mode eq "model"} {
    # settle at N = 14, 16 and 18, RSS on and off
    set worst_spur -1e9
    set worst_gain 1e9
    foreach ratio {14 16 18} {
        set spur($ratio) {}
        foreach rss {1 0} {
            set params [model_params $local $ratio $rss [file join $dir model n$ratio.rss$rss] settle]
            dict set params cycles 400
            set result [::model::run $params]
            set figures [::model::figures $result 200 20]
            set spur($ratio,$rss) [dict get $figures spur_dbc]
            figure model_spur_n${ratio}_rss${rss}_dbc $spur($ratio,$rss)
            figure model_tie_n${ratio}_rss${rss}_ps [expr {[dict get $figures tie_pp] * 1e12}]
            figure model_cpu_n${ratio}_rss${rss}_s [dict get $result cpu_s]
        }
        set worst_spur [expr {max($worst_spur, $spur($ratio,1))}]
        set worst_gain [expr {min($worst_gain, $spur($ratio,0) - $spur($ratio,1))}]
    }
    figure spur_dbc $worst_spur
    figure rss_gain_db $worst_gain

    # closed-loop bandwidth from a small sinusoidal reference phase modulation; the figure is the
    # ratio whose bandwidth lies closest to either end of the 2 to 5 MHz window
    set worst {}
    set worst_margin 1e9
    foreach ratio {14 16 18} {
        set params [model_params $local $ratio 1 [file join $dir model bandwidth$ratio] bandwidth]
        set band [::model::bandwidth $params {1e6 2e6 3e6 4e6 6e6 8e6} 2e-12]
        set value [expr {[dict get $band bandwidth] / 1e6}]
        figure model_bandwidth_n${ratio}_mhz $value
        set margin [expr {min($value - 2.0, 5.0 - $value)}]
        if {$margin < $worst_margin} {
            set worst_margin $margin
            set worst $value
        }
    }
    figure bandwidth_mhz $worst
    note "lock_time_us and rj_ps are not printed: the sequencer and the jitter budget are not built"
    exit 0
}

# Period of the code held during a preset, where the dither bit stays at its preset carry
proc held_period {params state} {
    set fine [expr {[dict get $state integ] >> 6}]
    set dither [lindex [::model::bank_bits [dict get $state coarse] [dict get $state mid] \
        [dict get $state integ] [dict get $state sd]] 22]
    return [::model::period $params [dict get $state coarse] [dict get $state mid] $fine $dither]
}

proc scaled {fit factor} {
    foreach key {t0 tc tm tf td} { dict set fit $key [expr {[dict get $fit $key] * $factor}] }
    return $fit
}

# The DCO runs slower in place than in its bench (code-line drive, leakage, step), so the model is
# scaled to the period measured on the whole transistor deck at the handed-over code. A settle that
# then moves to another band or mid code is calibrated again.
set settings [transistor_settings $dir $n]
dict set settings tstop 6.43e-9
dict set settings ref_delay 1.0e-9
dict set settings release_at 1e-6
set params [model_params $local $n 1 [file join $dir model settle0] settle]
dict set params cycles 300
set handover [::model::settled_state [::model::run $params] 280]
for {set attempt 1} {1} {incr attempt} {
    if {$attempt > 3} { error "the model's band did not settle after three calibrations" }
    set calibration [run_transistors [file join $dir calibration$attempt] $settings $handover]
    set outs [::measure::window [dict get $calibration out] 1.5e-9 6.43e-9]
    ::measure::require_edges $outs 8 "calibration period"
    set period [expr {([lindex $outs end] - [lindex $outs 0]) / ([llength $outs] - 1)}]
    set factor [expr {$period / [held_period $params $handover]}]
    figure calibration${attempt}_period_ps [expr {$period * 1e12}]
    figure calibration${attempt}_scale [expr {$factor}] %.5f
    figure calibration${attempt}_cpu_s [dict get $calibration cpu_s]
    set local [scaled $local $factor]
    set params [model_params $local $n 1 [file join $dir model settle$attempt] settle]
    dict set params cycles 300
    set settle [::model::run $params]
    set previous $handover
    set handover [::model::settled_state $settle 280]
    if {[dict get $handover coarse] == [dict get $previous coarse] &&
        [dict get $handover mid] == [dict get $previous mid]} break
}
note "model settled: coarse [dict get $handover coarse] mid [dict get $handover mid] integ [dict get $handover integ] sd [dict get $handover sd] prbs [dict get $handover prbs]"
set steady [::model::figures $settle 200 20]
figure model_tie_steady_pp_ps [expr {[dict get $steady tie_pp] * 1e12}]

# fb timing from the calibration, moved by the small period change to the final code
set fbs [dict get $calibration fb]
set refs [dict get $calibration ref]
if {[llength $fbs] < 1 || [llength $refs] < 1} { error "calibration run shows no fb or reference edge" }
set start_at [dict get $settings dco_en_at]
set elapsed_cycles [expr {([lindex $fbs end] - $start_at) / $period}]
set final_period [held_period $params $handover]
set fb_anchor [expr {[lindex $fbs end] + $elapsed_cycles * ($final_period - $period)}]
set ref_latency [expr {[lindex $refs 0] - 1.0e-9}]

# reference placed so that the first compared fb edge is 3 ps early
set error_start -3e-12
set tref [expr {1.0 / $fref}]
set k0 [expr {int(floor(($fb_anchor - $ref_latency - 0.5e-9) / $tref))}]
set ref_delay [expr {$fb_anchor - $error_start - $ref_latency - $k0 * $tref}]
set first_compared [expr {$ref_delay + $ref_latency + $k0 * $tref}]
dict set settings ref_delay $ref_delay
dict set settings release_at [expr {$first_compared + 2e-9}]
dict set settings tstop [expr {$first_compared + ($cycles + 0.5) * $tref}]
set loop [run_transistors [file join $dir transistors] $settings $handover]
set simulated [dict get $settings tstop]
figure transistor_cpu_s [dict get $loop cpu_s]
figure rate_ns_per_cpu_min [expr {$simulated * 1e9 / ([dict get $loop cpu_s] / 60.0)}]

# cycle by cycle: one fb edge a reference cycle, N output edges between fb edges, error fb - ref
set refs [::measure::window [dict get $loop ref] [expr {$first_compared - 0.1e-9}] $simulated]
set fbs [dict get $loop fb]
set outs [dict get $loop out]
set errors {}
set counts_ok 1
foreach ref [lrange $refs 0 end-1] next [lrange $refs 1 end] {
    set near [::measure::window $fbs [expr {$ref - 0.5 * $tref}] [expr {$ref + 0.5 * $tref}]]
    if {[llength $near] != 1} { set counts_ok 0; note "cycle at $ref s has [llength $near] fb edges"; continue }
    lappend errors [expr {[lindex $near 0] - $ref}]
}
foreach fb [lrange $fbs 0 end-1] fb_next [lrange $fbs 1 end] {
    if {$fb < $first_compared - 0.1e-9} continue
    set count [llength [::measure::window $outs $fb $fb_next]]
    if {$count != $n} { set counts_ok 0; note "fb cycle at $fb s holds $count output edges" }
}
set compared [llength $errors]
if {$compared < $cycles} { set counts_ok 0; note "only $compared compared cycles" }
set worst_late 0.0
foreach error [lrange $errors 10 end] { set worst_late [expr {max($worst_late, abs($error))}] }
set crossed 0
foreach error $errors { if {$error * $error_start < 0} { set crossed 1 } }
set locked [expr {$counts_ok && $worst_late <= 15e-12 && $crossed}]
figure first_error_ps [expr {[lindex $errors 0] * 1e12}]
figure worst_error_after_10_ps [expr {$worst_late * 1e12}]
figure error_crossed_zero $crossed %d
figure counts_ok $counts_ok %d
figure locked $locked %d
note "the lock flag of the logic is not built, so locked is read from the waveform alone"

# last 20 cycles: TIE, static phase error, power
set window_start [lindex $refs end-21]
set window_stop [lindex $refs end-1]
set tie [::measure::tie $outs $n $fref $window_start 20]
figure tie_pp_ps [expr {$tie * 1e12}]
set mean [::measure::static_phase_error $fbs $refs $window_start $window_stop]
figure static_phase_error_signed_ps [expr {$mean * 1e12}]
figure static_phase_error_ps [expr {abs($mean) * 1e12}]
set current [mean_current [dict get $loop wave] $window_start $window_stop]
figure power_mw [expr {-$current * $::env(SIGNOFF_VDD) * 1e3}]

# the model from exactly the transistor run's start and window
set params [model_params $local $n 1 [file join $dir model replay] replay]
foreach key {coarse mid integ sd prbs} { dict set params $key [dict get $handover $key] }
dict set params phase_error $error_start
dict set params cycles [expr {$cycles + 1}]
set replay [::model::run $params]
set replay_edges [::model::edges $replay]
set replay_refs [dict get $replay_edges ref]
set replay_tie [::measure::tie [dict get $replay_edges out] $n $fref [lindex $replay_refs end-21] 20]
figure model_tie_window_pp_ps [expr {$replay_tie * 1e12}]
figure model_tie_difference_ps [expr {abs($replay_tie - [dict get $steady tie_pp]) * 1e12}]

# phase error by cycle, transistors against the model from the same start
set replay_errors {}
foreach ref [lrange $replay_refs 0 end-1] {
    lappend replay_errors [expr {[::measure::nearest [dict get $replay_edges fb] $ref] - $ref}]
}
set lines [list "# cycle transistor_error_ps model_error_ps"]
set index 0
foreach error $errors {
    set model_error [lindex $replay_errors $index]
    if {$model_error eq ""} { set model_error NaN } else { set model_error [format %.4f [expr {$model_error * 1e12}]] }
    lappend lines "$index [format %.4f [expr {$error * 1e12}]] $model_error"
    incr index
}
write_text [file join $dir lock_transient.txt] "[join $lines \n]\n"
