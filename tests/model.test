# Behavioural loop: code helpers and two short runs from a preset phase error
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]
set folder [file join $root build model test]

test divider-table {divide by 16: fb high in states 0 to 7, hold returns to 0} -body {
    set lines [split [string trim [::model::divider_table 16]] \n]
    list [llength $lines] [lindex $lines 15] [lindex $lines 17] [lindex $lines 31] [lindex $lines 32]
} -result {33 {7 1s 0s 0 -> 8} {8 0s 1s 0 -> 9} {15 0s 1s 0 -> 0} {15 0s 1s 1 -> 0}}

test bank-bits {setting 6, coarse 5, mid 3, fine 29 with a fraction of 4/8 and sd 4} -body {
    ::model::bank_bits 6 5 3 [expr {29 * 64 + 4 * 8}] 4
} -result {0 1 1 1 0 1 0 1 1 0 1 1 1 0 0 0 0 0 1 1 1 1 1 0 0 1}

test preset-codes-setting {a setting that runs 2% slower picks a faster code} -body {
    set params [dict replace [::model::defaults] scales {1 1 1 1 1.02 1 1 1}]
    set slower [::model::preset_codes $params]
    # in fine units of the default law: a band is 200 units, a mid step 36
    expr {[dict get $slower coarse] * 200 + [dict get $slower mid] * 36 + [dict get $slower integ] / 64.0 <
        8 * 200 + 4 * 36 + 32 - 30}
} -result 1

# A law matched in place at setting 2 (scale 1.1), coarse 5, mid 3, fine 29 and the dither on (sd 6 with 2/8):
# the held code runs at the measured period, one more fine unit adds the measured step, and the dither keeps its
# weight
proc matched {period unit} {
    set law [dict create t0 160e-12 tc 10e-12 tm 1.8e-12 tf 50e-15 td 48e-15 scales {1 1 1.1 1 1 1 1 1}]
    set state [dict create pvt 2 coarse 5 mid 3 integ [expr {29 * 64 + 2 * 8}] sd 6]
    set matched [::model::matched_law $law $state $period $unit]
    set at [::model::period $matched 2 5 3 29 1]
    set next [::model::period $matched 2 5 3 30 1]
    list [format %.4f [expr {$at * 1e12}]] [format %.2f [expr {($next - $at) * 1e15}]] \
        [format %.1f [expr {[dict get $matched td] * 1e15}]]
}

test matched-law {the held code runs at the period in place, a unit step at the gain in place} -body {
    list [matched 250.3e-12 44e-15] [matched 249.1e-12 52e-15]
} -result {{250.3000 44.00 48.0} {249.1000 52.00 48.0}}

test matched-law-dead {a fine array that does not step gives no law} -body {
    matched 250e-12 0.0
} -returnCodes error -match glob -result {*above zero*}

test after-lock-deck {after_lock ends the run on lock delayed by that many cycles, and only then} -body {
    set with [::model::deck [::model::resolve {start reset n 16 after_lock 100}]]
    set without [::model::deck [::model::resolve {start reset n 16}]]
    list [regexp {rise_delay=4e-07} $with] [regexp {stop when v\(lock_a\) > 0.35} $with] \
        [regexp {stop when|lock_late} $without]
} -result {1 1 0}

test start-file-reset {a start from reset writes only the ratio and RSS, and MIDSTEP keeps its reset value} -body {
    ::model::preset_text [::model::resolve {start reset n 15 tm 1.6e-12 tf 50e-15}]
} -result "mode reset\nndiv 15\nrss_en 1\n"

test start-file-reset-midstep {a start from reset writes the mid step that the run names} -body {
    ::model::preset_text [::model::resolve {start reset n 15 tm 1.6e-12 tf 50e-15 midstep 258}]
} -result "mode reset\nndiv 15\nrss_en 1\nmidstep 258\n"

test start-file-state {a start from a state writes the law's mid step, eight times tm over tf} -body {
    set text [::model::preset_text [::model::resolve {start state n 15 tm 1.6e-12 tf 50e-15 pvt 3 coarse 8 mid 4
        integ 2048 sd 0 prbs 1}]]
    regexp -line {^midstep (\d+)$} $text -> midstep
    set midstep
} -result 256

test preset-codes {the default fit reaches 4 GHz at band 8, mid 4, fine 32} -body {
    ::model::preset_codes [::model::defaults]
} -result {coarse 8 mid 4 integ 2048}

test preset-codes-faster {a DCO 0.5 ps faster moves the fine code up by 10 in the same band} -body {
    set params [dict replace [::model::defaults] t0 160.7e-12]
    ::model::preset_codes $params
} -result [list coarse 8 mid 4 integ [expr {2048 + 10 * 64}]]

test unknown-parameter {a misspelt parameter is refused} -body {
    ::model::merge {t_dvi 50e-12}
} -returnCodes error -match glob -result {*unknown parameter t_dvi*}

test ratio-range {N outside 14 to 18 is refused} -body {
    ::model::resolve {n 19}
} -returnCodes error -match glob -result {*outside 14 to 18*}

test linear-loop-figures {N = 16 on a 50 fs LSB moves fb 0.8 ps a cycle; Kp 1/8, Ki 1/64, three cycles} -body {
    lassign [::model::linear_loop {n 16 scales {1 1 1 1 1.1 1 1 1}}] g kp ki latency fref
    list [format %.4f [expr {$g * 1e12}]] $kp $ki $latency $fref
} -result {0.8800 0.125 0.015625 3 250e6}

test errors-nearest {each reference edge from settle to the last but one pairs with its nearest fb edge} -body {
    set edges {ref {1e-9 5e-9 9e-9 13e-9 17e-9} fb {0.999e-9 5.002e-9 8.9e-9 13.004e-9 17.1e-9}}
    lmap value [::model::errors $edges 1] {format %.1f [expr {$value * 1e12}]}
} -result {2.0 -100.0 4.0}

# A late start must pull the fine code down, an early one up, and the first edge must
# show the preset error.
foreach {name error direction} {late 5e-12 down early -5e-12 up} {
    test start-$name "start $name by [expr {$error * 1e12}] ps" -body {
        set result [::model::run [list dir $folder cycles 12 phase_error $error]]
        set state [::model::settled_state $result 0]
        set later [::model::settled_state $result 8]
        set moved [expr {[dict get $later integ] < 2048 ? "down" : "up"}]
        list [expr {abs([dict get $state phase_error] - $error) < 0.05e-12}] \
            [dict get $state early] $moved [dict get $result alignment divider_state]
    } -result [list 1 [expr {$error < 0}] $direction 12]
}

# A run restarted from the state at edge 40 must repeat the next edges of the first run
test restart-repeats {restart from a settled state follows the original edges} -body {
    set first [::model::run [list dir [file join $folder first] cycles 50]]
    set state [::model::settled_state $first 40]
    set again [::model::run [dict merge [::model::restart_params $state] \
        [list dir [file join $folder again] cycles 4]]]
    set original [::model::edges $first]
    set restarted [::model::edges $again]
    set worst 0.0
    foreach k {0 1 2} {
        set ref [lindex [dict get $original ref] [expr {41 + $k}]]
        set error [expr {[::measure::nearest [dict get $original fb] $ref] - $ref}]
        set ref2 [lindex [dict get $restarted ref] $k]
        set error2 [expr {[::measure::nearest [dict get $restarted fb] $ref2] - $ref2}]
        set worst [expr {max($worst, abs($error - $error2))}]
    }
    expr {$worst < 0.05e-12}
} -result 1

# A run held until 2.5 cycles after its first edge keeps the preset integrator through edges 0 to 2,
# although it starts 5 ps late, and moves it at edge 3
test release-held {the logic holds the preset state until the release} -body {
    set result [::model::run [list dir [file join $folder held] cycles 6 phase_error 5e-12 \
        release [expr {1e-9 + 2.5 / 250e6}]]]
    set integs {}
    foreach k {0 1 2 3} { lappend integs [dict get [::model::settled_state $result $k] integ] }
    list [lrange $integs 0 2] [expr {[lindex $integs 3] != 2048}]
} -result {{2048 2048 2048} 1}

# With the logic held, the code never moves, so the kicked run's edges leave the plain run's by exactly the
# steps of the events before them: each cycle the reference's rising edge, the registers' clock and the
# falling edge, in that order
test event-steps {steps at the reference's edges and the registers' clock move the later edges by themselves} -body {
    set release [expr {1e-9 + 10 / 250e6}]
    set plain [::model::run [list dir [file join $folder plain] cycles 3 release $release]]
    set kicked [::model::run [list dir [file join $folder kicked] cycles 3 release $release \
        step_rise 1e-12 step_fall -0.3e-12 step_clock 0.5e-12]]
    set moved [lmap a [dict get [::model::edges $plain] out] b [dict get [::model::edges $kicked] out] {expr {$b - $a}}]
    set increments {}
    set last 0.0
    foreach value $moved {
        if {abs($value - $last) > 0.01e-12} { lappend increments [expr {$value - $last}] }
        set last $value
    }
    lmap increment [lrange $increments 0 5] expected {1e-12 0.5e-12 -0.3e-12 1e-12 0.5e-12 -0.3e-12} {
        expr {abs($increment - $expected) < 0.02 * abs($expected) ? "ok" : [format "%.4f ps" [expr {$increment * 1e12}]]}
    }
} -result {ok ok ok ok ok ok}

test event-steps-deck {no event pulses without steps; the code steps count from the start code} -body {
    set plain [::model::deck {}]
    set kicked [::model::deck {step_clock 1e-15 step_unit 2e-15 integ 2104 sd 1}]
    list [regexp -line {^vkick kick 0 0$} $plain] [regexp {akick} $plain] [regexp -line {^bkick kick 0 } $kicked] \
        [regexp {step_unit=2e-15 step_dither=0 fine0=32 dither0=1} $kicked]
} -result {1 0 1 1}

# The detector's offset must move the settled error by itself, not more or less. Both runs start at
# the same error against their threshold, so the limit cycle repeats exactly and its own spread (about
# 0.05 ps in the mean of 300 cycles) does not hide the shift.
proc settled_error {offset name} {
    set result [::model::run [list dir [file join $::folder offset $name] cycles 150 \
        bbpd_offset $offset phase_error [expr {3e-12 + $offset}]]]
    set edges [::model::edges $result]
    set errors [lmap ref [lrange [dict get $edges ref] 50 149] {
        expr {[::measure::nearest [dict get $edges fb] $ref] - $ref}
    }]
    return [expr {[::tcl::mathop::+ {*}$errors] / [llength $errors]}]
}

test proportional-step {Kp 1/8 of a 50 fs LSB over 16 periods is 0.1 ps, twice that at Kp 1/4} -body {
    list [format %.4g [expr {[::model::proportional_step {}] * 1e12}]] \
        [format %.4g [expr {[::model::proportional_step {kp_shift 2}] * 1e12}]]
} -result {0.1 0.2}

test bbpd-offset-deck {the offset reaches the detector with its sign} -body {
    regexp -line {^Xbbpd ref_d fb early_q sear_bbpd .* offset=-8.9e-13$} [::model::deck {bbpd_offset -0.89e-12}]
} -result 1

test bbpd-offset-shift {offsets of -1.2 and +0.7 ps move the settled mean error by themselves} -body {
    set zero [settled_error 0.0 zero]
    set tolerance [expr {0.1 * [::model::proportional_step {}]}]
    lmap offset {-1.2e-12 0.7e-12} name {negative positive} {
        set moved [expr {[settled_error $offset $name] - $zero}]
        expr {abs($moved - $offset) < $tolerance ? "ok" : [format "moved %.4f ps" [expr {$moved * 1e12}]]}
    }
} -result {ok ok}

# The DCO alone with white period jitter: the edge time error over k cycles has variance k sigma^2
source [file join $root scripts dco_noise.tcl]

test jitter-deck {a jittered DCO gets a seeded unit Gaussian held one nominal period; none without} -body {
    set with [::model::free_deck {n 16 jitter 100e-15 seed 5 cycles 10}]
    set without [::model::free_deck {n 16 cycles 10}]
    list [regexp -line {^\.option seed=5$} $with] [regexp -line {^vwander wander 0 dc 0 trrandom\(2 2.5e-10 0 1 0\)$} $with] \
        [regexp {jitter=1e-13} $with] [regexp -line {^vwander wander 0 0$} $without] [regexp {seed} $without]
} -result {1 1 1 1 0}

test jitter-loop-deck {the loop deck wires the wander source into the DCO, its seed ahead of the header} -body {
    set text [::model::deck {n 15 jitter 50e-15 seed 4 header corner.spice}]
    list [regexp -line {^Ndco .* vdd wander kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phase vdd 0 oscillator$} $text] \
        [regexp {trrandom\(2 2.66666666666667e-10 0 1 0\)} $text] \
        [expr {[string first ".option seed=4" $text] < [string first ".include corner.spice" $text]}]
} -result {1 1 1}

test jitter-negative {a negative jitter is refused} -body {
    ::model::free_deck {jitter -1e-15}
} -returnCodes error -match glob -result {*jitter must be 0 or more}

# wrdata rows of a run whose wander source holds 1, -2, 0.5 and 3 for 250 ps each, sampled every 50 ps
# and at the ends of the intervals; moving makes the third value change within its interval
proc wander_wave {name {moving 0}} {
    set held {1 -2 0.5 3}
    set rows {}
    for {set i 0} {$i <= 20} {incr i} {
        set t [expr {$i * 50e-12}]
        set k [expr {min(3, $i / 5)}]
        set v [lindex $held $k]
        if {$moving && $k == 2 && $i % 5 == 3} { set v 0.7 }
        lappend rows [format "%.6e 0 0 0 %g" $t $v]
    }
    return [makeFile [join $rows \n] $name]
}

test wander-error {held wander values add jitter each, at the ends of their intervals} -body {
    set points [::model::wander_error [dict create wave [wander_wave wander.dat] n 16 fref 250e6 jitter 100e-15]]
    lmap point $points {lmap x $point {format %.4g [expr {$x * 1e12}]}}
} -result {{0 0} {250 0.1} {500 -0.1} {750 -0.05}}

test wander-moving {a wander value that moves within its interval is an error} -body {
    ::model::wander_error [dict create wave [wander_wave moving.dat 1] n 16 fref 250e6 jitter 100e-15]
} -returnCodes error -match glob -result {*moves within interval 2}

test jitter-accumulates {100 fs of period jitter over 8000 cycles: k sigma^2 within 5% at k = 1, 4 and 16} -body {
    set edges [::model::free_run [list dir [file join $folder free] name free jitter 100e-15 seed 1 cycles 8000]]
    lmap k {1 4 16} {format %.2f [expr {[::dco_noise::accumulated $edges $k] / ($k * 1e-26)}]}
} -match regexp -result {^(0\.9[5-9]|1\.0[0-5]) (0\.9[5-9]|1\.0[0-5]) (0\.9[5-9]|1\.0[0-5])$}

test jitter-none {without jitter the edge error stays under 3 fs rms} -body {
    set edges [::model::free_run [list dir [file join $folder still] name free cycles 4000]]
    lmap k {1 16} {expr {sqrt([::dco_noise::accumulated $edges $k]) < 3e-15}}
} -result {1 1}

cleanupTests
