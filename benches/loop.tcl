#!/usr/bin/env tclsh
# model and loop benches: the DCO measured at the corner, the model run from reset and settled,
# then the transistor loop started in lock from the model's settled state

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure dco dco_noise bands model core jitter event_loop} {
    source [file join $root scripts $library.tcl]
}

set fref 250e6
set tref [expr {1.0 / $fref}]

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

# Output edges' displacement from an ideal clock at N x fref, one "time displacement" line an edge in s
proc write_displacements {file edges n start stop} {
    lassign [::measure::displacements $edges [expr {$n * $::fref}] $start $stop] times values
    write_text $file "# time_s displacement_s\n[join [lmap t $times v $values {format "%.12e %.6e" $t $v}] \n]\n"
}

# Background jobs. A job writes its status and the shell's CPU times to NAME.done when it ends, so a
# long transistor run can report progress while it waits and other work can run beside it.
proc start_job {folder name command} {
    set done [file join $folder $name.done]
    file delete -force $done
    exec bash -c "cd [list $folder] && $command; echo status=\$? > [list $done.tmp];\
        times >> [list $done.tmp]; mv [list $done.tmp] [list $done]" &
}

# Waits for a job and returns its CPU seconds, its children's included; report is called once a minute
proc finish_job {folder name {report {}}} {
    set done [file join $folder $name.done]
    set reported [clock seconds]
    while {![file exists $done]} {
        after 1000
        if {$report ne "" && [clock seconds] - $reported >= 60} {
            set reported [clock seconds]
            {*}$report
        }
    }
    set output [read_text $done]
    if {![regexp {status=(\d+)} $output -> status] || $status != 0} {
        error "$name failed in $folder"
    }
    set children [lindex [split [string trim $output] \n] end]
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} $children -> um us sm ss]} {
        error "no CPU time in '$children'"
    }
    return [expr {60*$um + $us + 60*$sm + $ss}]
}

# Runs ngspice and reports the simulated time on stderr once a minute, so that a long transistor run
# shows progress; the figures on stdout are untouched.
proc run_ngspice {folder deck log {stop {}}} {
    start_job $folder $deck "ngspice -b [list $deck] > [list $log] 2>&1"
    if {[catch {finish_job $folder $deck [list progress $folder $deck [file join $folder $log] $stop]} message]} {
        error "$message, see $log"
    }
    return $message
}

proc progress {folder deck log stop} {
    set reached ""
    if {[file exists $log]} {
        set handle [open $log]
        seek $handle [expr {max(0, [file size $log] - 4096)}]
        set tail [read $handle]
        close $handle
        foreach {-> value} [regexp -all -inline {Reference value :\s+(\S+)} $tail] { set reached $value }
    }
    set where [file tail $folder]/$deck
    if {$reached eq "" || ![string is double -strict $reached]} {
        puts stderr "# $where: running, no simulated time reported yet"
    } elseif {$stop ne ""} {
        puts stderr [format "# %s: %.2f of %.2f ns simulated" $where [expr {$reached * 1e9}] [expr {$stop * 1e9}]]
    } else {
        puts stderr [format "# %s: %.2f ns simulated" $where [expr {$reached * 1e9}]]
    }
}

# Model runs report their progress as they finish
proc model_run {params} {
    set result [::model::run $params]
    puts stderr [format "# model %s/%s: %d cycles, %.0f CPU s" [file tail [dict get $result dir]] \
        [dict get $result name] [dict get $result cycles] [dict get $result cpu_s]]
    incr ::model_cpu [expr {round([dict get $result cpu_s])}]
    return $result
}
set model_cpu 0

# DCO law at the corner

proc code {pvt coarse mid fine {dither 0}} {
    return [dict create pvt $pvt coarse $coarse mid $mid fine $fine dither $dither]
}

# The codes run as two sweeps at once, the first half and the second, each in a folder of its own; the
# results come back in the order of the codes. The transistor benches wait on these sweeps before their
# long runs, so splitting them shortens the benches, not their CPU time. start_codes returns the two runs, with
# the corner's header unless another is given, and finish_codes waits for them.
proc start_codes {folder codes lengths {settle auto} args} {
    set header $::env(SIGNOFF_HEADER)
    if {[dict exists $args -header]} {
        set header [dict get $args -header]
        set args [dict remove $args -header]
    }
    if {[llength $lengths] == 1} { set lengths [lrepeat [llength $codes] $lengths] }
    set half [expr {([llength $codes] + 1) / 2}]
    set runs {}
    foreach part {a b} first [list 0 $half] last [list [expr {$half - 1}] end] {
        set these [lrange $codes $first $last]
        set settles [expr {$settle eq "auto" ? [::dco::settles $these] : [lrepeat [llength $these] $settle]}]
        lappend runs [::dco::start $header $::env(SIGNOFF_NETLIST) [file join $folder $part] $these \
            -window [lmap settle $settles length [lrange $lengths $first $last] {expr {$settle + $length}}] \
            -settle $settles {*}$args]
    }
    return $runs
}

proc finish_codes {runs} {
    return [concat {*}[lmap run $runs {::dco::finish $run}]]
}

proc measure_codes {folder codes lengths {settle auto} args} {
    return [finish_codes [start_codes $folder $codes $lengths $settle {*}$args]]
}

# Codes with the frequency expected at them from the slow corner's range, and their windows sized from it and
# the wire scale, which hold at every corner and temperature
proc expecting {codes} {
    return [lmap code $codes {dict set code expected [::dco::expected_frequency $code]}]
}

proc slow_lengths {codes} {
    return [lmap code $codes {::dco::window_length [dict get $code expected]}]
}

# Ends of the coarse range at every PVT setting; each setting's period scale against setting 0. In this order
# the two halves take about the same time.
proc setting_codes {} {
    set codes {}
    foreach pvt {0 3 4 7 1 2 5 6} { lappend codes [code $pvt 15 7 64] [code $pvt 0 0 0] }
    return [expecting $codes]
}

proc setting_sweep {folder} {
    set codes [setting_codes]
    return [setting_result [measure_codes $folder $codes [slow_lengths $codes] auto -step 4e-12]]
}

proc setting_result {results} {
    set ranges {}
    foreach {low high} $results {
        dict set ranges [dict get $low code pvt] \
            [dict create f_low [dict get $low frequency] f_high [dict get $high frequency]]
    }
    set scales [lmap pvt {0 1 2 3 4 5 6 7} {dict get [::dco::pvt_scale $results 0] $pvt scale}]
    return [dict create ranges $ranges scales $scales]
}

# Law over the whole coarse range at one setting, for the searches
proc band_codes {pvt} {
    set codes {}
    foreach coarse {0 5 10 15} { lappend codes [code $pvt $coarse 4 32] }
    # the dither point follows the code it differs from by the dither alone
    lappend codes [code $pvt 8 0 32] [code $pvt 8 7 32] [code $pvt 8 4 0] [code $pvt 8 4 64] \
        [code $pvt 8 4 32] [code $pvt 8 4 32 1]
    return $codes
}

proc band_fit {folder pvt} {
    return [with_dither [measure_codes $folder [band_codes $pvt] 0.85e-9 auto -step 4e-12]]
}

# Law around one code, for the loop's gain; 2 ps steps, as the gains are small differences. The fine
# units' control nodes settle through their transmission gates, so every window waits 0.45 ns, and the
# dither point follows the code it differs from by the dither alone: after a 16-unit step and 0.25 ns
# the dither read 1.9 fine LSB against 1.0 measured after a one-unit step.
proc local_fit {folder pvt coarse mid} {
    set c_next [expr {$coarse < 15 ? $coarse + 1 : $coarse - 1}]
    set m_next [expr {$mid < 7 ? $mid + 1 : $mid - 1}]
    set codes [list [code $pvt $coarse $mid 32] [code $pvt $coarse $mid 32 1] [code $pvt $coarse $mid 16] \
        [code $pvt $coarse $mid 48] [code $pvt $coarse $m_next 32] [code $pvt $c_next $mid 32]]
    set points [measure_codes $folder $codes 1.2e-9 0.45e-9 -step 2e-12]
    set fit [with_dither $points]
    dict set fit tf_uncertainty [::dco::fine_gain_uncertainty $points]
    return $fit
}

# Fine and dither gains around the code where the sequencer settled, for the model bench's loop in use: the
# band and mid steps come from the law over the coarse range at its own setting, since the loop in use holds
# its band and seldom hands over a mid step, and t0 puts the law through the settled code at fine 32.
proc fine_fit {folder global scales pvt coarse mid} {
    set codes [list [code $pvt $coarse $mid 32] [code $pvt $coarse $mid 32 1] [code $pvt $coarse $mid 16] \
        [code $pvt $coarse $mid 48]]
    set points [measure_codes $folder $codes 1.2e-9 0.45e-9 -step 2e-12]
    set periods [lmap point $points {dict get $point period}]
    lassign $periods base dither low high
    set ratio [expr {[lindex $scales $pvt] / [lindex $scales [dict get $global pvt]]}]
    set tf [expr {($high - $low) / 32.0}]
    set fit [dict create pvt $pvt tc [expr {[dict get $global tc] * $ratio}] tm [expr {[dict get $global tm] * $ratio}] \
        tf $tf td [expr {$dither - $base}]]
    dict set fit t0 [expr {$base - [dict get $fit tc] * $coarse - [dict get $fit tm] * $mid - 32 * $tf}]
    dict set fit tf_uncertainty [::dco::fine_gain_uncertainty $points]
    return $fit
}

# Fit with the dither gain taken from the one pair of codes that differ by the dither alone. In the
# least-squares fit the dither point is the only one with the dither on, so td would also take up the
# law's residual at that code: 1.8 fine LSB at tt, against 1.0 from the pair.
proc with_dither {points} {
    set fit [::dco::fit $points]
    set index [lsearch -exact [lmap point $points {dict get $point code dither}] 1]
    if {$index < 1} { error "no dither point after its pair" }
    set on [lindex $points $index]
    set off [lindex $points [expr {$index - 1}]]
    set fields {pvt coarse mid fine}
    if {[dict get $on code dither] != 1 || [dict get $off code dither] != 0
        || [lmap key $fields {dict get $on code $key}] ne [lmap key $fields {dict get $off code $key}]} {
        error "the dither point does not follow the code it differs from"
    }
    dict set fit td [expr {[dict get $on period] - [dict get $off period]}]
    return $fit
}

# Detector offset and fb/fb_b skew on transistors at the corner, from the bbpd bench's own bisection,
# run beside the DCO sweeps
proc start_offset {folder} {
    file mkdir $folder
    start_job $folder offset "SIGNOFF_DIR=[list $folder] tclsh [list [file join $::root benches bbpd.tcl]]\
        --offset-only 1 > offset.log 2>&1"
}

proc finish_offset {folder} {
    if {[catch {finish_job $folder offset} cpu]} { error "$cpu, see [file join $folder offset.log]" }
    set figures [::measure::printed [read_text [file join $folder offset.log]] {offset_ps fb_skew_ps}]
    return [dict create offset [expr {[dict get $figures offset_ps] * 1e-12}] \
        skew [expr {[dict get $figures fb_skew_ps] * 1e-12}] cpu_s $cpu]
}

# The model's detector takes the offset. It has no fb_b input, and the offset run drives the detector
# through the divider's two flops, so the skew is already in it.
proc detector {} {
    set measured [finish_offset [file join $::dir bbpd]]
    dict set ::blocks bbpd_offset [dict get $measured offset]
    set ::offset_cpu [dict get $measured cpu_s]
    figure bbpd_offset_ps [expr {[dict get $::blocks bbpd_offset] * 1e12}] %.3f
    figure fb_skew_ps [expr {[dict get $measured skew] * 1e12}] %.2f
    figure bbpd_offset_cpu_min [expr {$::offset_cpu / 60.0}]
}

# Block figures that every model run takes: the defaults of the model until the benches measure them
set blocks {bbpd_offset 0.0}

# Model law from a fit at its setting and the setting scales against setting 0
proc law {fit scales} {
    set reference [lindex $scales [dict get $fit pvt]]
    set law [dict create scales [lmap scale $scales {expr {$scale / $reference}}]]
    foreach key {t0 tc tm tf td} { dict set law $key [dict get $fit $key] }
    return $law
}

proc model_params {law n folder name args} {
    set params [dict merge [dict create dir $folder name $name header $::env(SIGNOFF_HEADER) \
        vdd $::env(SIGNOFF_VDD) n $n rss_en $::rss_en {*}$::blocks] $law]
    return [dict merge $params $args]
}

# Integrator that puts the law at N x fref at a given setting, band and mid code
proc fine_for {law n pvt coarse mid} {
    set params [::model::merge [dict merge $law [dict create n $n]]]
    set unit [expr {[lindex [dict get $params scales] $pvt] * [dict get $params tf]}]
    return [expr {($::tref / $n - [::model::period $params $pvt $coarse $mid 0]) / $unit}]
}

proc integrator_for {law n pvt coarse mid} {
    set fine [fine_for $law $n $pvt $coarse $mid]
    if {$fine < 2 || $fine > 62} {
        error "the local law puts N = $n at fine [format %.1f $fine], outside the fine range"
    }
    return [expr {int(round($fine * 64))}]
}

# Logic rows of a model run from reset: the code it settled at and the time lock first rose
proc from_reset {result} {
    set rows [::model::states [dict get $result state]]
    set locked_at ""
    foreach row $rows {
        if {$locked_at eq "" && [dict get $row lock]} { set locked_at [expr {[dict get $row time_ps] * 1e-12}] }
    }
    set last [lindex $rows end]
    if {![dict get $last lock]} { set locked_at "" }
    return [dict create locked_at $locked_at pvt [dict get $last pvt] coarse [dict get $last coarse] \
        mid [dict get $last mid] fine [dict get $last fine] integ [dict get $last integ] \
        state [dict get $last state] cal_fail [dict get $last cal_fail]]
}

# Transistor runs

proc transistor_settings {dir n} {
    global root
    return [dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) root $root \
        vdd $::env(SIGNOFF_VDD) tstep 1p maxstep $::maxstep tref $::tref n $n \
        vvp [::model::logic_image] preset_file preset.txt state_file state.txt \
        wave_file wave.txt dco_en_at 0.2e-9]
}

proc start_text {state law n} {
    set lines [list "mode state" "ndiv $n" "rss_en $::rss_en" \
        "midstep [expr {round(8.0 * [dict get $law tm] / [dict get $law tf])}]" \
        "bandstep [::model::bandstep {*}[lmap key {tc tm tf} {dict get $law $key}]]"]
    foreach key {pvt coarse mid integ sd prbs} { lappend lines "$key [dict get $state $key]" }
    dict for {key value} $::gains { lappend lines "$key $value" }
    return "[join $lines \n]\n"
}

proc run_transistors {folder settings state law} {
    file mkdir $folder
    ::model::build
    ::model::link_logic $folder
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nosdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]\nosdi\
        [file join $::root build model step_pacer.osdi]\nosdi [file join $::root build model refclk.osdi]\n"
    write_text [file join $folder preset.txt] [start_text $state $law [dict get $settings n]]
    dict set settings code_bits [::model::bank_bits [dict get $state pvt] [dict get $state coarse] \
        [dict get $state mid] [dict get $state integ] [dict get $state sd]]
    dict set settings held_stop 150e-12
    dict set settings held_file held.ic
    dict set settings start_file start.ic
    foreach file {wave.txt state.txt loop.log held.ic start.ic held.log} {
        file delete -force [file join $folder $file]
    }

    # held state first, then the run from its node voltages
    write_text [file join $folder held.sp] [::core::deck $settings held]
    set cpu [run_ngspice $folder held.sp held.log]
    if {![regexp {stop_short_ps = ([-+0-9.eE]+)} [read_text [file join $folder held.log]] -> short]
        || abs($short) > 0.01} {
        error "held start in $folder did not reach its stop time"
    }
    ::core::start_conditions [file join $folder held.ic] [file join $folder start.ic]
    write_text [file join $folder loop.sp] [::core::deck $settings]
    set stop [dict get $settings tstop]
    set cpu [expr {$cpu + [run_ngspice $folder loop.sp loop.log $stop]}]
    set log [read_text [file join $folder loop.log]]
    # echo prints five digits, so the deck prints how far short of its stop time the run ended
    if {![regexp {stop_short_ps = ([-+0-9.eE]+)} $log -> short] || abs($short) > 0.01} {
        error "transistor run in $folder did not reach [format %.4g $stop] s"
    }
    if {[regexp -line {^.*sear_cosim: ERROR.*$} $log line]} { error $line }
    set wave [file join $folder wave.txt]
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    # the probes follow the five fixed columns, rising edges of each
    set probes {}
    if {[dict exists $settings probes]} {
        foreach node [dict get $settings probes] column [lsearch -all [dict get $settings probes] *] {
            dict set probes $node [::measure::crossings $wave [expr {11 + 2 * $column}] $half rise]
        }
    }
    return [dict create cpu_s $cpu wave $wave probes $probes \
        out [::measure::crossings $wave 1 $half rise] \
        fb [::measure::crossings $wave 3 $half rise] \
        ref [::measure::crossings $wave 5 $half rise] \
        rss_clock [::measure::crossings $wave 9 $half rise] \
        states [::model::states [file join $folder state.txt]]]
}

# Period of the code the logic holds while the start file is loaded, dither at its carry
proc held_period {params state} {
    set bits [::model::bank_bits [dict get $state pvt] [dict get $state coarse] [dict get $state mid] \
        [dict get $state integ] [dict get $state sd]]
    return [::model::period $params [dict get $state pvt] [dict get $state coarse] [dict get $state mid] \
        [expr {[dict get $state integ] >> 6}] [lindex $bits end]]
}

# In-place calibration and block delays. The DCO in the whole deck runs at another period than in its bench
# (code-line drive, switching at the update instants, the time step), so the logic holds the handed-over code
# with the loop open and the period is measured over one reference cycle. Each change of the time step between
# 2 ps and the paced 1 ps around the reference edges moves the ring's phase by about 0.2 ps, so the mean is taken
# over exactly one reference cycle, the first once the ring has settled from its start at 0.2 ns. Edges cut
# elsewhere put the mean 0.2 LSB off with 4 ps steps.
#
# The bench then drives the next empty row of the fine array from 0 to 1 at 4.5 ns, after the code registers'
# clock of the reference edge at 1.6 ns and before that of the edge at 5.6 ns, and measures the period again
# over half a reference cycle 0.45 ns after the registers take it: the eight units' step is the fine gain in
# place. The same run gives the block delays the model takes: fb after the divider's clock ph_d and after the
# output ph0, the registers' clock rm_clk after the ideal ring phase ph3 that the RSS chain runs on (its
# buffers included), and the new row line after rm_clk.
#
# The model bench needs the delays and the ring's phase steps at every event, so its run keeps a 1 ps step
# throughout and holds three register clocks: the first takes the flipped row, the second no change and the
# third a flipped dither.
set calibration_ref 1.6e-9
set calibration_start 1.5e-9
set flip_at 4.5e-9
set fine_settle 0.45e-9
set dither_settle 0.25e-9
set event_settle 0.1e-9

# RSS copy that clocks the code registers while the logic holds a state: the PRBS's three low bits, the
# all-zero state loading the seed
proc held_copy {state} {
    set prbs [dict get $state prbs]
    if {$prbs == 0} { set prbs 127 }
    return [expr {$prbs & 7}]
}

# Latest time of the registers' clock after a reference edge: the first flop's wait of up to one ph_s period,
# the copy's periods and the mux
proc clock_bound {n copy} {
    return [expr {($copy + 2.0) / $n * $::tref}]
}

proc calibrate {folder settings state law {delays_only 0}} {
    global tref calibration_ref calibration_start flip_at fine_settle dither_settle event_settle
    set n [dict get $settings n]
    if {$n % 2} { error "the calibration's half-cycle window needs an even N, not $n" }
    set row [expr {[dict get $state integ] >> 9}]
    if {$row > 7} { error "the held code fills every row of the fine array" }
    set copy [held_copy $state]
    set bound [clock_bound $n $copy]
    set probes [list xcore.ph_d xcore.rm_clk xcore.row$row]

    if {$delays_only} {
        set flip [expr {$calibration_start - 0.5e-9}]
        set latest [expr {$calibration_ref + $bound}]
        set dither [lindex [::model::bank_bits [dict get $state pvt] [dict get $state coarse] [dict get $state mid] \
            [dict get $state integ] [dict get $state sd]] end]
        set dither_at [expr {$calibration_ref + $tref + $bound + 0.05e-9}]
        set stop [expr {$calibration_ref + 2 * $tref + $bound + $dither_settle + 3.0 / $n * $tref}]
        dict set settings flips [list [list row$row 0 1 $flip] [list dither $dither [expr {!$dither}] $dither_at]]
        dict set settings maxstep 1p
        lappend probes xcore.dither
    } else {
        set flip $flip_at
        set latest [expr {$calibration_ref + $tref + $bound}]
        set stop [expr {$latest + $fine_settle + ($n / 2 + 1.0) / $n * $tref + 0.1e-9}]
        dict set settings flips [list [list row$row 0 1 $flip]]
    }
    dict set settings ref_delay $calibration_ref
    dict set settings release_at 1e-6
    dict set settings probes $probes
    dict set settings tstop $stop
    set run [run_transistors $folder $settings $state $law]
    set outs [dict get $run out]
    set rm_clocks [dict get $run probes xcore.rm_clk]

    set first [::measure::window $outs $calibration_start $stop]
    ::measure::require_edges $first [expr {$n + 1}] "calibration period"
    set first [lrange $first 0 $n]
    set period [expr {([lindex $first end] - [lindex $first 0]) / $n}]
    set taken [::measure::first_after $rm_clocks $flip]
    set earliest [expr {$delays_only ? $calibration_ref : [lindex $first end]}]
    if {$taken < $earliest || $taken > $latest} {
        error "the flipped row reached the registers at [format %.4g $taken] s, outside the calibration's place for it"
    }

    set window [list $calibration_start $stop]
    set longest [expr {0.9 * $period}]
    set delays [dict create \
        divider [::measure::lag [dict get $run probes xcore.ph_d] [dict get $run fb] {*}$window $longest 2e-12] \
        t_div [::measure::lag $outs [dict get $run fb] {*}$window $longest 2e-12] \
        t_rm [::measure::lag [::measure::ring_phase $outs 3 $period] $rm_clocks {*}$window $longest 2e-12] \
        t_reg [::measure::lag $rm_clocks [dict get $run probes xcore.row$row] $flip $stop $longest 1e-12]]
    set result [dict create delays $delays cpu_s [dict get $run cpu_s] simulated $stop copy $copy]
    if {$delays_only} {
        set wave [dict get $run wave]
        set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
        set switch_row [dict get $run probes xcore.row$row]
        set switch_dither [::measure::crossings $wave [expr {11 + 2 * 3}] $half [expr {$dither ? "fall" : "rise"}]]
        if {[llength $switch_row] != 1 || [llength $switch_dither] != 1} {
            error "the flipped row and dither lines switched [llength $switch_row] and [llength $switch_dither] times, not once each"
        }
        set events {}
        foreach {type times} [list ref_rise [dict get $run ref] ref_fall [::measure::crossings $wave 5 $half fall] \
                fb_rise [dict get $run fb] fb_fall [::measure::crossings $wave 3 $half fall] clk $rm_clocks \
                row $switch_row dither $switch_dither] {
            foreach time $times { lappend events [list $type $time] }
        }
        dict set result disturbances [disturbances $outs $events [list $switch_row $switch_dither] \
            [expr {$dither ? -1 : 1}]]
        return $result
    }

    set half [expr {$n / 2}]
    set second [::measure::window $outs [expr {$taken + $fine_settle}] $stop]
    ::measure::require_edges $second [expr {$half + 1}] "calibration period after the flip"
    set second [lrange $second 0 $half]
    set flipped [expr {([lindex $second end] - [lindex $second 0]) / $half}]
    return [dict merge $result [dict create period $period unit [expr {($flipped - $period) / 8.0}] \
        fbs [::measure::window [dict get $run fb] $calibration_start $taken] refs [dict get $run ref]]]
}

# The ring's phase steps at each event of the calibration, from the output edges once the ring has settled:
# the reference's and the divider's edges (together, where no output edge falls between them), the registers'
# clock, the row of eight units switched on and the dither switched by sign (+1 on, -1 off). Returns the steps
# the model takes, positive when the edges come later: rise and fall at the reference's edges, clock at each
# register clock, unit for each fine unit switched on and dither for the dither unit switched on, with their
# uncertainties.
proc disturbances {outs events switches sign} {
    global calibration_start fine_settle dither_settle event_settle
    set edges [::measure::window $outs [expr {$calibration_start - 0.5e-9}] [expr {[lindex $outs end] + 1e-15}]]
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set settle [dict create default $event_settle row $fine_settle dither $dither_settle]
    set kept {}
    foreach event $events {
        lassign $event type time
        set wait [expr {[dict exists $settle $type] ? [dict get $settle $type] : $event_settle}]
        if {$time > $first && $time + $wait < $last} { lappend kept $event }
    }
    set fit [::measure::event_steps $edges $kept $switches $settle]
    set groups {rise {ref_rise fb_rise} fall {ref_fall fb_fall} clock clk unit row dither dither}
    set steps [dict create]
    dict for {name members} $groups {
        set value 0.0
        set variance 0.0
        set found {}
        dict for {measured pair} [dict get $fit steps] {
            set parts [split $measured +]
            set inside [llength [lmap part $parts {expr {$part in $members ? 1 : [continue]}}]]
            if {$inside == 0} continue
            if {$inside < [llength $parts]} { error "the calibration cannot tell the $measured steps apart" }
            lassign $pair step uncertainty
            set value [expr {$value + $step}]
            set variance [expr {$variance + $uncertainty ** 2}]
            lappend found {*}$parts
        }
        foreach member $members {
            if {$member ni $found} { error "the calibration shows no $member step" }
        }
        dict set steps $name [list $value [expr {sqrt($variance)}]]
    }
    lassign [dict get $steps unit] step uncertainty
    dict set steps unit [list [expr {$step / 8.0}] [expr {$uncertainty / 8.0}]]
    lassign [dict get $steps dither] step uncertainty
    dict set steps dither [list [expr {$step * $sign}] $uncertainty]
    return [dict create steps $steps rms [dict get $fit rms] kept [dict get $fit kept] measured [dict get $fit steps]]
}

# Simulated ns of the whole deck a CPU minute in a calibration run
proc calibration_rate {calibration} {
    figure calibration_ns [expr {[dict get $calibration simulated] * 1e9}] %.2f
    figure calibration_rate_ns_per_cpu_min [expr {[dict get $calibration simulated] * 1e9 / ([dict get $calibration cpu_s] / 60.0)}] %.3f
}

# The model's block figures from a calibration. The core's divider runs on ph1 through a lighter buffer than
# the output's, so its fb comes under 10 ps after the ideal ph1 at tt; the model clocks its divider on ph0 with
# fb's whole delay from the output. The RSS chain runs on ph3, as in the core, the chain's flops at their
# 20 ps and the mux with the rest of the delay to rm_clk.
proc block_figures {calibration} {
    set delays [dict get $calibration delays]
    set t_cq [dict get [::model::defaults] t_cq]
    set t_mux [expr {[dict get $delays t_rm] - $t_cq}]
    if {$t_mux < 4e-12} { error "rm_clk comes [format %.3g [dict get $delays t_rm]] s after ph3, under the model's flop and mux" }
    foreach key {t_div t_reg} {
        if {[dict get $delays $key] < 8e-12} { error "$key of [dict get $delays $key] s is under the model's bridges" }
    }
    figure divider_delay_ps [expr {[dict get $delays divider] * 1e12}] %.2f
    figure fb_after_output_ps [expr {[dict get $delays t_div] * 1e12}] %.2f
    figure rm_clk_delay_ps [expr {[dict get $delays t_rm] * 1e12}] %.2f
    figure code_reg_delay_ps [expr {[dict get $delays t_reg] * 1e12}] %.2f
    return [dict create ph_div 0 ph_rss 3 t_div [dict get $delays t_div] t_mux $t_mux t_reg [dict get $delays t_reg]]
}

# The ring's phase steps that every model run takes from the calibration, printed in fs with their
# uncertainties
proc step_figures {calibration} {
    set found [dict get $calibration disturbances]
    note "ring phase steps fitted to [dict get $found kept] output edges, residual\
        [format %.2f [expr {[dict get $found rms] * 1e15}]] fs rms, registers clocked by RSS copy\
        [dict get $calibration copy]: [join [lmap {name pair} [dict get $found measured] {
            format "%s %.2f (%.2f) fs" $name [expr {[lindex $pair 0] * 1e15}] [expr {[lindex $pair 1] * 1e15}]
        }] {, }]"
    set params {}
    foreach {name key} {rise step_rise fall step_fall clock step_clock unit step_unit dither step_dither} {
        lassign [dict get $found steps $name] step uncertainty
        figure ${key}_fs [expr {$step * 1e15}] %.3f
        figure ${key}_uncertainty_fs [expr {$uncertainty * 1e15}] %.3f
        dict set params $key $step
    }
    return $params
}

# Temperature drift

set temperature_ends {-40 125}
set drift_ramp 1000000
set drift_hold 2500

# The corner's header at another temperature
proc header_at {temperature folder} {
    set text [read_text $::env(SIGNOFF_HEADER)]
    if {[regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $temperature" text] != 1} {
        error "the corner header holds no single .temp line"
    }
    file mkdir $folder
    set file [file join $folder header.spice]
    write_text $file $text
    return $file
}

# Laws over the coarse range at the ends of the temperature range that the corner's own law does not stand for,
# with every setting's scale, fitted as the corner's own at its setting for N = 16. Their sweeps run beside the
# model runs, which shortens the bench, not its CPU time, and finish_laws waits for them.
set drift_started {}
proc start_laws {folder setting} {
    foreach temperature $::temperature_ends {
        if {$temperature == $::env(SIGNOFF_TEMP)} continue
        set where [file join $folder t$temperature]
        set header [header_at $temperature $where]
        set settings [setting_codes]
        set bands [expecting [band_codes $setting]]
        dict set ::drift_started $temperature [dict create setting $setting \
            settings [start_codes [file join $where settings] $settings [slow_lengths $settings] auto \
                -step 4e-12 -header $header] \
            bands [start_codes [file join $where bands] $bands [slow_lengths $bands] auto -step 4e-12 \
                -header $header]]
    }
}

proc finish_laws {corner_law} {
    set laws {}
    foreach temperature $::temperature_ends name {cold hot} {
        if {![dict exists $::drift_started $temperature]} {
            dict set laws $name $corner_law
            continue
        }
        set runs [dict get $::drift_started $temperature]
        set sweep [setting_result [finish_codes [dict get $runs settings]]]
        set law [law [with_dither [finish_codes [dict get $runs bands]]] [dict get $sweep scales]]
        note "DCO law at $temperature degC, setting [dict get $runs setting]: [dict map {key value} $law {
            expr {$key eq "scales" ? [lmap x $value {format %.4f $x}] : [format %.4g $value]}}]"
        dict set laws $name $law
    }
    set ::drift_started {}
    return $laws
}

proc law_line {name law} {
    return "law $name [join [lmap key {t0 tc tm tf td} {format %.6e [dict get $law $key]}]]\
        [join [lmap scale [dict get $law scales] {format %.6f $scale}]]"
}

# Runs the drift cases at N = 14 to 18 both ways on the laws at the two ends and prints their figures
proc temperature_drift {folder laws jitter} {
    global temperature_ends drift_ramp drift_hold
    file mkdir $folder
    set span [expr {[lindex $temperature_ends 1] - [lindex $temperature_ends 0]}]
    set lines [list "# generated by benches/loop.tcl (model bench, temperature drift) at $::env(SIGNOFF_CORNER)"]
    dict for {name law} $laws { lappend lines [law_line $name $law] }
    lappend lines [format "jitter %.6e" $jitter]
    set names {}
    foreach n {14 15 16 17 18} {
        foreach way {warming cooling} from {cold hot} to {hot cold} seed {1 2} {
            lappend lines "case n${n}_$way $n $from $to $drift_ramp $drift_hold [expr {100 * $n + $seed}]"
            lappend names n${n}_$way
        }
    }
    write_text [file join $folder cases.txt] "[join $lines \n]\n"

    set binary [::event_loop::build [file join $::root rtl] $folder]
    set log [::event_loop::timed $folder prlimit --cpu=3600 $binary --temperature [file join $folder cases.txt]]
    write_text [file join $folder drift.log] $log
    if {[catch {::event_loop::drift_results $log $names $span} results]} {
        error "$results, see [file join $folder drift.log]"
    }
    dict for {name result} [dict get $results cases] {
        note "$name: [dict get $result line]"
        figure drift_${name}_losses [dict get $result losses] %d
        if {[dict get $result first_loss_degc] ne ""} {
            figure drift_${name}_first_loss_degc [dict get $result first_loss_degc] %.1f
        }
        figure drift_${name}_band_steps [dict get $result band_steps] %d
    }
    figure drift_lock_losses [dict get $results total] %d
    figure drift_reach_degc [dict get $results reach_degc] %.1f
    figure drift_worst_error_ps [dict get $results worst_error_ps] %.2f
    return [dict get $results total]
}

# Main

set mode [lindex $argv 0]
set cycles 20
set rss_en 1
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        --cycles { set cycles $value }
        --rss { set rss_en $value }
        default { error "unknown option $option" }
    }
}
if {$mode ni {model loop step} || ![string is integer -strict $cycles] || $cycles < 20 || $rss_en ni {0 1}} {
    error "usage: loop.tcl model|loop|step ?--cycles N? ?--rss 0|1? (N at least 20)"
}

# The step bench runs at Kp 1 and Ki 1/8 LSB, one cycle before a 20 ps reference step and 24 after it,
# which take the response through its zero crossing (17 cycles after the step at tt) and most of its
# overshoot (peak 27 after). Both runs hold the logic at the handed-over state until the step's decision is
# the first one taken. A decision near zero error goes either way in either run, and each one that differs
# leaves the two integrators 1/8 LSB apart for the rest of the response, a slope of about 0.1 ps a cycle.
# The transistor run ends just past the last compared edge, as no figure reads a cycle after it.
set gains {kp_shift 3 ki_shift 6}
set step_lead 1
set step_cycles 24
set step_size 20e-12
if {$mode eq "step"} {
    set gains {kp_shift 0 ki_shift 3}
    set cycles [expr {$step_lead + $step_cycles}]
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP PDK_ROOT} {
    required $name
}

# Maximum time step outside the paced windows. With 4 ps the transistor error at tt moved by up to 0.87 ps
# in a cycle against 2 ps, the period in place ran 0.12% long, and fast runs stopped at 23 and 26 ns; with
# 2.5 ps the calibration in place stopped on a time step too small at fast and slow (doc/notes/loop-step-size.md).
# SEAR_MAXSTEP sets another step for runs outside CI.
set maxstep 2p
if {[info exists env(SEAR_MAXSTEP)]} { set maxstep $env(SEAR_MAXSTEP) }
set dir [file normalize $::env(SIGNOFF_DIR)]
set started [clock milliseconds]

# blocks at the corner; the model bench measures the detector's offset later, beside the core in place
set offset_cpu 0.0
if {$mode ne "model"} { start_offset [file join $dir bbpd] }
set sweep [setting_sweep [file join $dir dco settings]]
set ranges [dict get $sweep ranges]
lassign [::bands::nearest_setting $ranges [expr {16 * $fref}]] setting16
figure pvt_ratio [expr {[lindex [dict get $sweep scales] 0] / [lindex [dict get $sweep scales] 7]}]

# From reset through the sequencer; the DCO starts at two phases against the reference. The run
# ends 5 us after the reset, the specification's lock time, or 100 cycles after lock first rises, when the
# sequencer has settled; a lock that has dropped by then reads as none.
set reset_cycles 1250
set spur_settle 60
set spur_cycles 254
proc reset_run {law n phase folder} {
    set params [model_params $law $n $folder reset start reset cycles $::reset_cycles dco_phase $phase \
        after_lock 100]
    return [from_reset [model_run $params]]
}

# CPU minutes by part: the model runs, the DCO sweeps, and with the detector's offset and the core's transistor
# runs the whole bench
proc cpu_figures {{transistors {}}} {
    if {$transistors eq ""} {
        set transistors [expr {[info exists ::calibration] ? [dict get $::calibration cpu_s] : 0.0}]
    }
    figure model_cpu_min [expr {$::model_cpu / 60.0}]
    figure dco_cpu_min [expr {$::dco::cpu_seconds / 60.0}]
    set drift $::event_loop::cpu_seconds
    if {$drift > 0} { figure drift_cpu_min [expr {$drift / 60.0}] }
    figure bench_cpu_min [expr {($::model_cpu + $::dco::cpu_seconds + $::offset_cpu + $transistors + $drift) / 60.0}]
}

# A run from reset that does not lock stops the bench with the figures it has: the figures after it need a
# settled loop at every N, and a fault that stops the lock then costs the bench's head alone.
proc stop_unlocked {run n phase} {
    note "N = $n, start phase $phase: no lock in $::reset_cycles cycles (sequencer state [dict get $run state],\
        cal_fail [dict get $run cal_fail]); the bench stops here, and lock_time_us, the noise and the\
        bandwidth are not printed"
    # the sweeps for the drift case end before the bench does, and their CPU counts
    dict for {temperature runs} $::drift_started {
        catch {finish_codes [dict get $runs settings]}
        catch {finish_codes [dict get $runs bands]}
    }
    cpu_figures
    exit 0
}

if {$mode eq "model"} {
    set global_fit [band_fit [file join $dir dco bands] $setting16]
    set global [law $global_fit [dict get $sweep scales]]
    note "DCO law at $::env(SIGNOFF_CORNER), setting $setting16: [dict map {key value} $global {
        expr {$key eq "scales" ? [lmap x $value {format %.4f $x}] : [format %.4g $value]}}]"

    # The sequencer runs from reset at N = 16 on the law first, with the model's own detector and block delays,
    # and the core in place then holds the code it settled at. A law that the sequencer can't calibrate and lock
    # stops the bench here, before any transistor run.
    set first [reset_run $global 16 0.0 [file join $dir model first_n16]]
    if {[dict get $first locked_at] eq ""} { stop_unlocked $first 16 0.0 }
    start_laws [file join $dir drift] $setting16
    note [format "first run from reset, N = 16: lock at %.3f us, settled at pvt %d coarse %d mid %d fine %d" \
        [expr {[dict get $first locked_at] * 1e6}] {*}[lmap key {pvt coarse mid fine} {dict get $first $key}]]

    # detector offset, and block delays from the core holding that code in place with the dither held off
    # SEAR_HELD_PRBS sets another PRBS state, and so another RSS copy, for the calibration of runs outside CI
    start_offset [file join $dir bbpd]
    set prbs 1
    if {[info exists ::env(SEAR_HELD_PRBS)]} { set prbs $::env(SEAR_HELD_PRBS) }
    set held [dict create pvt [dict get $first pvt] coarse [dict get $first coarse] mid [dict get $first mid] \
        integ [expr {[dict get $first integ] & ~63}] sd 0 prbs $prbs]
    set calibration [calibrate [file join $dir calibration] [transistor_settings $dir 16] $held $global 1]
    detector
    figure calibration_cpu_s [dict get $calibration cpu_s]
    calibration_rate $calibration
    set blocks [dict merge $blocks [block_figures $calibration] [step_figures $calibration]]
    set worst_lock 0.0
    set settled {}
    foreach n {14 15 16 17 18} {
        foreach phase {0.0 0.5} {
            set run [reset_run $global $n $phase [file join $dir model reset_n${n}_$phase]]
            set at [dict get $run locked_at]
            if {$at eq ""} { stop_unlocked $run $n $phase }
            figure lock_time_n${n}_phase${phase}_us [expr {$at * 1e6}]
            set worst_lock [expr {max($worst_lock, $at)}]
            if {$phase == 0.0} { dict set settled $n $run }
        }
    }
    figure lock_time_us [expr {$worst_lock * 1e6}]

    # Random noise of the transistor ring at the code where N = 16 settled. The model's DCO carries its white
    # period jitter at every N.
    set noise_code [code {*}[lmap key {pvt coarse mid fine} {dict get $settled 16 $key}]]
    set before $::dco::cpu_seconds
    set noise [::dco_noise::measure $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join $dir dco noise] \
        $noise_code -period [expr {$tref / 16}]]
    set jitter [dict get $noise sigma]
    note "DCO noise at code $noise_code: [llength [dict get $noise points]] kicks of\
        [format %.2g [dict get $noise charge]] C and twice that, [llength [dict get $noise noise]] bias points"
    figure dco_period_jitter_fs [expr {$jitter * 1e15}]
    figure dco_pn_1mhz_dbc [::dco_noise::phase_noise $noise [expr {16 * $fref}] 1e6]
    figure dco_flicker_corner_khz [expr {[dict get $noise corner] / 1e3}]
    figure dco_kick_nonlinearity_pct [expr {100 * [dict get $noise nonlinearity]}]
    figure dco_noise_cpu_min [expr {($::dco::cpu_seconds - $before) / 60.0}]
    note "model DCO: white period jitter of [format %.1f [expr {$jitter * 1e15}]] fs at every N, trrandom\
        seeded with .option seed=[dict get [::model::defaults] seed]"
    if {[dict get $noise nonlinearity] > 0.05} {
        error "the edge shift of a 2q kick is not twice that of q within 5%: the kicks are too large"
    }

    # Bandwidth in use: the loop linearised at the spread of its own error at the detector, with the DCO noise
    # present and no test tone, at every N with the law fitted where the sequencer settled. The row takes the
    # least margin over the five N, and each must be known within 10%, through the spread's and the fine gain's
    # uncertainties.
    set uncertainty_limit 0.10
    set settle 100
    set in_use {}
    set withheld {}
    set peaking {}
    set folder [file join $dir model]
    foreach n {14 15 16 17 18} {
        lassign [lmap key {pvt coarse mid} {dict get $settled $n $key}] pvt coarse mid
        set fit [fine_fit [file join $dir dco local$n] $global_fit [dict get $sweep scales] $pvt $coarse $mid]
        set local [law $fit [dict get $sweep scales]]
        figure fine_lsb_n${n}_mhz [expr {[dict get $local tf] * ($n * $fref) ** 2 / 1e6}]
        figure dither_weight_n${n}_lsb [expr {[dict get $local td] / [dict get $local tf]}]
        # the law's scales are relative to the fitted setting, so one fine LSB moves fb by N tf a cycle
        set g_uncertainty [expr {$n * [dict get $fit tf_uncertainty]}]
        dict set g_uncertainties $n $g_uncertainty
        figure fine_gain_uncertainty_n${n}_pct [expr {100 * [dict get $fit tf_uncertainty] / [dict get $local tf]}]
        set integ [integrator_for $local $n $pvt $coarse $mid]
        set params [model_params $local $n [file join $folder in_use$n] in_use pvt $pvt coarse $coarse mid $mid \
            integ $integ jitter $jitter]
        set use [::model::bandwidth_in_use $params $settle 400 $g_uncertainty]
        incr ::model_cpu [expr {round([dict get $use cpu_s])}]
        set value [expr {[dict get $use bandwidth] / 1e6}]
        set share [expr {[dict get $use uncertainty] / [dict get $use bandwidth]}]
        figure spread_n${n}_ps [expr {[dict get $use sigma] * 1e12}]
        figure spread_uncertainty_n${n}_pct [expr {100 * [dict get $use sigma_uncertainty] / [dict get $use sigma]}]
        figure bandwidth_in_use_n${n}_mhz $value
        figure bandwidth_in_use_n${n}_uncertainty_pct [expr {100 * $share}]
        figure peaking_in_use_n${n}_db [dict get $use peaking_db]
        if {$share > $uncertainty_limit} {
            lappend withheld [format "N = %d is uncertain by %.1f%%, over %.0f%%" $n [expr {100 * $share}] \
                [expr {100 * $uncertainty_limit}]]
        }
        lappend in_use $value
        lappend peaking [dict get $use peaking_db]
        if {$n == 16} {
            lassign [::model::linear_loop $params] loop_g loop_kp loop_ki loop_latency loop_fref
            set jitter_loop [dict create g $loop_g kp $loop_kp ki $loop_ki latency $loop_latency fref $loop_fref \
                sigma [dict get $use sigma] n $n]
            set params16 $params
        }
    }
    figure peaking_db [tcl::mathfunc::max {*}$peaking]
    if {$withheld eq ""} {
        figure bandwidth_mhz [::measure::least_margin $in_use 2.0 5.0]
    } else {
        note "bandwidth_mhz is not printed: [join $withheld {; }]"
    }

    # A few tone points at N = 16 check the linearisation: a 2 ps tone runs on its own for three modulation
    # periods and gives its transfer and the spread at its frequency, beside the linearised |H| at that spread.
    # They gate nothing.
    set band [::model::bandwidth [dict replace $params16 dir [file join $folder tones16]] {2e6 3e6 4e6} 2e-12 3 \
        $settle [dict get $g_uncertainties 16]]
    incr ::model_cpu [expr {round([dict get $band cpu_s])}]
    foreach point [dict get $band points] {
        lassign $point f gain spread sigma sigma_u linear
        set mhz [format %g [expr {$f / 1e6}]]
        figure tone_n16_${mhz}mhz_transfer $gain
        figure tone_n16_${mhz}mhz_transfer_uncertainty $spread
        figure tone_n16_${mhz}mhz_linear $linear
        figure tone_n16_${mhz}mhz_spread_ps [expr {$sigma * 1e12}]
    }

    # Reference spur with RSS on and off at every N, from the code where each N settled, with the ring's phase
    # steps and no random noise, so that the spur is not lost under it. The window is two periods of the PRBS,
    # so that its lines at fref +- k fref/127 fall on bins.
    set spurs {}
    set withheld {}
    set gains {}
    foreach n {14 15 16 17 18} {
        lassign [lmap key {pvt coarse mid fine} {dict get $settled $n $key}] pvt coarse mid fine
        foreach rss {1 0} {
            set params [model_params $global $n [file join $dir model spur${n}_$rss] spur pvt $pvt coarse $coarse \
                mid $mid integ [expr {$fine * 64 + 32}] rss_en $rss cycles [expr {$spur_settle + $spur_cycles + 1}]]
            set spur [::model::spur [model_run $params] $spur_settle $spur_cycles]
            dict set spurs $n $rss $spur
            write_displacements [file join $dir spur_n${n}_rss$rss.txt] [dict get $spur out] $n \
                [dict get $spur start] [dict get $spur stop]
        }
        foreach rss {1 0} state {on off} {
            set spur [dict get $spurs $n $rss]
            figure spur_n${n}_rss_${state}_dbc [dict get $spur dbc] %.2f
            figure spur_n${n}_rss_${state}_line [dict get $spur line] %d
            figure spur_bin_n${n}_rss_${state}_dbc [dict get $spur bin] %.2f
            figure spur_floor_n${n}_rss_${state}_dbc [dict get $spur floor] %.2f
        }
        set gain [::measure::rss_gain [dict get $spurs $n 0] [dict get $spurs $n 1]]
        if {[dict get $gain gain] eq ""} {
            lappend withheld "N = $n: [dict get $gain reason]"
        } else {
            figure rss_gain_n${n}_db [dict get $gain gain] %.2f
            lappend gains [dict get $gain gain]
        }
    }
    set worst [::measure::worst_spur [dict map {n pair} $spurs {dict get $pair 1}]]
    if {![dict get $worst line]} {
        note [format "spur_dbc is a bound: at N = %d the 250 MHz bin, %.2f dBc, stands %.1f dB above the mean of the\
            16 bins beside it, under the 10 dB that makes a line, so the spur is given as that floor plus 10 dB" \
            [dict get $worst n] [dict get $worst bin] [expr {[dict get $worst bin] - [dict get $worst floor]}]]
    }
    figure spur_dbc [dict get $worst dbc] %.2f
    if {$withheld eq ""} {
        figure rss_gain_db [tcl::mathfunc::min {*}$gains] %.2f
    } else {
        note "rss_gain_db is not printed, as it is a difference of two lines: [join $withheld {; }]"
    }

    # Random jitter at N = 16: the ring's measured noise through the loop linearised at the spread in use
    set estimate [::jitter::estimate $noise $jitter_loop [file join $dir jitter]]
    foreach line [dict get $estimate notes] { note $line }
    figure rj_ps [expr {[dict get $estimate rj] * 1e12}] %.3f
    dict for {source value} [dict get $estimate sources] { figure rj_${source}_ps [expr {$value * 1e12}] %.3f }
    figure rj_dco_peak_share_pct [dict get $estimate dco_peak_share_pct] %.1f
    figure jitter_cpu_min [expr {[dict get $estimate cpu_s] / 60.0}]

    # Temperature drift after calibration: at the corner's process and supply, the sequencer calibrates from
    # reset on the law fitted at one end of the temperature range and locks, and the law then moves linearly to
    # the other end's fit, 165 degC at 33 degC in 800 us (a million reference cycles), with the ring's white period
    # jitter. The runs go to the event-driven loop of the logic bench, because a million cycles of the model deck
    # would take days. A lock loss in any run is a miss.
    set drift [temperature_drift [file join $dir drift] [finish_laws $global] $jitter]
    cpu_figures
    exit 0
}

# Loop bench

# The model bench runs the sequencer from reset at every N, so the transistor benches take their code
# by a short search instead: the band and mid code that the setting's range predicts, moved by whole mid
# steps until the law fitted there puts N x fref in the middle of the fine range.
set n 16
set pvt $setting16
set predicted [::bands::code_for [dict get $ranges $pvt] [expr {$n * $fref}]]
set coarse [dict get $predicted coarse]
set mid [dict get $predicted mid]
for {set attempt 1} {1} {incr attempt} {
    set local [law [local_fit [file join $dir dco local$attempt] $pvt $coarse $mid] [dict get $sweep scales]]
    set fine [fine_for $local $n $pvt $coarse $mid]
    note [format "start code search %d: pvt %d coarse %d mid %d puts N = %d at fine %.1f" \
        $attempt $pvt $coarse $mid $n $fine]
    if {$fine >= 8 && $fine <= 56} break
    if {$attempt == 3} { error "no band and mid code within three fits puts N = $n in the fine range" }
    # a mid step is 32 fine units and a band 5.75 mid steps
    incr mid [expr {int(round(($fine - 32) / 32.0))}]
    if {$mid > 7} { incr coarse; incr mid -6 }
    if {$mid < 0} { incr coarse -1; incr mid 6 }
    if {$coarse < 0 || $coarse > 15 || $mid < 0 || $mid > 7} { error "the start code search left the code range" }
}
note "local law at pvt $pvt coarse $coarse mid $mid: [dict map {key value} [dict remove $local scales] {format %.4g $value}]"
figure dco_fine_lsb_mhz [expr {[dict get $local tf] * ($n * $fref) ** 2 / 1e6}]
figure dither_weight_lsb [expr {[dict get $local td] / [dict get $local tf]}]
set integ [integrator_for $local $n $pvt $coarse $mid]
detector

# The model settles at the law, the core holds its code in place, and the model settles again at the law
# matched to the core, from where both runs start with the same state.
proc settle_model {law n folder pvt coarse mid} {
    set integ [integrator_for $law $n $pvt $coarse $mid]
    set params [model_params $law $n $folder settle pvt $pvt coarse $coarse mid $mid integ $integ cycles 300]
    set settle [model_run $params]
    set handover [::model::settled_state $settle 280]
    foreach key {pvt coarse mid} {
        if {[dict get $handover $key] != [set $key]} { error "the settled model left its $key code" }
    }
    note "model settled: pvt $pvt coarse $coarse mid $mid integ [dict get $handover integ]\
        sd [dict get $handover sd] prbs [dict get $handover prbs]"
    return [dict create run $settle handover $handover]
}
set first_settle [settle_model $local $n [file join $dir model settle_bench] $pvt $coarse $mid]

set settings [transistor_settings $dir $n]
set law_params [::model::merge [dict merge $local [dict create n $n]]]
set bench_handover [dict get $first_settle handover]
set calibration [calibrate [file join $dir calibration] $settings $bench_handover $local]
set unit [expr {[lindex [dict get $law_params scales] $pvt] * [dict get $law_params tf]}]
set model_period [held_period $law_params $bench_handover]
set correction [expr {([dict get $calibration period] - $model_period) / $unit}]
figure calibration_period_ps [expr {[dict get $calibration period] * 1e12}]
figure calibration_model_period_ps [expr {$model_period * 1e12}]
figure calibration_correction_lsb $correction
figure fine_unit_in_place_fs [expr {[dict get $calibration unit] * 1e15}]
figure fine_gain_in_place_ratio [expr {[dict get $calibration unit] / $unit}]
figure calibration_cpu_s [dict get $calibration cpu_s]
calibration_rate $calibration
# The code-line drive and the deck's time step move the period in place by under 1 LSB against the DCO
# bench; a wrong code or band would be hundreds of LSB off. The gain in place is within a fifth of the bench's
# at every corner; a fine array that does not switch would read none.
if {abs($correction) > 8} {
    error "the DCO in place is [format %.1f $correction] fine LSB off its bench law"
}
if {abs([dict get $calibration unit] / $unit - 1) > 0.2} {
    error "the fine gain in place is [format %.3f [expr {[dict get $calibration unit] / $unit}]] of the bench's"
}
set blocks [dict merge $blocks [block_figures $calibration]]
set local [::model::matched_law $local $bench_handover [dict get $calibration period] [dict get $calibration unit]]
set law_params [::model::merge [dict merge $local [dict create n $n]]]
note "law in place: [dict map {key value} [dict remove $local scales] {format %.4g $value}]"
set settled [settle_model $local $n [file join $dir model settle] $pvt $coarse $mid]
set settle [dict get $settled run]
set handover [dict get $settled handover]
set start $handover
set steady [::model::figures $settle 200 20]
figure model_tie_steady_pp_ps [expr {[dict get $steady tie_pp] * 1e12}]

# Reference placement. The calibration's last fb edge before the flipped row took effect, carried on by whole reference cycles of
# the measured period to the first fb edge after 4.7 ns and moved by the period change of the start code, lands
# on a reference edge with the model's error at the edge after the handover, and the edge before it is the last
# one the logic holds. There is no added error.
set period [dict get $calibration period]
set fbs [dict get $calibration fbs]
set refs [dict get $calibration refs]
if {[llength $fbs] < 1 || [llength $refs] < 1} { error "calibration run shows no fb or reference edge" }
set fb_seen [lindex $fbs end]
set fb_at [expr {$fb_seen + max(0, int(ceil((4.7e-9 - $fb_seen) / ($n * $period)))) * $n * $period}]
set elapsed [expr {($fb_at - [dict get $settings dco_en_at]) / $period}]
set final_period [held_period $law_params $start]
set fb_anchor [expr {$fb_at + $elapsed * ($final_period - $period)}]
set ref_latency [expr {[lindex $refs 0] - $calibration_ref}]
set error_start [dict get $handover next_phase_error]
set ref_delay [expr {$fb_anchor - $error_start - $ref_latency - $tref}]
set first_compared [expr {$ref_delay + $ref_latency + $tref}]
dict set settings ref_delay $ref_delay
dict set settings release_at [expr {$first_compared - 0.5 * $tref}]
if {$mode eq "step"} {
    dict set settings release_at [expr {$first_compared + ($step_lead + 0.5) * $tref}]
}
# the loop run ends just past the fb edge that closes the last compared cycle, which the edge counts and the
# last TIE and power window need, and the step run just past its last compared edge
dict set settings tstop [expr {$first_compared + $cycles * $tref + 0.2e-9}]
if {$mode eq "step"} {
    dict set settings tstop [expr {$first_compared + ($cycles - 1) * $tref + 0.2e-9}]
    dict set settings ref_step $step_size
    dict set settings ref_step_edge [expr {$step_lead + 1}]
}
set loop [run_transistors [file join $dir transistors] $settings $start $local]
set simulated [dict get $settings tstop]
figure transistor_cpu_s [dict get $loop cpu_s]
figure rate_ns_per_cpu_min [expr {$simulated * 1e9 / ([dict get $loop cpu_s] / 60.0)}]

# the model from the same state
set params [dict merge [model_params $local $n [file join $dir model replay] replay {*}$gains] \
    [::model::restart_params $handover] [dict create cycles [expr {$cycles + 1}]]]
if {$mode eq "step"} {
    dict set params ref_step $step_size
    set t_first [dict get [::model::merge $params] t_first]
    dict set params ref_step_at [expr {$t_first + ($step_lead - 0.4) / $fref}]
    dict set params release [expr {$t_first + ($step_lead + 0.5) / $fref}]
}
set replay [model_run $params]
set replay_edges [::model::edges $replay]

# cycle by cycle: error fb - ref, DCO edges in each fb cycle, decisions, RSS first-flop margin. The step run
# ends at its last compared edge, so its counts stop a cycle short and it reads no margin or decision.
set refs [::measure::window [dict get $loop ref] [expr {$first_compared - 0.1e-9}] $simulated]
set refs [lrange $refs 0 [expr {$cycles - 1}]]
if {[llength $refs] < $cycles} { error "the transistor run holds [llength $refs] of $cycles compared cycles" }
set fbs [dict get $loop fb]
set outs [dict get $loop out]
set errors {}
set counts {}
set margins {}
foreach ref $refs index [lsearch -all $refs *] {
    set fb [::measure::nearest $fbs $ref]
    if {abs($fb - $ref) > 0.5 * $tref} { error "no fb edge near the reference edge at $ref s" }
    lappend errors [expr {$fb - $ref}]
    if {$mode eq "step" && $index == $cycles - 1} break
    lappend counts [llength [::measure::window $outs $fb [::measure::first_after $fbs $fb]]]
    if {$mode eq "step"} continue
    set before [::measure::last_before [dict get $loop rss_clock] $ref]
    set after [::measure::first_after [dict get $loop rss_clock] $ref]
    lappend margins [expr {min($ref - $before, $after - $ref)}]
}
set replay_refs [lrange [dict get $replay_edges ref] 0 [expr {$cycles - 1}]]
set model_errors [lmap ref $replay_refs {expr {[::measure::nearest [dict get $replay_edges fb] $ref] - $ref}}]

# step response, transistors against the model from the same state
if {$mode eq "step"} {
    set count_ok [expr {[lsort -unique $counts] eq $n}]
    figure counts_ok $count_ok %d
    set step [::measure::step_error $errors $model_errors $step_size $step_lead $step_cycles]
    figure step_shown_ps [expr {[dict get $step step_shown] * 1e12}]
    figure model_step_shown_ps [expr {[dict get $step model_step_shown] * 1e12}]
    figure step_error_pct [expr {100 * [dict get $step share]}]
    set lines [list "# cycle transistor_error_ps model_error_ps"]
    foreach error $errors model_error $model_errors index [lsearch -all $errors *] {
        lappend lines [format "%d %.4f %.4f" $index [expr {$error * 1e12}] [expr {$model_error * 1e12}]]
    }
    write_text [file join $dir step_response.txt] "[join $lines \n]\n"
    cpu_figures [expr {[dict get $calibration cpu_s] + [dict get $loop cpu_s]}]
    exit 0
}

# decisions applied at the compared edges, from the logic's running count
set decisions {}
set previous {}
foreach row [dict get $loop states] {
    set time [expr {[dict get $row time_ps] * 1e-12}]
    if {$time < [lindex $refs 0] - 0.5 * $tref} continue
    if {$previous ne ""} { lappend decisions [expr {[dict get $row decisions] - $previous}] }
    set previous [dict get $row decisions]
}
set decisions [lrange $decisions 0 [expr {$cycles - 1}]]
if {[llength $decisions] < $cycles} { error "the logic's state file holds [llength $decisions] decisions" }

set judgement [::measure::lock_judgement $counts $n $errors $model_errors $decisions]
figure first_error_ps [expr {[lindex $errors 0] * 1e12}]
figure model_first_error_ps [expr {[lindex $model_errors 0] * 1e12}]
figure worst_error_ps [expr {[dict get $judgement worst_error] * 1e12}]
figure decision_sign_changes [dict get $judgement sign_changes] %d
figure drift_against_model_ps [expr {[dict get $judgement drift] * 1e12}]
figure counts_ok [dict get $judgement count_ok] %d
figure rss_sample_margin_ps [expr {[tcl::mathfunc::min {*}$margins] * 1e12}]
foreach reason [dict get $judgement reasons] { note "not locked: $reason" }
set locked [dict get $judgement locked]
figure locked $locked %d
set lock_rows [lmap row [dict get $loop states] {
    expr {[dict get $row time_ps] * 1e-12 > [lindex $refs end-19] ? [dict get $row lock] : [continue]}
}]
figure logic_lock_flag [expr {[llength $lock_rows] > 0 && [tcl::mathfunc::min {*}$lock_rows]}] %d
note "logic_lock_flag is the logic's own lock output, which rises only after 64 counted reference cycles,\
    so it reads 0 in a run of $cycles cycles; locked is the bench's judgement"

# last 20 cycles: TIE, static phase error and power, only when the loop holds lock
set window_start [lindex $refs end-19]
set window_stop [expr {[lindex $refs end] + $tref}]
set current [::measure::window_mean [dict get $loop wave] 7 $window_start $window_stop]
figure power_mw [expr {-$current * $::env(SIGNOFF_VDD) * 1e3}]
if {$locked} {
    set tie [::measure::tie $outs $n $fref $window_start 20]
    figure tie_pp_ps [expr {$tie * 1e12}]
    set mean [::measure::static_phase_error $fbs $refs $window_start $window_stop]
    figure static_phase_error_signed_ps [expr {$mean * 1e12}]
    figure static_phase_error_ps [expr {abs($mean) * 1e12}]
} else {
    note "tie_pp_ps and static_phase_error_ps are not printed: the loop does not hold lock"
}
set replay_tie [::measure::tie [dict get $replay_edges out] $n $fref [lindex $replay_refs end-19] 20]
figure model_tie_window_pp_ps [expr {$replay_tie * 1e12}]

# the reference spur over every compared cycle, transistors and the model from the same state, by the model
# bench's rule; it gates nothing, as the model bench's spur_dbc is the row's figure. They agree with a line in
# both within 6 dB, or a line in neither.
set replay_spur [::measure::spur_line [dict get $replay_edges out] $n $fref [lindex $replay_refs 0] [lindex $replay_refs end]]
figure model_spur_window_dbc [dict get $replay_spur dbc] %.2f
figure model_spur_window_line [dict get $replay_spur line] %d
figure model_spur_window_floor_dbc [dict get $replay_spur floor] %.2f
if {$locked} {
    set transistor_spur [::measure::spur_line $outs $n $fref [lindex $refs 0] [lindex $refs end]]
    figure transistor_spur_dbc [dict get $transistor_spur dbc] %.2f
    figure transistor_spur_line [dict get $transistor_spur line] %d
    figure transistor_spur_floor_dbc [dict get $transistor_spur floor] %.2f
    figure spur_agreement [::measure::spur_agreement $transistor_spur $replay_spur] %d
    write_displacements [file join $dir transistor_displacement.txt] $outs $n [lindex $refs 0] [lindex $refs end]
}

# phase error by cycle, transistors against the model from the same state
set lines [list "# cycle transistor_error_ps model_error_ps rss_margin_ps decision"]
foreach error $errors model_error $model_errors margin $margins decision $decisions index [lsearch -all $errors *] {
    lappend lines [format "%d %.4f %.4f %.2f %d" $index [expr {$error * 1e12}] [expr {$model_error * 1e12}] \
        [expr {$margin * 1e12}] $decision]
}
write_text [file join $dir lock_transient.txt] "[join $lines \n]\n"
cpu_figures [expr {[dict get $calibration cpu_s] + [dict get $loop cpu_s]}]
