# Behavioural SEAR loop: deck writer, runner and settled-state readout

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # reference cycles from a decision to the fb error it moves
    variable latency 3
}

# Parameters of one model run. Times are in seconds, codes are integers.
proc ::model::defaults {} {
    variable root
    return [dict create \
        dir [file join $root build model run] \
        name loop \
        header "" \
        osdi_extra {} \
        vdd 0.7 \
        t0 161.2e-12 tc 10e-12 tm 1.8e-12 tf 50e-15 td 50e-15 scales {1 1 1 1 1 1 1 1} \
        dco_rise 10e-12 jitter 0.0 seed 1 \
        fref 250e6 ref_rise 20e-12 t_first 1e-9 \
        pm_amp 0.0 pm_freq 1e6 ref_step 0.0 ref_step_at 0.0 \
        n 16 ph_div 0 ph_rss auto \
        t_div 60e-12 t_cq 20e-12 t_mux 30e-12 t_reg 25e-12 t_code 10e-12 \
        t_decide 40e-12 t_early 30e-12 t_pre 30e-12 t_logic 50e-12 bbpd_offset 0.0 \
        rss_en 1 \
        step_rise 0.0 step_fall 0.0 step_clock 0.0 step_unit 0.0 step_dither 0.0 \
        start state pvt 4 coarse auto mid auto integ auto sd 0 prbs 1 kp_shift 3 ki_shift 6 early 0 \
        midstep auto bandstep auto dco_phase 0.0 \
        fine auto dither auto \
        phase_error 3e-12 \
        cycles 200 after_lock 0 \
        step_past 20e-15 release 780e-12 \
        wave loop.dat state sear_state.txt preset_file sear_preset.txt]
}

# Defaults overlaid with the caller's values; unknown names are refused.
proc ::model::merge {params} {
    set merged [defaults]
    dict for {key value} $params {
        if {![dict exists $merged $key]} { error "model: unknown parameter $key" }
        dict set merged $key $value
    }
    return $merged
}

# DCO period for a code; fine counts whole units and frac is the dither duty
proc ::model::period {params pvt coarse mid fine {frac 0.0}} {
    foreach key {t0 tc tm tf td} { set $key [dict get $params $key] }
    set scale [lindex [dict get $params scales] $pvt]
    return [expr {$scale * ($t0 + $tc*$coarse + $tm*$mid + $tf*$fine + $td*$frac)}]
}

# Phase moved by one proportional step in a reference cycle: Kp of a fine LSB over N DCO periods
proc ::model::proportional_step {params} {
    set params [merge $params]
    dict with params {}
    return [expr {$n * [lindex $scales $pvt] * $tf / (1 << $kp_shift)}]
}

# The law matched to the DCO in place: its fine LSB becomes the measured unit step, and t0 moves so that the
# code that state holds (whole LSBs of the integrator and the dither bit of its sigma-delta) runs at period
proc ::model::matched_law {law state period unit} {
    set scale [lindex [dict get $law scales] [dict get $state pvt]]
    if {!($period > 0) || !($unit > 0)} { error "model: a law matched in place needs a period and a unit step above zero" }
    set bits [bank_bits [dict get $state pvt] [dict get $state coarse] [dict get $state mid] \
        [dict get $state integ] [dict get $state sd]]
    dict set law tf [expr {$unit / $scale}]
    set rest [expr {[dict get $law tc] * [dict get $state coarse] + [dict get $law tm] * [dict get $state mid] \
        + [dict get $law tf] * ([dict get $state integ] >> 6) + [dict get $law td] * [lindex $bits end]}]
    dict set law t0 [expr {$period / $scale - $rest}]
    return $law
}

# Band, mid code and integrator (1/64 LSB) that put the DCO at N x fref at the given PVT setting
# with the fine code nearest the middle of its range
proc ::model::preset_codes {params} {
    dict with params {}
    set target [expr {1.0 / ($n * $fref)}]
    set unit [expr {[lindex $scales $pvt] * $tf}]
    set best {}
    set best_distance 1e9
    for {set c 0} {$c < 16} {incr c} {
        for {set m 0} {$m < 8} {incr m} {
            set rest [expr {$target - [period $params $pvt $c $m 0]}]
            set fine [expr {$rest / $unit}]
            if {$fine < 4.0 || $fine > 60.0} continue
            set distance [expr {abs($fine - 32.0)}]
            if {$distance < $best_distance} {
                set best_distance $distance
                set best [list $c $m $fine]
            }
        }
    }
    if {$best eq ""} { error "model: no code reaches [expr {$n*$fref/1e9}] GHz at PVT setting $pvt" }
    lassign $best c m fine
    set whole [expr {int(floor($fine))}]
    set frac [expr {($fine - $whole) * $tf / $td}]
    set eighths [expr {min(7, int(round($frac * 8)))}]
    return [dict create coarse $c mid $m integ [expr {$whole*64 + $eighths*8}]]
}

# Code register contents in code_reg bit order. Without fine and dither they are those the
# output bank takes from a preset integrator.
proc ::model::bank_bits {pvt coarse mid integ sd {fine auto} {dither auto}} {
    if {$fine eq "auto"} { set fine [expr {$integ >> 6}] }
    if {$dither eq "auto"} { set dither [expr {($sd + (($integ >> 3) & 7)) >= 8}] }
    set rows [expr {$fine >> 3}]
    set cols [expr {$fine & 7}]
    set bits {}
    for {set k 0} {$k < 3} {incr k} { lappend bits [expr {($pvt >> $k) & 1}] }
    for {set k 0} {$k < 4} {incr k} { lappend bits [expr {($coarse >> $k) & 1}] }
    for {set k 0} {$k < 3} {incr k} { lappend bits [expr {($mid >> $k) & 1}] }
    for {set k 0} {$k < 8} {incr k} { lappend bits [expr {$k < $rows}] }
    for {set k 0} {$k < 7} {incr k} { lappend bits [expr {$k < $cols}] }
    lappend bits $dither
    return $bits
}

proc ::model::resolve {params} {
    set params [merge $params]
    if {[dict get $params start] ni {state reset}} { error "model: start must be state or reset" }
    if {[dict get $params start] eq "reset"} {
        # the code registers start at the logic's reset code and the sequencer takes it from there
        foreach {key value} {coarse 8 mid 4 integ 1024} {
            if {[dict get $params $key] eq "auto"} { dict set params $key $value }
        }
    }
    if {[dict get $params coarse] eq "auto" || [dict get $params mid] eq "auto" ||
        [dict get $params integ] eq "auto"} {
        set codes [preset_codes $params]
        foreach key {coarse mid integ} {
            if {[dict get $params $key] eq "auto"} { dict set params $key [dict get $codes $key] }
        }
    }
    set n [dict get $params n]
    if {$n < 14 || $n > 18} { error "model: N = $n is outside 14 to 18" }
    return $params
}

# Start-up alignment: initial DCO phase (cycles) and divider state so that the first fb
# edge lands phase_error after the first reference edge
proc ::model::alignment {params} {
    dict with params {}
    if {$fine eq "auto"} {
        set period [period $params $pvt $coarse $mid [expr {$integ >> 6}] [expr {(($integ >> 3) & 7) / 8.0}]]
    } else {
        set period [period $params $pvt $coarse $mid $fine [expr {$dither eq "auto" ? 0 : $dither}]]
    }
    # the detector sees the reference 1 ps late, after its bridge
    set target [expr {$t_first + 1e-12 + $phase_error - $t_div}]
    set offset [expr {$ph_div / 8.0}]
    set phase_at_target [expr {$target / $period}]
    set phi0 [expr {$offset - $phase_at_target}]
    set phi0 [expr {$phi0 - floor($phi0)}]
    set first_phase [expr {$phi0 - $offset}]
    set edges [expr {int(round($phase_at_target + $first_phase)) - int(floor($first_phase))}]
    if {$start eq "state" && ($edges < 1 || $edges > $n)} {
        error "model: $edges DCO edges before the first fb edge"
    }
    set rss $ph_rss
    if {$rss eq "auto"} {
        set rss [expr {($ph_div + int(round(($t_div / $period + 0.5) * 8))) % 8}]
    }
    # from reset the ring is held until dco_en, and the divider waits for its restart
    if {$start eq "reset"} {
        return [dict create phi0 $dco_phase divider_state 0 period $period ph_rss $rss]
    }
    return [dict create phi0 $phi0 divider_state [expr {($n - $edges) % $n}] period $period ph_rss $rss]
}

proc ::model::divider_table {n} {
    set high [expr {$n / 2}]
    set lines [list "* divide by $n, fb high in states 0 to [expr {$high - 1}], input hold"]
    for {set state 0} {$state < $n} {incr state} {
        set fb [expr {$state < $high ? "1s" : "0s"}]
        set fb_b [expr {$state < $high ? "0s" : "1s"}]
        lappend lines "$state $fb $fb_b 0 -> [expr {($state + 1) % $n}]"
        lappend lines "$state $fb $fb_b 1 -> 0"
    }
    return "[join $lines \n]\n"
}

# BANDSTEP of a law: a band step less five mid steps in fine LSB with three fractional bits
proc ::model::bandstep {tc tm tf} {
    set value [expr {round(8.0 * ($tc - 5 * $tm) / $tf)}]
    if {$value < 0 || $value > 511} { error "the band step less five mid steps, [expr {$value / 8.0}] LSB, is outside BANDSTEP" }
    return $value
}

# Start file of the logic: a settled state to continue from, or a start from reset
proc ::model::preset_text {params} {
    dict with params {}
    if {$start eq "reset"} {
        # MIDSTEP and BANDSTEP keep their reset values from reset, as the product does, unless the run
        # names them
        set lines [list "mode reset" "ndiv $n" "rss_en $rss_en"]
        if {$midstep ne "auto"} { lappend lines "midstep $midstep" }
        if {$bandstep ne "auto"} { lappend lines "bandstep $bandstep" }
    } else {
        if {$midstep eq "auto"} { set midstep [expr {round(8.0 * $tm / $tf)}] }
        if {$bandstep eq "auto"} { set bandstep [::model::bandstep $tc $tm $tf] }
        set lines [list "mode state" "ndiv $n" "rss_en $rss_en" "midstep $midstep" "bandstep $bandstep"]
        foreach key {pvt coarse mid integ sd prbs kp_shift ki_shift} {
            lappend lines "$key [dict get $params $key]"
        }
    }
    return "[join $lines \n]\n"
}

# PWL points of count pulses to vdd, in ps: the first rising at first, one every spacing, each width wide
proc ::model::pulse_train {count first spacing width} {
    set points {0 0}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$first + $spacing * $k}]
        lappend points ${rise}p 0 [expr {$rise + 1}]p {{vdd}} [expr {$rise + $width}]p {{vdd}} \
            [expr {$rise + $width + 1}]p 0
    }
    return [join $points]
}

proc ::model::seconds {value} {
    return [format %.6g $value]
}

# Source of the DCO's random period jitter: a seeded unit Gaussian value held for one nominal period
# (N x fref), or the wander input tied low when there is no jitter
proc ::model::wander_lines {params} {
    dict with params {}
    if {![string is double -strict $jitter] || $jitter < 0} { error "model: jitter must be 0 or more" }
    if {$jitter == 0} { return [list "vwander wander 0 0"] }
    return [list "vwander wander 0 dc 0 trrandom(2 [wander_hold $n $fref] 0 1 0)"]
}

# Hold time of the wander source as the deck writes it. The reading of the held values uses this same
# figure: a hold rounded to six digits drifts by a whole percent of an interval in 10,000 intervals.
proc ::model::wander_hold {n fref} {
    return [format %.15g [expr {1.0 / ($n * $fref)}]]
}

# Phase steps at the reference's rising and falling edges and at the registers' clock: each edge makes a
# pulse of one volt and kick_width, and kick is the sum of the pulses weighted by step over width, the rate of
# edge delay that the DCO integrates. The rising pulse is the signal and its delayed inverse, the falling one
# the inverse and a copy delayed by the inverter's 1 ps more, so both are kick_width wide.
proc ::model::kick_lines {params} {
    dict with params {}
    foreach key {step_rise step_fall step_clock step_unit step_dither} {
        if {![string is double -strict [set $key]]} { error "model: $key must be a number" }
    }
    if {$step_rise == 0 && $step_fall == 0 && $step_clock == 0} { return [list "vkick kick 0 0"] }
    set width 10e-12
    set d {}
    lappend d ".model kick_late d_buffer rise_delay=[seconds [expr {$width - 1e-12}]] fall_delay=[seconds [expr {$width - 1e-12}]]"
    lappend d ".model kick_later d_buffer rise_delay=[seconds [expr {$width + 1e-12}]] fall_delay=[seconds [expr {$width + 1e-12}]]"
    lappend d ".model kick_inv d_inverter rise_delay=1p fall_delay=1p"
    lappend d ".model kick_and d_and rise_delay=1p fall_delay=1p"
    lappend d ".model kick_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p"
    foreach {name signal} {ref ref_d clock rm_clk} {
        lappend d "akick_${name}_late $signal kick_${name}_late kick_late"
        lappend d "akick_${name}_later $signal kick_${name}_later kick_later"
        lappend d "akick_${name}_b $signal kick_${name}_b kick_inv"
        lappend d "akick_${name}_late_b kick_${name}_late kick_${name}_late_b kick_inv"
        lappend d "akick_${name}_rise \[$signal kick_${name}_late_b\] kick_${name}_rise kick_and"
        lappend d "akick_${name}_fall \[kick_${name}_b kick_${name}_later\] kick_${name}_fall kick_and"
    }
    lappend d "abridge_kick \[kick_ref_rise kick_ref_fall kick_clock_rise\] \[pulse_rise pulse_fall pulse_clock\] kick_analog"
    lappend d "bkick kick 0 v=([seconds $step_rise]*v(pulse_rise)+[seconds $step_fall]*v(pulse_fall)+[seconds $step_clock]*v(pulse_clock))/[seconds $width]"
    return $d
}

# Seed of the wander source. ngspice takes the first seed option of a deck and ignores later ones, so
# this line goes ahead of the corner header, which sets a seed of its own.
proc ::model::seed_lines {params} {
    dict with params {}
    if {$jitter == 0} { return {} }
    if {![string is integer -strict $seed] || $seed < 1} { error "model: seed must be a positive integer" }
    return [list ".option seed=$seed"]
}

# Deck text for resolved parameters
proc ::model::deck {params} {
    variable root
    set params [resolve $params]
    set align [alignment $params]
    dict with params {}
    set rss [dict get $align ph_rss]
    # The divider's clock and the RSS chain's clock get time points just past their edges; the output edges
    # are read from the phase.
    set guard [expr {(1 << $ph_div) | (1 << $rss)}]
    set stop [expr {$t_first + $cycles / $fref + 0.5 / $fref}]
    set bits [bank_bits $pvt $coarse $mid $integ $sd $fine $dither]
    set code_nets {pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 row0 row1 row2 row3
        row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither}
    set code_nets [join $code_nets]
    set bank [lmap k [lsearch -all $code_nets *] {format bank%d $k}]
    set regs [lmap k [lsearch -all $code_nets *] {format q%d $k}]
    set sels {sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7}
    set chain {c0 c1 c2 c3 c4 c5 c6 c7 c8 c9}
    set vvp [logic_image]
    set adc 1e-12

    set d {}
    lappend d "SEAR behavioural loop, N = $n, rss_en = $rss_en"
    lappend d {*}[seed_lines $params]
    if {$header ne ""} {
        lappend d ".include $header"
    } else {
        lappend d ".param vdd=$vdd"
    }
    lappend d ".include [file join $root model digital.cir]"
    lappend d ""
    lappend d "* Supply and reference"
    lappend d "vsupply vdd 0 {vdd}"
    # The reference's falling edges get time points too. The logic launches the divider restart from
    # them, and with the falling edge seen up to a 25 ps step late, d_cosim once lost that output change
    # (fast, N = 18, start phase 0.5): the Verilog side released the restart, the divider never saw it,
    # and fb stayed high from reset.
    lappend d ".model reference refclk fref=[seconds $fref] tfirst=[seconds $t_first]\
        trise=[seconds $ref_rise] pm_amp=[seconds $pm_amp] pm_freq=[seconds $pm_freq]\
        step_size=[seconds $ref_step] step_at=[seconds $ref_step_at] step_past=[seconds $step_past] guard_fall=1"
    lappend d "Nref ref vdd 0 reference"
    lappend d ""
    lappend d "* DCO"
    set scale_params [join [lmap k {0 1 2 3 4 5 6 7} {format s%d=%.6f $k [lindex $scales $k]}]]
    lappend d ".model oscillator dco t0=[seconds $t0] tc=[seconds $tc] tm=[seconds $tm]\
        tf=[seconds $tf] td=[seconds $td] $scale_params fnom=[seconds [expr {$n * $fref}]]\
        phi0=[format %.12f [dict get $align phi0]] trise=[seconds $dco_rise] guard=$guard\
        step_past=[seconds $step_past] jitter=[seconds $jitter] step_unit=[seconds $step_unit]\
        step_dither=[seconds $step_dither] fine0=[expr {$fine eq "auto" ? $integ >> 6 : $fine}]\
        dither0=[lindex $bits end]"
    # a start from reset runs the ring from the logic's dco_en; a settled start has it running
    set enable [expr {$start eq "reset" ? "dco_en_a" : "vdd"}]
    lappend d {*}[wander_lines $params]
    lappend d {*}[kick_lines $params]
    lappend d "Ndco $code_nets $enable wander kick [join {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7}] phase vdd 0 oscillator"
    lappend d ""
    lappend d "* Bridges"
    lappend d ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}\
        rise_delay=[seconds $adc] fall_delay=[seconds $adc]"
    lappend d ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}\
        t_rise=[seconds $t_code] t_fall=[seconds $t_code]"
    # fb_a only tells which ph_div edges made fb; its own edge time is off by up to a step.
    lappend d ".model fb_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}\
        t_rise=1p t_fall=1p"
    lappend d "abridge_in \[ref ph$ph_div ph$rss\] \[ref_d clk_d phs_d\] to_digital"
    lappend d "abridge_code \[$regs\]"
    lappend d "+ \[$code_nets\] to_analog"
    lappend d "abridge_probe \[fb\] \[fb_a\] fb_analog"
    lappend d "abridge_enable \[dco_en\] \[dco_en_a\] to_analog"
    lappend d ""
    lappend d "* Divider, prescaler, RSS chain and mux, code register, detector"
    lappend d "Xdivider clk_d c0 restart fb fb_b sear_divider t_div=[seconds [expr {$t_div - $adc}]]\
        t_cq=[seconds $t_cq] initial=[dict get $align divider_state]"
    lappend d "Xprescale clk_d clk_cnt sear_prescale t_pre=[seconds $t_pre]"
    lappend d "Xchain ref_d phs_d $chain sear_rss_chain t_cq=[seconds $t_cq]"
    lappend d "Xmux [lrange $chain 0 8] $sels rm_clk sear_rss_mux t_mux=[seconds $t_mux]"
    set ics [join [lmap k [lsearch -all $bits *] {format ic%d=%d $k [lindex $bits $k]}]]
    lappend d "Xregister rm_clk $bank"
    lappend d "+ $regs"
    lappend d "+ sear_code_reg t_reg=[seconds [expr {$t_reg - $t_code / 2.0}]] $ics"
    lappend d "Xbbpd ref_d fb early_q sear_bbpd t_decide=[seconds $t_decide]\
        t_early=[seconds $t_early] ic=$early offset=[seconds $bbpd_offset]"
    lappend d ""
    # Boot pulses on clk_ref release the reset and make the register writes, and one upd_clk pulse
    # fills the output bank, all before the first reference edge. From reset there are exactly the
    # seven the writes need, because the sequencer counts every clk_ref edge after the NDIV write as a
    # reference cycle: with twelve, the first PVT probe counted six cycles without the DCO running.
    set boot_count [expr {$start eq "reset" ? 7 : 12}]
    lappend d "* Start-up of the logic"
    lappend d "vrst rst_a 0 pwl(0 0 20p 0 21p {vdd})"
    lappend d "vpreset preset_a 0 pwl(0 {vdd} [seconds $release] {vdd} [seconds [expr {$release + 1e-12}]] 0)"
    lappend d "vbootclk bootclk_a 0 pwl([pulse_train $boot_count 40 60 20])"
    lappend d "vbootupd bootupd_a 0 pwl(0 0 820p 0 821p {vdd} 840p {vdd} 841p 0)"
    lappend d "abridge_boot \[rst_a preset_a bootclk_a bootupd_a\] \[rst_n preset bootclk bootupd\]\
        to_digital"
    lappend d ".model merge d_or rise_delay=1p fall_delay=1p"
    lappend d "aclkref \[ref_d bootclk\] clk_ref merge"
    lappend d "aupdclk \[c9 bootupd\] upd_clk merge"
    lappend d ""
    lappend d "* Logic"
    lappend d "alogic \[clk_ref rst_n upd_clk early_q clk_cnt preset\]"
    lappend d "+ \[$bank $sels dco_en restart div_p4 div_s0 div_s1 lock cal_fail\] sear_logic"
    lappend d ".model sear_logic d_cosim simulation=\"ivlng\" delay=[seconds $t_logic]"
    lappend d "+ sim_args=\[\"$vvp\" \"+preset_file+$preset_file\" \"+state_file+$state\"\]"
    lappend d ""
    # With after_lock set, a copy of lock delayed by that many reference cycles ends the run, since what
    # follows a settled lock tells nothing more
    if {$after_lock > 0} {
        lappend d "alock_late lock lock_late lock_delay"
        lappend d ".model lock_delay d_buffer rise_delay=[seconds [expr {$after_lock / $fref}]] fall_delay=1p"
        lappend d "abridge_lock \[lock_late\] \[lock_a\] fb_analog"
        lappend d ""
    }
    lappend d ".options method=trap"
    lappend d ".tran 1p [seconds $stop] 0 100p"
    lappend d ".control"
    lappend d "set numdgt=14"
    lappend d "set wr_singlescale"
    if {$after_lock > 0} { lappend d "stop when v(lock_a) > [expr {$vdd / 2.0}]" }
    lappend d "run"
    lappend d "let reached = time\[length(time) - 1\]"
    lappend d "echo \"stop_time = \$&reached\""
    lappend d "wrdata $wave v(ref) v(phase) v(fb_a) v(wander)"
    lappend d ".endc"
    lappend d ".end"
    return "[join $d \n]\n"
}

# OSDI models and the logic, rebuilt when a source is newer
proc ::model::build {} {
    variable root
    set out [file join $root build model]
    file mkdir $out
    foreach name {dco refclk step_pacer} {
        set source [file join $root model $name.va]
        set target [file join $out $name.osdi]
        if {![file exists $target] || [file mtime $source] > [file mtime $target]} {
            exec openvaf $source -o $target 2>@1
        }
    }
    set sources [concat [list [file join $root model cosim sear_cosim.sv]] \
        [lsort [glob -directory [file join $root rtl] *.sv]]]
    set vvp [file join $out sear_cosim.vvp]
    set stale [expr {![file exists $vvp]}]
    foreach source $sources {
        if {!$stale && [file mtime $source] > [file mtime $vvp]} { set stale 1 }
    }
    if {$stale} {
        exec iverilog -g2012 -o $vvp -s sear_cosim {*}$sources 2>@1
    }
}

# The logic image as d_cosim's sim_args name it. ngspice lowercases the netlist, quoted strings too, so an
# absolute path with capitals (a temporary clone's, say) names no file; each run folder links the image
# under a lowercase name instead.
proc ::model::logic_image {} {
    return sear_cosim.vvp
}

proc ::model::link_logic {dir} {
    variable root
    set link [file join $dir [logic_image]]
    file delete -force $link
    file link -symbolic $link [file join $root build model sear_cosim.vvp]
}

# Writes the run folder and runs ngspice. Returns the resolved parameters with dir, wave,
# state, log, alignment and cpu_s added. A run that stops short of its stop time is an error.
proc ::model::run {params} {
    variable root
    build
    set params [resolve $params]
    set align [alignment $params]
    set dir [file normalize [dict get $params dir]]
    file mkdir $dir
    set name [dict get $params name]

    link_logic $dir
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    foreach osdi [concat [list [file join $root build model dco.osdi] \
        [file join $root build model refclk.osdi]] [dict get $params osdi_extra]] {
        puts $init "osdi $osdi"
    }
    close $init
    foreach {file text} [list divider.state [divider_table [dict get $params n]] \
        [dict get $params preset_file] [preset_text $params] $name.cir [deck $params]] {
        set handle [open [file join $dir $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    foreach file [list [dict get $params wave] [dict get $params state] $name.log] {
        file delete -force [file join $dir $file]
    }

    # CPU time from the shell's times builtin, children's user and system
    set script "cd [list $dir] && ngspice -b $name.cir > $name.log 2>&1; echo status=\$?; times"
    set output [exec bash -c $script]
    if {![regexp {status=(\d+)} $output -> status] || $status != 0} {
        error "model: ngspice failed in $dir, see $name.log"
    }
    set lines [split [string trim $output] \n]
    set children [lindex $lines end]
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} $children -> um us sm ss]} {
        error "model: no CPU time in '$children'"
    }
    set cpu [expr {60*$um + $us + 60*$sm + $ss}]

    set log [read [set handle [open [file join $dir $name.log]]]]
    close $handle
    set stop [expr {[dict get $params t_first] + ([dict get $params cycles] + 0.5) / [dict get $params fref]}]
    if {![regexp {stop_time = ([-+0-9.eE]+)} $log -> reached]} { error "model: run in $dir printed no stop time" }
    if {[regexp -line {^.*(ERROR|sear_cosim: ERROR).*$} $log line]} {
        error "model: $line"
    }
    foreach file [list [dict get $params wave] [dict get $params state]] {
        if {![file exists [file join $dir $file]]} { error "model: $file missing in $dir" }
    }
    # a run that ended early did so only if lock rose after_lock cycles before its end
    if {$reached < $stop * (1 - 1e-9)} {
        set after [dict get $params after_lock]
        set first ""
        if {$after > 0} {
            foreach row [states [file join $dir [dict get $params state]]] {
                if {[dict get $row lock]} { set first [expr {[dict get $row time_ps] * 1e-12}]; break }
            }
        }
        set fref [dict get $params fref]
        if {$first eq "" || $reached < $first + ($after - 1) / $fref} {
            error "model: run in $dir did not reach its stop time"
        }
    }
    dict set params reached $reached
    dict set params dir $dir
    dict set params wave [file join $dir [dict get $params wave]]
    dict set params state [file join $dir [dict get $params state]]
    dict set params log [file join $dir $name.log]
    dict set params alignment $align
    dict set params cpu_s $cpu
    return $params
}

# Logic state lines of a run: a list of dicts, one for every clk_ref edge
proc ::model::states {file} {
    set handle [open $file]
    set rows {}
    set names {integ sd prbs coarse mid fine dither decisions time_ps pvt lock cal_fail state
        kp_shift ki_shift}
    while {[gets $handle line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        if {[string match "ERROR*" $line]} { close $handle; error "model: $line" }
        if {[llength $line] != [llength $names]} {
            close $handle
            error "model: unparsed state line '$line'"
        }
        set row {}
        foreach key $names value $line { dict set row $key $value }
        lappend rows $row
    }
    close $handle
    return $rows
}

# Rising edges of phase k (0 to 7) of a run's DCO, from its phase: phi0 + fnom t + the written residue
proc ::model::phase_edges {wave column phi0 fnom k} {
    set residue [::measure::column $wave $column]
    set times [dict get $residue times]
    set phases [lmap t $times value [dict get $residue values] {expr {$phi0 + $fnom * $t + $value}}]
    return [::measure::phase_edges $times $phases [expr {$k / 8.0}]]
}

# Edge times of a run as the detector and the output see them: ref is the reference after
# its bridge, out the rising edges of ph0, fb the ph_div edges that clocked fb plus t_div.
proc ::model::edges {result} {
    set wave [dict get $result wave]
    set half [expr {[dict get $result vdd] / 2.0}]
    set adc 1e-12
    set t_div [dict get $result t_div]
    set phi0 [dict get $result alignment phi0]
    set fnom [expr {[dict get $result n] * [dict get $result fref]}]
    set refs [lmap edge [::measure::crossings $wave 1 $half rise] {expr {$edge + $adc}}]
    set outs [phase_edges $wave 2 $phi0 $fnom 0]
    set clocks [phase_edges $wave 2 $phi0 $fnom [dict get $result ph_div]]
    set fbs {}
    foreach probe [::measure::crossings $wave 3 $half rise] {
        set clock [::measure::nearest $clocks [expr {$probe - $t_div}]]
        if {abs($probe - $t_div - $clock) > 5e-12} { error "model: fb at $probe has no clock edge" }
        lappend fbs [expr {$clock + $t_div}]
    }
    return [dict create ref $refs out $outs fb $fbs]
}

# Settled state at reference edge k (0 = first real edge): the logic state after it, the
# decision registered from it, the fb error at it and at edge k + 1, and the DCO phase at it
# in cycles of ph0 past its last rising edge
proc ::model::settled_state {result k} {
    set edges [edges $result]
    set refs [dict get $edges ref]
    set outs [dict get $edges out]
    set fbs [dict get $edges fb]
    if {$k < 0 || $k >= [llength $refs] - 1} { error "model: reference edge $k not in the run" }
    set tref [lindex $refs $k]

    set rows [states [dict get $result state]]
    set chosen {}
    set before {}
    foreach row $rows {
        if {[dict get $row time_ps] * 1e-12 > $tref} { set chosen $row; break }
        set before $row
    }
    if {$chosen eq "" || $before eq ""} { error "model: no logic state around reference edge $k" }

    set fb [::measure::nearest $fbs $tref]
    set tnext [lindex $refs [expr {$k + 1}]]
    set next_error [expr {[::measure::nearest $fbs $tnext] - $tnext}]
    set previous [::measure::last_before $outs $tref]
    set next [::measure::first_after $outs $tref]
    set phase [expr {($tref - $previous) / ($next - $previous)}]
    return [dict merge $chosen [dict create edge $k time $tref \
        early [expr {$fb - $tref < [dict get $result bbpd_offset]}] phase_error [expr {$fb - $tref}] \
        next_phase_error $next_error dco_phase $phase \
        register_fine [dict get $before fine] register_dither [dict get $before dither] \
        dco_period [expr {$next - $previous}]]]
}

# Figures of a settled run: TIE peak-to-peak over the last window cycles and static phase error from cycle
# settle to the end
proc ::model::figures {result {settle 100} {window 20}} {
    set edges [edges $result]
    set refs [dict get $edges ref]
    set n [dict get $result n]
    set fref [dict get $result fref]
    if {[llength $refs] < $settle + $window + 2} { error "model: run too short for its figures" }
    set start [lindex $refs $settle]
    set stop [lindex $refs end-1]
    set last [lindex $refs end-[expr {$window + 1}]]
    return [dict create \
        tie_pp [::measure::tie [dict get $edges out] $n $fref $last $window] \
        static_phase_error [::measure::static_phase_error [dict get $edges fb] $refs $start $stop]]
}

# Reference spur of a run over cycles reference cycles after settle: spur_line of the output edges, with the
# window's edges. A run that does not hold the whole window is refused.
proc ::model::spur {result settle cycles} {
    set edges [edges $result]
    set refs [dict get $edges ref]
    if {[llength $refs] < $settle + $cycles + 1} {
        error "model: [llength $refs] reference edges, the spur window needs [expr {$settle + $cycles + 1}]"
    }
    set start [lindex $refs $settle]
    set stop [lindex $refs [expr {$settle + $cycles}]]
    set spur [::measure::spur_line [dict get $edges out] [dict get $result n] [dict get $result fref] $start $stop]
    return [dict merge $spur [dict create start $start stop $stop out [dict get $edges out]]]
}

# The DCO's own edge time error in a run with jitter, as points {time error} at the ends of the hold
# intervals of the wander source: each interval adds jitter times its held value
proc ::model::wander_error {result} {
    set hold [wander_hold [dict get $result n] [dict get $result fref]]
    set jitter [dict get $result jitter]
    set wave [::measure::column [dict get $result wave] 4]
    set held {}
    foreach t [dict get $wave times] v [dict get $wave values] {
        set position [expr {$t / $hold}]
        set k [expr {int(floor($position))}]
        set inside [expr {$position - $k}]
        if {$inside < 0.01 || $inside > 0.99} continue
        if {[dict exists $held $k]} {
            if {abs([dict get $held $k] - $v) > 1e-9} { error "model: the wander value moves within interval $k" }
        } else {
            dict set held $k $v
        }
    }
    set points {{0.0 0.0}}
    set error 0.0
    set count [expr {[dict size $held] == 0 ? 0 : [tcl::mathfunc::max {*}[dict keys $held]]}]
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $held $k]} { error "model: no wander value in interval $k" }
        set error [expr {$error + $jitter * [dict get $held $k]}]
        lappend points [list [expr {($k + 1) * $hold}] $error]
    }
    return $points
}

# Errors fb - ref at the detector, nearest fb edge to each reference edge from edge settle to the last but one
proc ::model::errors {edges settle} {
    set fbs [dict get $edges fb]
    return [lmap ref [lrange [dict get $edges ref] $settle end-1] {expr {[::measure::nearest $fbs $ref] - $ref}}]
}

# Phase transfer at fm from a run with sinusoidal reference modulation of the given peak
# displacement, taken over a whole number of modulation periods after settle cycles, with its standard
# uncertainty from the run's own residual. With DCO jitter the run's own wander is known, and its
# share of the output at fm is taken out. The spread of the detector's error over the same cycles comes
# with it, the tone's part fitted apart from the rest (::measure::tone_spread).
proc ::model::transfer_point {params fm amplitude {periods 3} {settle 100}} {
    set fref [dict get [merge $params] fref]
    set cycles [expr {int($settle + ceil($periods * $fref / $fm)) + 2}]
    dict set params cycles $cycles
    dict set params pm_amp $amplitude
    dict set params pm_freq $fm
    set result [run $params]
    set edges [edges $result]
    set refs [dict get $edges ref]
    set window [list [dict get $result n] $fref $fm [lindex $refs $settle] [lindex $refs end-1]]
    set known {}
    if {[dict get $result jitter] > 0} { set known [wander_error $result] }
    set estimate [::measure::transfer_estimate [dict get $edges out] $refs {*}$window $known]
    set spread [::measure::tone_spread [errors $edges $settle] [lrange $refs $settle end-1] $fm]
    return [dict create gain [dict get $estimate gain] uncertainty [dict get $estimate uncertainty] \
        sigma [dict get $spread sigma] sigma_uncertainty [dict get $spread uncertainty] \
        cycles $cycles cpu_s [dict get $result cpu_s]]
}

# Loop figures of the linearised model: g, the fb time that one fine LSB moves in a reference cycle,
# and the gains as shares of an LSB
proc ::model::linear_loop {params} {
    variable latency
    set params [merge $params]
    dict with params {}
    return [list [expr {$n * [lindex $scales $pvt] * $tf}] [expr {1.0 / (1 << $kp_shift)}] \
        [expr {1.0 / (1 << $ki_shift)}] $latency $fref]
}

# Closed-loop bandwidth of the loop linearised at the detector's error spread, one tone a run over periods
# modulation periods after settle cycles. Each tone gives the spread at its own frequency, and the
# bandwidth is where |H| at the spread interpolated to each frequency falls through -3 dB
# (::measure::linear_bandwidth), uncertain through the spreads and g (uncertain by g_uncertainty).
# Returns the points {frequency gain uncertainty sigma sigma_uncertainty linear}, linear being the
# linearised |H| there, the bandwidth, its uncertainty and peaking (empty with a reason when the response
# does not cross -3 dB), and the CPU.
proc ::model::bandwidth {params frequencies amplitude periods settle g_uncertainty} {
    set loop [linear_loop $params]
    set points {}
    set cpu 0.0
    foreach fm $frequencies {
        set point [transfer_point $params $fm $amplitude $periods $settle]
        lappend points [list $fm {*}[lmap key {gain uncertainty sigma sigma_uncertainty} {dict get $point $key}]]
        set cpu [expr {$cpu + [dict get $point cpu_s]}]
    }
    set points [lmap point $points {
        lassign $point fm gain uncertainty sigma
        list {*}$point [::measure::linear_transfer $sigma {*}$loop $fm]
    }]
    lassign $loop g kp ki latency fref
    set spreads [lmap point $points {list [lindex $point 0] [lindex $point 3]}]
    set result [dict create points $points cpu_s $cpu bandwidth {} uncertainty {} peaking_db {} reason {}]
    if {[catch {::measure::linear_estimate $spreads [lmap point $points {lindex $point 4}] $g $g_uncertainty \
            $kp $ki $latency $fref} estimate]} {
        if {![string match "*does not cross*" $estimate]} { error $estimate }
        dict set result reason $estimate
    } else {
        dict set result bandwidth [dict get $estimate bandwidth]
        dict set result uncertainty [dict get $estimate uncertainty]
        dict set result peaking_db [dict get $estimate peaking_db]
    }
    return $result
}

# The loop's own spread with no test tone, over window cycles after settle, and the bandwidth
# linearised at it
proc ::model::bandwidth_in_use {params settle window g_uncertainty} {
    dict set params cycles [expr {$settle + $window + 2}]
    set result [run $params]
    set spread [::measure::spread [errors [edges $result] $settle]]
    lassign [linear_loop $params] g kp ki latency fref
    set estimate [::measure::linear_estimate [dict get $spread sigma] [dict get $spread uncertainty] \
        $g $g_uncertainty $kp $ki $latency $fref]
    return [dict merge $estimate [dict create sigma [dict get $spread sigma] \
        sigma_uncertainty [dict get $spread uncertainty] cycles [dict get $result cycles] cpu_s [dict get $result cpu_s]]]
}

# State file for a start from settled_state: one "name value" line each
proc ::model::write_state {file state} {
    set handle [open $file w]
    foreach key {edge time integ sd prbs pvt coarse mid fine dither early phase_error next_phase_error
            dco_phase dco_period register_fine register_dither} {
        if {![dict exists $state $key]} { close $handle; error "model: state has no $key" }
        puts $handle "$key [dict get $state $key]"
    }
    close $handle
}

# Parameters that restart the model from a settled state at edge k: the new run's first
# edge plays edge k + 1, so it starts with that edge's phase error
proc ::model::restart_params {state} {
    set params {}
    foreach key {pvt coarse mid integ sd prbs early} {
        dict set params $key [dict get $state $key]
    }
    # the code registers still hold the code of edge k - 1 until the first rm_clk
    dict set params fine [dict get $state register_fine]
    dict set params dither [dict get $state register_dither]
    dict set params phase_error [dict get $state next_phase_error]
    return $params
}

# Edge times of a run, one "kind time" line an edge (kinds ref, out, fb)
proc ::model::write_edges {result file} {
    set edges [edges $result]
    set handle [open $file w]
    foreach kind {ref out fb} {
        foreach time [dict get $edges $kind] { puts $handle "$kind [format %.15e $time]" }
    }
    close $handle
}

# The DCO alone at a fixed code, running from time zero for cycles DCO periods: the deck text
proc ::model::free_deck {params} {
    set params [resolve $params]
    dict with params {}
    set code_nets {pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 row0 row1 row2 row3
        row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither}
    set bits [bank_bits $pvt $coarse $mid $integ $sd $fine $dither]
    set stop [expr {$cycles / ($n * $fref)}]
    set scale_params [join [lmap k {0 1 2 3 4 5 6 7} {format s%d=%.6f $k [lindex $scales $k]}]]
    set d [list "SEAR DCO alone, N = $n" {*}[seed_lines $params] ".param vdd=$vdd" "vsupply vdd 0 {vdd}"]
    foreach net $code_nets bit $bits { lappend d "v_$net $net 0 [expr {$bit ? {{vdd}} : 0}]" }
    lappend d {*}[wander_lines $params]
    lappend d ".model oscillator dco t0=[seconds $t0] tc=[seconds $tc] tm=[seconds $tm]\
        tf=[seconds $tf] td=[seconds $td] $scale_params fnom=[seconds [expr {$n * $fref}]]\
        trise=[seconds $dco_rise] guard=0 step_past=[seconds $step_past] jitter=[seconds $jitter]"
    lappend d "vkick kick 0 0"
    lappend d "Ndco [join $code_nets] vdd wander kick [join {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7}] phase vdd 0 oscillator"
    lappend d ".options method=trap" ".tran 1p [seconds $stop] 0 100p" ".control" "set numdgt=14" \
        "set wr_singlescale" "run" "let reached = time\[length(time) - 1\]" "echo \"stop_time = \$&reached\"" \
        "wrdata $wave v(phase)" ".endc" ".end"
    return "[join $d \n]\n"
}

# Runs the DCO alone (free_deck) and returns the rising edges of ph0
proc ::model::free_run {params} {
    variable root
    build
    set params [resolve $params]
    set dir [file normalize [dict get $params dir]]
    file mkdir $dir
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nosdi [file join $root build model dco.osdi]"
    close $init
    set name [dict get $params name]
    set handle [open [file join $dir $name.cir] w]
    puts -nonewline $handle [free_deck $params]
    close $handle
    file delete -force [file join $dir [dict get $params wave]]
    if {[catch {exec bash -c "cd [list $dir] && ngspice -b $name.cir > $name.log 2>&1"} message]} {
        error "model: ngspice failed in $dir, see $name.log"
    }
    set log [read [set handle [open [file join $dir $name.log]]]]
    close $handle
    set stop [expr {[dict get $params cycles] / ([dict get $params n] * [dict get $params fref])}]
    if {![regexp {stop_time = ([-+0-9.eE]+)} $log -> reached] || $reached < $stop * (1 - 1e-9)} {
        error "model: run in $dir did not reach its stop time"
    }
    return [phase_edges [file join $dir [dict get $params wave]] 1 0.0 [expr {[dict get $params n] * [dict get $params fref]}] 0]
}
