# Loop measurements on signals with known answers
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "got $value, expected $expected within $tolerance"
}

proc wave_file {name rows} {
    set lines [lmap row $rows {join [lmap value $row {format %.15e $value}] "  "}]
    return [makeFile [join $lines \n] $name]
}

# Ideal clock edges with a displacement per edge
proc clock_edges {f count {displacement {}}} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        set shift [expr {$displacement eq "" ? 0.0 : [apply $displacement $k]}]
        lappend edges [expr {1e-9 + $k / $f + $shift}]
    }
    return $edges
}

proc indices {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} { lappend result $k }
    return $result
}

set pi [expr {acos(-1)}]

# Crossings
set triangle [wave_file triangle.dat {
    {0.0 0.0 1.0} {1e-9 1.0 0.0} {2e-9 0.0 1.0} {3e-9 1.0 0.0} {4e-9 0.0 1.0}
}]

test crossings-rise {rising crossings interpolate between samples} -body {
    lmap edge [::measure::crossings $triangle 1 0.25 rise] {format %.4f [expr {$edge * 1e9}]}
} -result {0.2500 2.2500}

test crossings-fall {falling crossings are not rising ones} -body {
    lmap edge [::measure::crossings $triangle 1 0.25 fall] {format %.4f [expr {$edge * 1e9}]}
} -result {1.7500 3.7500}

test crossings-column {the second column is read, not the first} -body {
    lmap edge [::measure::crossings $triangle 2 0.25 rise] {format %.4f [expr {$edge * 1e9}]}
} -result {1.2500 3.2500}

test crossings-threshold {threshold moves the edge the right way} -body {
    lmap edge [::measure::crossings $triangle 1 0.75 both] {format %.4f [expr {$edge * 1e9}]}
} -result {0.7500 1.2500 2.7500 3.2500}


# Edges from a sampled phase
# 4 GHz from a phase of 0.1 at 0, sampled every 30 ps: whole cycles at 225, 475 and 725 ps
proc phase_samples {f start count step} {
    set times {}
    set phases {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k * $step}]
        lappend phases [expr {$start + $f * $k * $step}]
    }
    return [list $times $phases]
}

test phase-edges-known {a 4 GHz phase passes whole cycles at 225, 475 and 725 ps} -body {
    lassign [phase_samples 4e9 0.1 30 30e-12] times phases
    lmap edge [::measure::phase_edges $times $phases 0] {format %.3f [expr {$edge * 1e12}]}
} -result {225.000 475.000 725.000}

test phase-edges-offset {ph2 of the same clock comes a quarter cycle after ph0} -body {
    lassign [phase_samples 4e9 0.1 30 30e-12] times phases
    lmap edge [::measure::phase_edges $times $phases 0.25] {format %.3f [expr {$edge * 1e12}]}
} -result {37.500 287.500 537.500 787.500}

test phase-edges-slower {a 2 GHz phase gives half the edges, 500 ps apart} -body {
    lassign [phase_samples 2e9 0.1 30 30e-12] times phases
    lmap edge [::measure::phase_edges $times $phases 0] {format %.3f [expr {$edge * 1e12}]}
} -result {450.000}

test phase-edges-held {a phase that stands still has no edge} -body {
    ::measure::phase_edges {0 1e-11 2e-11} {0.5 0.5 0.5} 0
} -result {}

test phase-edges-falling {a falling phase is an error} -body {
    ::measure::phase_edges {0 1e-11 2e-11} {0.5 0.4 0.3} 0
} -returnCodes error -match glob -result {*phase falls*}

test phase-edges-whole-cycle {a sample step over a whole cycle is an error} -body {
    ::measure::phase_edges {0 300e-12} {0.1 1.3} 0
} -returnCodes error -match glob -result {*whole cycle*}

test phase-edges-garbled {a garbled sample is an error} -body {
    ::measure::phase_edges {0 1e-11} {0.5 0.6x} 0
} -returnCodes error -match glob -result {*not numeric*}

test phase-edges-short {unequal lists are an error} -body {
    ::measure::phase_edges {0 1e-11 2e-11} {0.5 0.6} 0
} -returnCodes error -match glob -result {*as many samples as times*}
# Frequency
test frequency-4ghz {edges 250 ps apart are 4 GHz} -body {
    near [::measure::frequency [clock_edges 4e9 33]] 4e9 1e3
} -result ok

test frequency-one-edge {one edge has no frequency} -body {
    ::measure::frequency {1e-9}
} -returnCodes error -match glob -result {*needs 2 edges*}

# TIE: displacements 0, +2 ps, -1 ps repeating give 3 ps peak to peak whatever the phase
test tie-pp-max-first {largest displacement before the smallest} -body {
    set edges [clock_edges 4e9 160 {k {expr {[lindex {0 2e-12 -1e-12} [expr {$k % 3}]] + 0.3e-12}}}]
    near [::measure::tie $edges 16 250e6 1e-9 10] 3e-12 1e-15
} -result ok

test tie-pp-min-first {smallest displacement before the largest} -body {
    set edges [clock_edges 4e9 160 {k {expr {[lindex {0 -1e-12 2e-12} [expr {$k % 3}]] - 0.7e-12}}}]
    near [::measure::tie $edges 16 250e6 1e-9 10] 3e-12 1e-15
} -result ok

test tie-window {an edge outside the window is not counted} -body {
    set edges [clock_edges 4e9 400 {k {expr {$k == 300 ? 20e-12 : ($k % 2 ? 1e-12 : 0.0)}}}]
    list [near [::measure::tie $edges 16 250e6 1e-9 10] 1e-12 1e-15] \
        [near [::measure::tie $edges 16 250e6 1e-9 20] 20e-12 1e-15]
} -result {ok ok}

test tie-frequency-error {a clock 1 ppm off N x fref shows a ramp} -body {
    set edges [clock_edges [expr {4e9 * (1 + 1e-6)}] 321]
    near [::measure::tie $edges 16 250e6 1e-9 20] [expr {320 * 250e-12 * 1e-6}] 1e-15
} -result ok

# A window must hold one edge a cycle at N x fref
test tie-half-frequency {a 2 GHz clock judged at 16 x 250 MHz is refused} -body {
    ::measure::tie [clock_edges 2e9 200] 16 250e6 1e-9 20
} -returnCodes error -match glob -result {*window holds 16? edges, 320.0 expected*}

test tie-missing-fourth {a 4 GHz clock missing every fourth edge is refused} -body {
    set edges [lmap edge [clock_edges 4e9 400] k [indices 400] {
        expr {$k % 4 == 3 ? [continue] : $edge}
    }]
    ::measure::tie $edges 16 250e6 1e-9 20
} -returnCodes error -match glob -result {*window holds 24? edges, 320.0 expected*}

test tie-two-edges {two edges in a 20-cycle window are refused} -body {
    ::measure::tie [clock_edges 4e9 2] 16 250e6 1e-9 20
} -returnCodes error -match glob -result {*window holds 2 edges*}

test tie-stopped {a clock that stops two edges short has the right steps but too few edges} -body {
    ::measure::tie [clock_edges 4e9 318] 16 250e6 1e-9 20
} -returnCodes error -match glob -result {*window holds 318 edges, 320.0 expected*}

test tie-gap-and-extra {one edge missing and one extra keep the count but not the steps} -body {
    set edges [clock_edges 4e9 400]
    set edges [lreplace $edges 200 200]
    set edges [lsort -real [linsert $edges 0 [expr {[lindex $edges 100] + 60e-12}]]]
    ::measure::tie $edges 16 250e6 1e-9 20
} -returnCodes error -match glob -result {*are 0 cycles apart at 4e+09 Hz*}

test spur-half-edges {the spur of a clock with every second edge gone is refused} -body {
    set edges [clock_edges 4e9 1700 [list k "expr {1e-12 * sin(2*$pi*250e6*\$k/4e9)}"]]
    ::measure::spur_dbc [lmap {even odd} $edges {set even}] 16 250e6 1e-9 401e-9
} -returnCodes error -match glob -result {*window holds 800 edges, 1600.0 expected*}

# Edge searches
test nearest-both-sides {nearest picks the closer neighbour on either side} -body {
    set edges {1.0 2.0 3.0 4.0}
    list [::measure::nearest $edges 2.4] [::measure::nearest $edges 2.6] \
        [::measure::nearest $edges 0.2] [::measure::nearest $edges 9.0]
} -result {2.0 3.0 1.0 4.0}

test before-after {last edge at or before and first edge after a time} -body {
    set edges {1.0 2.0 3.0}
    list [::measure::last_before $edges 2.0] [::measure::first_after $edges 2.0] \
        [::measure::last_before $edges 2.5] [::measure::first_after $edges 2.5]
} -result {2.0 3.0 2.0 3.0}

test before-none {no edge before the first is an error} -body {
    ::measure::last_before {1.0 2.0} 0.5
} -returnCodes error -match glob -result {*no edge before*}

# Static phase error keeps its sign
set refs [clock_edges 250e6 40]

test static-late {fb 5 ps after the reference} -body {
    set fbs [lmap edge $refs {expr {$edge + 5e-12}}]
    near [::measure::static_phase_error $fbs $refs 0 1] 5e-12 1e-16
} -result ok

test static-early {fb 3 ps before the reference} -body {
    set fbs [lmap edge $refs {expr {$edge - 3e-12}}]
    near [::measure::static_phase_error $fbs $refs 0 1] -3e-12 1e-16
} -result ok

test static-window {mean over the window only} -body {
    set fbs [lmap edge $refs {expr {$edge + ($edge < 80e-9 ? 10e-12 : 2e-12)}}]
    near [::measure::static_phase_error $fbs $refs 80e-9 1] 2e-12 1e-16
} -result ok

# Lock judgement on a bang-bang loop at the final gear, phase error in ps. The fine LSB is 0.75 MHz
# at 4 GHz, so one LSB held for the 16 DCO cycles of a reference cycle moves fb by 16 x 250 ps x
# 0.75 / 4000 = 0.75 ps, and Kp 1/8 LSB gives 0.094 ps and Ki 1/64 LSB 0.0117 ps a cycle. The
# decision at edge n is read by the logic at edge n + 1 and first moves the phase at edge n + 3.
# The detector reads early below its offset, and a polarity of -1 makes a loop of the wrong sign.
set proportional 0.09375
set integral 0.01171875

proc bang_bang {state cycles {polarity 1} {offset 0.0}} {
    lassign $state error integ pending
    set errors {}
    set decisions {}
    for {set n 0} {$n < $cycles} {incr n} {
        set early [expr {$error < $offset}]
        set step [expr {$early ? $polarity : -$polarity}]
        set integ [expr {$integ + $step * $::integral}]
        lappend pending [expr {$integ + $step * $::proportional}]
        lappend errors $error
        lappend decisions $early
        set error [expr {$error + [lindex $pending 0]}]
        set pending [lrange $pending 1 end]
    }
    return [list $errors $decisions [list $error $integ $pending]]
}

# State in the limit cycle after 300 cycles from 3 ps early, and the correct loop from there
lassign [bang_bang {-3.0 0.0 {0.0 0.0}} 300] - - in_lock
lassign [bang_bang $in_lock 24] model_ps model_decisions

proc seconds {values} { lmap value $values {expr {$value * 1e-12}} }

proc judge {errors_ps decisions {counts {}}} {
    if {$counts eq ""} { set counts [lrepeat [llength $errors_ps] 16] }
    ::measure::lock_judgement $counts 16 [seconds $errors_ps] [seconds $::model_ps] $decisions
}

proc figures {judgement} {
    list [dict get $judgement locked] [dict get $judgement count_ok] \
        [format %.2f [expr {[dict get $judgement worst_error] * 1e12}]] \
        [dict get $judgement sign_changes] [format %.2f [expr {[dict get $judgement drift] * 1e12}]]
}

test lock-correct {the correct loop with a small perturbation is locked} -body {
    expr {srand(11)}
    set errors [lmap value $model_ps {expr {$value + 0.4 * (rand() - 0.5)}}]
    set judgement [judge $errors $model_decisions]
    # six early and six late decisions in each 12-cycle limit cycle
    list [dict get $judgement locked] [dict get $judgement reasons] [dict get $judgement sign_changes] \
        [expr {abs([dict get $judgement drift]) < 0.2e-12}] [expr {[dict get $judgement worst_error] < 0.5e-12}]
} -result {1 {} 4 1 1}

test lock-other-phase {the same limit cycle at any other phase is locked} -body {
    lassign [bang_bang $in_lock 36] errors decisions
    set drifts {}
    set locked {}
    for {set shift 1} {$shift < 12} {incr shift} {
        set judgement [judge [lrange $errors $shift $shift+23] [lrange $decisions $shift $shift+23]]
        lappend locked [dict get $judgement locked]
        lappend drifts [expr {abs([dict get $judgement drift])}]
    }
    list [lsort -unique $locked] [expr {[tcl::mathfunc::max {*}$drifts] < 0.25e-12}]
} -result {1 1}

test lock-open-ramp {a 0.28 ps a cycle ramp with no feedback drifts 19 x 0.28 ps} -body {
    set errors [lmap k [indices 24] {expr {[lindex $model_ps 0] + 0.28 * $k}}]
    set judgement [judge $errors [lmap value $errors {expr {$value < 0}}]]
    list [lrange [figures $judgement] 0 3] [near [dict get $judgement drift] 5.32e-12 0.1e-12]
} -result {{0 1 6.31 1} ok}

test lock-wrong-sign {a loop of the wrong sign runs away early} -body {
    lassign [bang_bang $in_lock 24 -1] errors decisions
    set judgement [judge $errors $decisions]
    list [dict get $judgement locked] [dict get $judgement sign_changes] \
        [expr {[dict get $judgement drift] < -3e-12}]
} -result {0 0 1}

test lock-offset {a 10 ps detector offset that the model lacks pulls the error late} -body {
    lassign [bang_bang $in_lock 24 1 10.0] errors decisions
    set judgement [judge $errors $decisions]
    list [dict get $judgement locked] [dict get $judgement sign_changes] \
        [expr {[dict get $judgement drift] > 3e-12}]
} -result {0 0 1}

test lock-first-build {the first build's recorded trajectory is not locked} -body {
    set handle [open [file join $cases loop_first_build.txt]]
    set errors {}
    set model {}
    foreach line [split [read $handle] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 3} { error "unparsed line '$line'" }
        lappend errors [lindex $line 1]
        lappend model [lindex $line 2]
    }
    close $handle
    set judgement [::measure::lock_judgement [lrepeat 24 16] 16 [seconds $errors] [seconds $model] \
        [lmap value $errors {expr {$value < 0}}]]
    list [llength $errors] [figures $judgement] [llength [dict get $judgement reasons]]
} -result {24 {0 1 3.60 1 1.86} 2}

test lock-drift-window {drift is slope times 19 cycles over the last 20, against the model} -body {
    lmap rate {0.05 0.055 -0.055} {
        set errors [lmap value $model_ps k [indices 24] {expr {$value + $rate * $k}}]
        lrange [figures [judge $errors $model_decisions]] 0 end
    }
} -result {{1 1 1.29 4 0.95} {0 1 1.38 4 1.04} {0 1 1.28 4 -1.04}}

test lock-drift-early-cycles {a difference in the first four cycles is not drift} -body {
    set errors [lmap value $model_ps k [indices 24] {expr {$k < 4 ? $value + 2.0 : $value}}]
    figures [judge $errors $model_decisions]
} -result {1 1 1.89 4 0.00}

test lock-sign-changes {two changes of decision are needed} -body {
    list [dict get [judge $model_ps [concat [lrepeat 10 1] [lrepeat 14 0]]] locked] \
        [dict get [judge $model_ps [concat [lrepeat 10 1] [lrepeat 10 0] [lrepeat 4 1]]] locked]
} -result {0 1}

test lock-edge-count {a cycle with N - 1 or N + 1 DCO edges is not locked} -body {
    set judgement [judge $model_ps $model_decisions [lreplace [lrepeat 24 16] 7 7 15]]
    set more [judge $model_ps $model_decisions [lreplace [lrepeat 24 16] 23 23 17]]
    list [lrange [figures $judgement] 0 1] [dict get $judgement reasons] [lrange [figures $more] 0 1]
} -result {{0 0} {{cycle 7 holds 15 DCO edges, not 16}} {0 0}}

# The large errors sit before the drift window, so that the bound alone decides.
test lock-error-bound {an error of 16 ps in one cycle is not locked, worst of either sign} -body {
    set late [lreplace $model_ps 2 2 16.0]
    set late_first [lreplace [lreplace $model_ps 1 1 16.0] 3 3 -17.0]
    set early_first [lreplace [lreplace $model_ps 1 1 -17.0] 3 3 16.0]
    set inside [lreplace $model_ps 2 2 -14.9]
    list [figures [judge $late $model_decisions]] [dict get [judge $late $model_decisions] reasons] \
        [figures [judge $late_first $model_decisions]] [figures [judge $early_first $model_decisions]] \
        [figures [judge $inside $model_decisions]]
} -result [list {0 1 16.00 4 0.00} {{error reaches 16.00 ps, over 15 ps}} \
    {0 1 17.00 4 0.00} {0 1 17.00 4 0.00} {1 1 14.90 4 0.00}]

test lock-lengths {lists of different lengths are an error} -body {
    ::measure::lock_judgement [lrepeat 24 16] 16 [seconds $model_ps] [seconds [lrange $model_ps 0 end-1]] \
        $model_decisions
} -returnCodes error -match glob -result {*has 23 model_errors for 24 edge counts*}

test lock-short {fewer than 20 cycles are an error} -body {
    ::measure::lock_judgement [lrepeat 19 16] 16 [seconds [lrange $model_ps 0 18]] \
        [seconds [lrange $model_ps 0 18]] [lrange $model_decisions 0 18]
} -returnCodes error -match glob -result {*needs 20 cycles, got 19*}

test lock-garbled {a non-numeric value is an error} -body {
    ::measure::lock_judgement [lrepeat 24 16] 16 [lreplace [seconds $model_ps] 3 3 1.2e-12x] \
        [seconds $model_ps] $model_decisions
} -returnCodes error -match glob -result {*measure: phase error value '1.2e-12x' is not a number*}

test lock-garbled-other {a missing model error, a decision of 2 or a fractional count are errors} -body {
    lmap case {model decision count} {
        set counts [lrepeat 24 16]
        set model [seconds $model_ps]
        set decisions $model_decisions
        switch $case {
            model { lset model 20 NaN }
            decision { lset decisions 4 2 }
            count { lset counts 2 15.5 }
        }
        catch {::measure::lock_judgement $counts 16 [seconds $model_ps] $model $decisions} message
        set message
    }
} -result [list "measure: model phase error value 'NaN' is not a number" "measure: decision '2' is not 0 or 1" \
    "measure: edge count '15.5' is not an integer"]

# Reference spur: 1 ps of displacement at 250 MHz is 2 pi 4 GHz 1 ps rad, -38.02 dBc
test spur-known {spur of a sinusoidal displacement at fref} -body {
    set edges [clock_edges 4e9 1700 [list k "expr {1e-12 * sin(2*$pi*250e6*\$k/4e9)}"]]
    near [::measure::spur_dbc $edges 16 250e6 1e-9 401e-9] \
        [expr {20*log10(2*$pi*4e9*1e-12/2)}] 0.05
} -result ok

test spur-other-tone {a tone at 125 MHz is not the reference spur} -body {
    set edges [clock_edges 4e9 1700 [list k "expr {1e-12 * sin(2*$pi*125e6*\$k/4e9)}"]]
    expr {[::measure::spur_dbc $edges 16 250e6 1e-9 401e-9] < -80}
} -result 1

# Phase transfer and bandwidth
test transfer-half {output displacement half the reference displacement} -body {
    set fm 2e6
    set refs [clock_edges 250e6 1000 [list k "expr {5e-12 * sin(2*$pi*$fm*\$k/250e6)}"]]
    set outs [clock_edges 4e9 16000 [list k "expr {2.5e-12 * sin(2*$pi*$fm*\$k/4e9 - 0.7)}"]]
    near [dict get [::measure::transfer_estimate $outs $refs 16 250e6 $fm 1e-9 3.9e-6] gain] 0.5 1e-3
} -result ok

# Least margin to a range
test least-margin-low {the value nearest the low end, in both orders} -body {
    list [::measure::least_margin {2.3 4.5 3.5} 2.0 5.0] [::measure::least_margin {3.5 4.5 2.3} 2.0 5.0]
} -result {2.3 2.3}

test least-margin-high {the value nearest the high end, in both orders} -body {
    list [::measure::least_margin {2.8 4.9 3.5} 2.0 5.0] [::measure::least_margin {3.5 4.9 2.8} 2.0 5.0]
} -result {4.9 4.9}

test least-margin-outside {a value outside the range has the least margin} -body {
    list [::measure::least_margin {2.1 5.3} 2.0 5.0] [::measure::least_margin {1.95 4.8} 2.0 5.0]
} -result {5.3 1.95}

test least-margin-garbled {no values, a non-numeric value or an empty range is refused} -body {
    list [catch {::measure::least_margin {} 2.0 5.0}] [catch {::measure::least_margin {3.0 x} 2.0 5.0}] \
        [catch {::measure::least_margin {3.0} 5.0 2.0}]
} -result {1 1 1}

# Spread of errors and its uncertainty
test spread-alternating {+a, -a: rms a, and no positive correlation to add} -body {
    set values {}
    for {set k 0} {$k < 100} {incr k} { lappend values [expr {$k % 2 ? -1.5e-12 : 1.5e-12}] }
    set spread [::measure::spread $values]
    list [near [dict get $spread sigma] 1.5e-12 1e-20] \
        [near [dict get $spread uncertainty] [expr {1.5e-12 * sqrt(1.0 / 200)}] 1e-20] [dict get $spread lags]
} -result {ok ok 0}

# Uniform values from a linear congruential generator, 0 to 1
proc lcg_values {count} {
    set state 12345
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend values [expr {$state / 2147483648.0}]
    }
    return $values
}

test spread-white {a white sequence: the rms about its mean, uncertain by about sigma / sqrt(2M)} -body {
    set values [lcg_values 2000]
    set mean [expr {[tcl::mathop::+ {*}$values] / 2000.0}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    set rms [expr {sqrt($sum / 2000)}]
    set spread [::measure::spread $values]
    list [near [dict get $spread sigma] $rms 1e-12] [near $rms [expr {sqrt(1.0 / 12)}] 0.01] \
        [near [dict get $spread uncertainty] [expr {$rms / sqrt(4000)}] [expr {0.05 * $rms / sqrt(4000)}]]
} -result {ok ok ok}

# Blocks of four +a then four -a over 800 values: lag 1 correlates by 401/800, lag 2 by 2/800, and lag 3
# is negative and ends the sum
test spread-correlated {correlated values are less certain than alternating ones of the same rms} -body {
    set values {}
    for {set k 0} {$k < 800} {incr k} { lappend values [expr {($k / 4) % 2 ? -2e-12 : 2e-12}] }
    set spread [::measure::spread $values]
    set squares [expr {(401 / 800.0) ** 2 + (2 / 800.0) ** 2}]
    set expected [expr {2e-12 * sqrt((1 + 2 * $squares) / 1600.0)}]
    list [near [dict get $spread sigma] 2e-12 1e-20] [near [dict get $spread uncertainty] $expected 1e-20] \
        [dict get $spread lags] [expr {[dict get $spread uncertainty] > 1.2 * 2e-12 / sqrt(1600)}]
} -result {ok ok 2 1}

test spread-garbled {too few, non-numeric or equal values are refused} -body {
    list [catch {::measure::spread [lrepeat 19 1e-12]} one] [string match "*20 or more*" $one] \
        [catch {::measure::spread [list {*}[lcg_values 30] x]} two] [string match "*not a number*" $two] \
        [catch {::measure::spread {}}] [catch {::measure::spread [lrepeat 30 1e-12]} three] \
        [string match "*do not spread*" $three]
} -result {1 1 1 1 1 1 1}

# A tone of amplitude a at 2 MHz on white values of rms 1 ps, one a reference cycle over 600 cycles
proc toned {a {count 600} {fm 2e6}} {
    set white [lcg_values $count]
    set times {}
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {1e-6 + $k * 4e-9}]
        lappend times $t
        lappend errors [expr {$a * sin(2 * acos(-1) * $fm * $t + 0.3) + sqrt(12.0) * 1e-12 * ([lindex $white $k] - 0.5)}]
    }
    return [list $errors $times]
}

test tone-spread-known {3 ps of tone on 1 ps rms: sigma sqrt(4.5 + 1) ps, the tone and the rest apart} -body {
    lassign [toned 3e-12] errors times
    set spread [::measure::tone_spread $errors $times 2e6]
    set plain [::measure::spread $errors]
    # one draw of the white values: the amplitude is known to 0.06 ps, so the bounds are 0.15 ps
    list [near [dict get $spread sigma] [expr {sqrt(5.5) * 1e-12}] 0.1e-12] \
        [near [dict get $spread amplitude] 3e-12 0.15e-12] [near [dict get $spread rest] 1e-12 0.05e-12] \
        [near [dict get $spread sigma] [dict get $plain sigma] 0.05e-12] \
        [expr {[dict get $spread uncertainty] < 0.5 * [dict get $plain uncertainty]}] \
        [near [dict get $spread uncertainty] [expr {hypot(1.5e-12 * 1e-12 * sqrt(2.0 / 600), 1e-12 * 1e-12 / sqrt(1200))
            / (sqrt(5.5) * 1e-12)}] 0.01e-12]
} -result {ok ok ok ok 1 ok}

test tone-spread-double {twice the tone reads twice the amplitude, not the same sigma} -body {
    lassign [toned 6e-12] errors times
    set spread [::measure::tone_spread $errors $times 2e6]
    list [near [dict get $spread amplitude] 6e-12 0.15e-12] [near [dict get $spread sigma] [expr {sqrt(19.0) * 1e-12}] 0.15e-12]
} -result {ok ok}

test tone-spread-wrong-tone {a fit at another frequency leaves the tone in the rest} -body {
    lassign [toned 3e-12] errors times
    set spread [::measure::tone_spread $errors $times 3e6]
    list [expr {[dict get $spread amplitude] < 1e-12}] [expr {[dict get $spread rest] > 2e-12}]
} -result {1 1}

test tone-spread-garbled {too few values, unequal lists, a non-number or no tone frequency are refused} -body {
    lassign [toned 3e-12] errors times
    list [catch {::measure::tone_spread [lrange $errors 0 18] [lrange $times 0 18] 2e6}] \
        [catch {::measure::tone_spread $errors [lrange $times 0 end-1] 2e6}] \
        [catch {::measure::tone_spread [lreplace $errors 5 5 x] $times 2e6}] \
        [catch {::measure::tone_spread $errors $times 0}] [catch {::measure::tone_spread $errors $times {}}]
} -result {1 1 1 1 1}

# Linearised loop. With g = x sigma / sqrt(2/pi) and kp 1 the loop gain Kbb g kp is x.
proc loop_step {gain sigma} { expr {$gain * $sigma / sqrt(2.0 / acos(-1))} }

# |H| written out independently: L = K ((kp + ki) z - kp) / (z^(latency - 1) (z - 1)^2)
proc transfer_by_hand {gain kp ki latency f} {
    set w [expr {2.0 * acos(-1) * $f / 250e6}]
    set z [list [expr {cos($w)}] [expr {sin($w)}]]
    set top [list [expr {$gain * (($kp + $ki) * cos($w) - $kp)}] [expr {$gain * ($kp + $ki) * sin($w)}]]
    set bottom [::measure::complex_times [list [expr {cos($w) - 1}] [expr {sin($w)}]] \
        [list [expr {cos($w) - 1}] [expr {sin($w)}]]]
    for {set k 1} {$k < $latency} {incr k} { set bottom [::measure::complex_times $bottom $z] }
    set sum [list [expr {[lindex $top 0] + [lindex $bottom 0]}] [expr {[lindex $top 1] + [lindex $bottom 1]}]]
    return [expr {hypot(-[lindex $top 0], [lindex $top 1]) / hypot([lindex $sum 0], [lindex $sum 1])}]
}

test linear-first-order {no latency or integral, loop gain 0.01: f3dB = K fref / (2 pi) closely, largest at 10 kHz} -body {
    set gain 0.01
    set estimate [::measure::linear_bandwidth 2e-12 [loop_step $gain 2e-12] 1.0 0.0 0 250e6]
    # H = K / (1 + K - 1/z) is 1/sqrt(2) where cos w = ((1 + K)^2 + 1 - 2 K^2) / (2 (1 + K))
    set w [expr {acos(((1 + $gain) ** 2 + 1 - 2 * $gain ** 2) / (2 * (1 + $gain)))}]
    set exact [expr {$w * 250e6 / (2 * acos(-1))}]
    list [near [dict get $estimate bandwidth] $exact [expr {1e-6 * $exact}]] \
        [near [dict get $estimate bandwidth] [expr {$gain * 250e6 / (2 * acos(-1))}] 4e3] \
        [near [dict get $estimate peaking_db] [expr {20 * log10($gain / sqrt((1 + $gain) ** 2 + 1
            - 2 * (1 + $gain) * cos(2 * acos(-1) * 1e4 / 250e6)))}] 1e-6]
} -result {ok ok ok}

test linear-latency-one {one cycle of latency, loop gain 0.2: the closed form, twice the spread halves it} -body {
    set gain 0.2
    set g [loop_step $gain 2e-12]
    # H = K / (z - 1 + K) is 1/sqrt(2) where cos w = (1 + (1 - K)^2 - 2 K^2) / (2 (1 - K))
    set w [expr {acos((1 + (1 - $gain) ** 2 - 2 * $gain ** 2) / (2 * (1 - $gain)))}]
    set exact [expr {$w * 250e6 / (2 * acos(-1))}]
    set w [expr {acos((1 + (1 - $gain / 2) ** 2 - 2 * ($gain / 2) ** 2) / (2 * (1 - $gain / 2)))}]
    set halved [expr {$w * 250e6 / (2 * acos(-1))}]
    list [near [dict get [::measure::linear_bandwidth 2e-12 $g 1.0 0.0 1 250e6] bandwidth] $exact [expr {1e-6 * $exact}]] \
        [near [dict get [::measure::linear_bandwidth 4e-12 $g 1.0 0.0 1 250e6] bandwidth] $halved [expr {1e-6 * $halved}]] \
        [near [::measure::linear_transfer 2e-12 $g 1.0 0.0 1 250e6 1e6] [transfer_by_hand $gain 1.0 0.0 1 1e6] 1e-9]
} -result {ok ok ok}

# The loop of the bench: Kp 1/8, Ki 1/64 and three cycles of latency, Kbb g 0.31
test linear-loop {the bench's loop: |H| by hand at the crossing and the peak of a dense scan} -body {
    set g [loop_step 0.31 1.8e-12]
    set estimate [::measure::linear_bandwidth 1.8e-12 $g 0.125 0.015625 3 250e6]
    set bandwidth [dict get $estimate bandwidth]
    set peak 0.0
    for {set k 1} {$k <= 20000} {incr k} {
        set peak [expr {max($peak, [transfer_by_hand 0.31 0.125 0.015625 3 [expr {$k * 1e3}]])}]
    }
    list [near [transfer_by_hand 0.31 0.125 0.015625 3 $bandwidth] [expr {sqrt(0.5)}] 1e-6] \
        [expr {[transfer_by_hand 0.31 0.125 0.015625 3 [expr {1.02 * $bandwidth}]] < sqrt(0.5)}] \
        [near $bandwidth 4.97e6 0.02e6] [near [dict get $estimate peaking_db] [expr {20 * log10($peak)}] 1e-3] \
        [near [dict get $estimate peaking_db] 8.87 0.01]
} -result {ok 1 ok ok ok}

test spread-at {spread points: linear in log f between them, held beyond} -body {
    set points {{4e6 3e-12} {1e6 1e-12}}
    list [near [::measure::spread_at $points 2e6] 2e-12 1e-24] [::measure::spread_at $points 0.5e6] \
        [::measure::spread_at $points 8e6] [::measure::spread_at 1.7e-12 3e6]
} -result {ok 1e-12 3e-12 1.7e-12}

test linear-spread-points {a tone-dependent spread gives the crossing at the spread where it falls} -body {
    set g [loop_step 0.31 1.8e-12]
    set flat [dict get [::measure::linear_bandwidth 2.5e-12 $g 0.125 0.015625 3 250e6] bandwidth]
    set points [list {1e6 1.0e-12} [list [expr {$flat / 1.1}] 2.5e-12] [list [expr {$flat * 1.1}] 2.5e-12] {20e6 9e-12}]
    near [dict get [::measure::linear_bandwidth $points $g 0.125 0.015625 3 250e6] bandwidth] $flat 1.0
} -result ok

test linear-no-crossing {a response that never falls through -3 dB is refused} -body {
    list [catch {::measure::linear_bandwidth 2e-12 [loop_step 1.5 2e-12] 1.0 0.0 1 250e6} one] \
        [string match "*does not cross*" $one] \
        [catch {::measure::linear_bandwidth 2e-12 [loop_step 1e-5 2e-12] 1.0 0.0 1 250e6} two] \
        [string match "*does not cross*" $two]
} -result {1 1 1 1}

test linear-garbled {garbled, missing or non-positive loop values are refused} -body {
    set g [loop_step 0.31 1.8e-12]
    list [catch {::measure::linear_bandwidth x $g 0.125 0.015625 3 250e6}] \
        [catch {::measure::linear_bandwidth 0.0 $g 0.125 0.015625 3 250e6}] \
        [catch {::measure::linear_bandwidth 1.8e-12 -$g 0.125 0.015625 3 250e6}] \
        [catch {::measure::linear_bandwidth 1.8e-12 $g -0.125 0.015625 3 250e6}] \
        [catch {::measure::linear_bandwidth 1.8e-12 $g 0.125 0.015625 2.5 250e6}] \
        [catch {::measure::linear_bandwidth {{1e6 1e-12} {2e6}} $g 0.125 0.015625 3 250e6}] \
        [catch {::measure::linear_bandwidth {} $g 0.125 0.015625 3 250e6}] \
        [catch {::measure::linear_transfer 1.8e-12 $g 0.125 0.015625 3 250e6 0}] \
        [catch {::measure::linear_estimate 1.8e-12 {} $g 0.0 0.125 0.015625 3 250e6}] \
        [catch {::measure::linear_estimate 1.8e-12 -1e-14 $g 0.0 0.125 0.015625 3 250e6}]
} -result {1 1 1 1 1 1 1 1 1 1}

# In the first-order limit the bandwidth goes as g / sigma, so it is uncertain by the quadrature sum of
# their relative uncertainties
test linear-uncertainty {the first-order loop: 3% of sigma and 4% of g make 5% of the bandwidth} -body {
    set g [loop_step 0.01 2e-12]
    set estimate [::measure::linear_estimate 2e-12 0.06e-12 $g [expr {0.04 * $g}] 1.0 0.0 0 250e6]
    set sigma_only [::measure::linear_estimate 2e-12 0.06e-12 $g 0.0 1.0 0.0 0 250e6]
    set share [expr {[dict get $estimate uncertainty] / [dict get $estimate bandwidth]}]
    list [near $share 0.05 0.001] \
        [near [expr {[dict get $sigma_only uncertainty] / [dict get $sigma_only bandwidth]}] 0.03 0.001]
} -result {ok ok}

test linear-uncertainty-points {the uncertainty of a spread point counts only where it sets the crossing} -body {
    set g [loop_step 0.01 2e-12]
    set points {{1e4 2e-12} {1e5 2e-12} {2e7 2e-12}}
    set far [::measure::linear_estimate $points {0.2e-12 0.0 0.0} $g 0.0 1.0 0.0 0 250e6]
    set near_points [::measure::linear_estimate $points {0.0 0.2e-12 0.0} $g 0.0 1.0 0.0 0 250e6]
    list [dict get $far uncertainty] \
        [expr {[dict get $near_points uncertainty] > 0.02 * [dict get $near_points bandwidth]}] \
        [catch {::measure::linear_estimate $points {0.0 0.2e-12} $g 0.0 1.0 0.0 0 250e6}]
} -result {0.0 1 1}

# Bad input files
test file-missing {a missing file is an error} -body {
    ::measure::crossings [file join $cases no_such_wave.dat] 1 0.35 rise
} -returnCodes error -match glob -result {*no file*}

test file-empty {an empty file is an error} -body {
    ::measure::crossings [file join $cases measure_empty.dat] 1 0.35 rise
} -returnCodes error -match glob -result {*no waveform*}

test file-garbled {a non-numeric value is an error} -body {
    ::measure::crossings [file join $cases measure_garbled.dat] 1 0.35 rise
} -returnCodes error -match glob -result {*not numeric*}

test file-short-row {a row without the column is an error} -body {
    ::measure::crossings [file join $cases measure_short_row.dat] 2 0.35 rise
} -returnCodes error -match glob -result {*no column 2*}

test file-backwards {time going back is an error} -body {
    ::measure::crossings [file join $cases measure_backwards.dat] 1 0.35 rise
} -returnCodes error -match glob -result {*back in time*}

# Step response: a bang-bang loop that slews 0.75 ps a cycle back after a 20 ps reference step at cycle 2
proc slewing {cycles first slew {sign 1}} {
    set errors {}
    set error 0.3
    for {set k 0} {$k < $cycles} {incr k} {
        if {$k == $first} { set error [expr {$error - 20.0}] }
        lappend errors $error
        set error [expr {$error + ($error < 0 ? $sign : -$sign) * $slew}]
    }
    return $errors
}
set step_model [slewing 32 2 0.75]

test step-same {identical trajectories differ by nothing} -body {
    near [dict get [::measure::step_error [seconds $step_model] [seconds $step_model] 20e-12 2 30] share] 0.0 1e-9
} -result ok

test step-known {a 2 ps difference in one cycle is a tenth of the step, in both orders} -body {
    set shifted [lreplace $step_model 7 7 [expr {[lindex $step_model 7] + 2.0}]]
    list [near [dict get [::measure::step_error [seconds $shifted] [seconds $step_model] 20e-12 2 30] share] 0.10 1e-6] \
        [near [dict get [::measure::step_error [seconds $step_model] [seconds $shifted] 20e-12 2 30] share] 0.10 1e-6]
} -result {ok ok}

test step-shown {the step each run shows at its first cycle is returned} -body {
    near [dict get [::measure::step_error [seconds $step_model] [seconds $step_model] 20e-12 2 30] step_shown] 19.25e-12 1e-15
} -result ok

test step-open-loop {a loop that does not correct differs by most of the step} -body {
    set open [slewing 32 2 0.0]
    expr {[dict get [::measure::step_error [seconds $open] [seconds $step_model] 20e-12 2 30] share] > 0.9}
} -result 1

test step-wrong-sign {a loop that moves away from the step differs by over the step} -body {
    set wrong [slewing 32 2 0.75 -1]
    expr {[dict get [::measure::step_error [seconds $wrong] [seconds $step_model] 20e-12 2 30] share] > 1.0}
} -result 1

test step-half-gain {half the slew rate differs by over a fifth of the step} -body {
    set slow [slewing 32 2 0.375]
    expr {[dict get [::measure::step_error [seconds $slow] [seconds $step_model] 20e-12 2 30] share] > 0.2}
} -result 1

test step-missing {a run whose reference did not step is refused} -body {
    ::measure::step_error [seconds [lrepeat 32 0.3]] [seconds $step_model] 20e-12 2 30
} -returnCodes error -match glob -result {*show a step of*}

test step-short {fewer cycles than asked is an error} -body {
    ::measure::step_error [seconds [lrange $step_model 0 20]] [seconds $step_model] 20e-12 2 30
} -returnCodes error -match glob -result {*needs 32*}

test step-garbled {a non-numeric error is refused} -body {
    ::measure::step_error [lreplace [seconds $step_model] 5 5 x1] [seconds $step_model] 20e-12 2 30
} -returnCodes error -match glob -result {*not a number*}

test step-no-step {a zero step is refused} -body {
    ::measure::step_error [seconds $step_model] [seconds $step_model] 0 2 30
} -returnCodes error -match glob -result {*not positive*}

test step-no-lead {a step at the first cycle is refused} -body {
    ::measure::step_error [seconds $step_model] [seconds $step_model] 20e-12 0 30
} -returnCodes error -match glob -result {*at least one cycle*}

# Oscillator with a known error of its own: x(t) = 3 ps sin(w t + 1) plus an offset and a drift. The
# output takes H = 0.8 at -0.5 rad of the reference's 2 ps and 1 - H of x.
proc known_loop {} {
    set w [expr {2 * acos(-1) * 2e6}]
    set h [expr {0.8 * cos(-0.5)}]
    set hi [expr {0.8 * sin(-0.5)}]
    set gr [expr {1 - $h}]
    set gi [expr {-$hi}]
    set g [expr {hypot($gr, $gi)}]
    set ga [expr {atan2($gi, $gr)}]
    set refs {}
    for {set k 0} {$k < 900} {incr k} {
        set t [expr {$k / 250e6}]
        lappend refs [expr {$t + 2e-12 * sin($w * $t)}]
    }
    set outs {}
    for {set i 0} {$i < 900 * 16} {incr i} {
        set t [expr {$i / 4e9}]
        lappend outs [expr {$t + 0.8 * 2e-12 * sin($w * $t - 0.5) + $g * 3e-12 * sin($w * $t + 1 + $ga)}]
    }
    set known {}
    for {set t 0.0} {$t < 3.7e-6} {set t [expr {$t + 100e-12}]} {
        lappend known [list $t [expr {3e-12 * sin($w * $t + 1) + 5e-12 + 1e-6 * $t}]]
    }
    return [list $outs $refs $known]
}

test transfer-known {the known error of the oscillator is taken out: H = 0.8 comes back} -body {
    lassign [known_loop] outs refs known
    near [dict get [::measure::transfer_estimate $outs $refs 16 250e6 2e6 0.4e-6 3.4e-6 $known] gain] 0.8 1e-3
} -result ok

test transfer-known-needed {without the known error the same run does not read 0.8} -body {
    lassign [known_loop] outs refs known
    expr {abs([dict get [::measure::transfer_estimate $outs $refs 16 250e6 2e6 0.4e-6 3.4e-6] gain] - 0.8) > 0.1}
} -result 1

test transfer-known-short {a known error that ends before the window is an error} -body {
    lassign [known_loop] outs refs known
    ::measure::transfer_estimate $outs $refs 16 250e6 2e6 0.4e-6 3.4e-6 [lrange $known 0 20000]
} -returnCodes error -match glob -result {*outside the known points}

# A loop with H = 0.5 at 2 MHz and white time noise on each output edge, over six periods. The
# residual's level per quadrature is then noise x sqrt(2/M) for M edges in the window.
proc noisy_loop {noise {seed 11}} {
    set w [expr {2 * acos(-1) * 2e6}]
    expr {srand($seed)}
    set refs {}
    for {set k 0} {$k < 900} {incr k} {
        set t [expr {$k / 250e6}]
        lappend refs [expr {$t + 2e-12 * sin($w * $t)}]
    }
    set outs {}
    for {set i 0} {$i < 900 * 16} {incr i} {
        set t [expr {$i / 4e9}]
        set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2 * acos(-1) * rand())}]
        lappend outs [expr {$t + 1e-12 * sin($w * $t - 0.3) + $noise * $gauss}]
    }
    return [list $outs $refs]
}

# One run's noise level is itself uncertain by about a quarter, so eight seeds are pooled: the mean
# square of the stated uncertainty and the spread of the gains both come back within a third.
test transfer-uncertainty {0.5 ps of white edge noise gives its least-squares uncertainty} -body {
    set squares 0.0
    set errors 0.0
    foreach seed {1 2 3 4 5 6 7 8} {
        lassign [noisy_loop 0.5e-12 $seed] outs refs
        set estimate [::measure::transfer_estimate $outs $refs 16 250e6 2e6 0.4e-6 3.4e-6]
        set edges [llength [::measure::window $outs 0.4e-6 3.4e-6]]
        set expected [expr {0.5e-12 * sqrt(2.0 / $edges) / 2e-12}]
        set squares [expr {$squares + ([dict get $estimate uncertainty] / $expected) ** 2 / 8}]
        set errors [expr {$errors + (([dict get $estimate gain] - 0.5) / $expected) ** 2 / 8}]
    }
    list [near $squares 1.0 0.25] [near [expr {sqrt($errors)}] 1.0 0.33]
} -result {ok ok}

test transfer-uncertainty-quiet {without noise the uncertainty is negligible} -body {
    lassign [noisy_loop 0.0] outs refs
    expr {[dict get [::measure::transfer_estimate $outs $refs 16 250e6 2e6 0.4e-6 3.4e-6] uncertainty] < 1e-4}
} -result 1

test transfer-uncertainty-known {the known error is not counted as noise} -body {
    lassign [known_loop] outs refs known
    set estimate [::measure::transfer_estimate $outs $refs 16 250e6 2e6 0.4e-6 3.4e-6 $known]
    list [near [dict get $estimate gain] 0.8 1e-3] [expr {[dict get $estimate uncertainty] < 1e-3}]
} -result {ok 1}

test transfer-uncertainty-short {a window of under one period gives no noise level} -body {
    lassign [noisy_loop 0.5e-12] outs refs
    ::measure::transfer_estimate $outs $refs 16 250e6 0.5e6 0.4e-6 1.4e-6
} -returnCodes error -match glob -result {*too few periods*}

test transfer-no-modulation {a reference without modulation is refused} -body {
    lassign [noisy_loop 0.5e-12] outs refs
    ::measure::transfer_estimate $outs [clock_edges 250e6 900] 16 250e6 2e6 0.4e-6 3.4e-6
} -returnCodes error -match glob -result {*no reference modulation*}

test interpolate {a point between two known points is on the line between them} -body {
    near [::measure::interpolate {{0 0} {1e-9 2e-12} {2e-9 0}} 1.5e-9] 1e-12 1e-24
} -result ok

# Least-squares line and window mean
test line-slope {a rising sequence gives its step, in both orders} -body {
    list [dict get [::measure::fit_line {1 3 5 7}] slope] [dict get [::measure::fit_line {7 5 3 1}] slope]
} -result {2.0 -2.0}

test line-short {one value is no line} -body {
    ::measure::fit_line {4}
} -returnCodes error -match glob -result {*two values*}

test line-garbled {a non-numeric value is refused} -body {
    ::measure::fit_line {1 x 3}
} -returnCodes error -match glob -result {*not a number*}

# a supply current ramping from 0 to -2 mA over 10 ns in the eighth column, as the loop deck writes it
proc current_rows {} {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend rows [list $t 0 $t 0 $t 0 $t [expr {-2e-3 * $k / 100.0}]]
    }
    return $rows
}

test mean-known {the mean of the ramp from 2 to 4 ns is -0.6 mA} -body {
    near [::measure::window_mean [wave_file current.dat [current_rows]] 7 2e-9 4e-9] -0.6e-3 1e-9
} -result ok

test mean-outside {a window past the end of the waveform is refused} -body {
    ::measure::window_mean [wave_file current.dat [current_rows]] 7 8e-9 12e-9
} -returnCodes error -match glob -result {*leaves the waveform*}

test mean-empty {an empty window is refused} -body {
    ::measure::window_mean [wave_file current.dat [current_rows]] 7 4e-9 4e-9
} -returnCodes error -match glob -result {*is empty*}

test mean-missing-column {a waveform without the current column is refused} -body {
    ::measure::window_mean [wave_file short.dat {{0 0} {1e-9 1}}] 7 0 1e-9
} -returnCodes error -match glob -result {*column 7*}

test lag-known {a 37 ps delay after a 250 ps clock reads 37 ps} -body {
    set from [lmap k {0 1 2 3 4 5 6 7} {expr {$k * 250e-12}}]
    set to [lmap k {1 3 5} {expr {$k * 250e-12 + 37e-12}}]
    format %.2f [expr {[::measure::lag $from $to 0 2e-9 100e-12 1e-12] * 1e12}]
} -result 37.00

test lag-swapped {the same edges taken the other way read the rest of the period, not the delay} -body {
    set from [lmap k {1 3 5} {expr {$k * 250e-12 + 37e-12}}]
    set to [lmap k {2 4 6} {expr {$k * 250e-12}}]
    format %.2f [expr {[::measure::lag $from $to 0 2e-9 300e-12 1e-12] * 1e12}]
} -result 213.00

test lag-missing {an edge with no start within the longest delay is an error} -body {
    set from {0 250e-12 750e-12}
    set to {37e-12 287e-12 537e-12}
    ::measure::lag $from $to 0 1e-9 100e-12 1e-12
} -returnCodes error -match glob -result {*no starting edge*}

test lag-spread {delays that move by more than the spread allowed are an error} -body {
    ::measure::lag {0 250e-12} {37e-12 290e-12} 0 1e-9 100e-12 1e-12
} -returnCodes error -match glob -result {*spread*}

test lag-empty {no edge in the window is an error} -body {
    ::measure::lag {0 250e-12} {37e-12 287e-12} 1e-9 2e-9 100e-12 1e-12
} -returnCodes error -match glob -result {*needs 1 edges*}

test ring-phase {phase 3 of a 250 ps ring comes 93.75 ps after ph0} -body {
    lmap edge [::measure::ring_phase {0 250e-12} 3 250e-12] {format %.2f [expr {$edge * 1e12}]}
} -result {93.75 343.75}

test printed-known {figures are read by name, whatever else the text holds} -body {
    ::measure::printed "source_to_port_ps = 3.726\noffset_ps = -0.916\nfb_skew_ps = 5.73\n" {fb_skew_ps offset_ps}
} -result {fb_skew_ps 5.73 offset_ps -0.916}

test printed-missing {a figure that was not printed is an error} -body {
    ::measure::printed "offset_ps = -0.916\n" {offset_ps fb_skew_ps}
} -returnCodes error -match glob -result {*no figure fb_skew_ps}

test printed-garbled {a figure that is not a number is an error} -body {
    ::measure::printed "offset_ps = nan\nfb_skew_ps = 5.73\n" {offset_ps fb_skew_ps}
} -returnCodes error -match glob -result {*offset_ps value 'nan'*}

test printed-twice {a figure printed twice is an error} -body {
    ::measure::printed "offset_ps = -0.9\noffset_ps = 0.2\n" {offset_ps}
} -returnCodes error -match glob -result {*printed more than once}

test printed-prefix {a longer name that ends in the figure's name is not the figure} -body {
    ::measure::printed "full_offset_ps = 1.5\n" {offset_ps}
} -returnCodes error -match glob -result {*no figure offset_ps}

cleanupTests
