# Step error against planted model errors, in the step bench's window of 24 cycles after the step
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# Bang-bang loop at Kp 1 and Ki 1/8 LSB with three cycles from a decision to the error it moves, errors in
# ps. A fine LSB moves fb by 0.7 ps a reference cycle, which puts the zero crossing 17 cycles after a 20 ps
# step and the overshoot's peak of 8.7 ps 27 after it, as the transistor loop at tt shows. The decision at
# cycle flip is inverted.
proc response {g {latency 3} {flip -1} {cycles 26} {first 2}} {
    set errors {}
    set out 0.3
    set integral 0.0
    set controls {}
    for {set k 0} {$k < $cycles} {incr k} {
        set error [expr {$out - ($k >= $first ? 20.0 : 0.0)}]
        lappend errors $error
        set decision [expr {$k < $first ? 0 : ($error > 0 ? 1 : -1)}]
        if {$k == $flip} { set decision [expr {-$decision}] }
        set integral [expr {$integral + 0.125 * $decision}]
        lappend controls [expr {$decision + $integral}]
        set index [expr {$k - $latency + 1}]
        if {$index >= 0} { set out [expr {$out - $g * [lindex $controls $index]}] }
    }
    return $errors
}

proc seconds {values} { lmap value $values {expr {$value * 1e-12}} }

proc share {model {truth {}}} {
    if {$truth eq ""} { set truth [response 0.7] }
    return [dict get [::measure::step_error [seconds $truth] [seconds $model] 20e-12 2 24] share]
}

proc crossing {errors} {
    foreach error [lrange $errors 3 end] k [lsearch -all [lrange $errors 3 end] *] {
        if {$error > 0} { return [expr {$k + 1}] }
    }
    return none
}

test step-recurrence {the loop crosses zero 17 cycles after the step} -body {
    crossing [response 0.7 3 -1 40]
} -result 17

test step-model-slope {a model that drifts 0.23 ps a cycle reads over a fifth of the step} -body {
    set truth [response 0.7]
    set drifting [lmap error $truth k [lsearch -all $truth *] {expr {$error + ($k >= 2 ? 0.23 * ($k - 2) : 0.0)}}]
    list [expr {[share $drifting] > 0.2}] [expr {[share $truth $drifting] > 0.2}]
} -result {1 1}

test step-model-half-gain {a model with half the fine gain reads over a fifth of the step} -body {
    expr {[share [response 0.35]] > 0.2}
} -result 1

test step-model-more-gain {a model with a fifth more fine gain reads over a fifth of the step} -body {
    expr {[share [response 0.84]] > 0.2}
} -result 1

# One more cycle of latency delays the response by a cycle and moves it by about its slope, 2 ps, until
# the overshoot, which the 24-cycle window only begins. It reads 10.9% here (15.3% over 30 cycles, 23.2%
# over 36), under a fifth, so the row does not catch it; this case is a listed miss on signoff/pending.
test step-model-latency {a model with one more cycle of latency reads 10.9%, under a fifth of the step} -body {
    format %.3f [share [response 0.7 4]]
} -result 0.109

test step-flipped-decision {a correct model with one decision flipped near the crossing reads under a fifth} -body {
    set truth [response 0.7]
    list [expr {[share [response 0.7 3 18]] < 0.2}] [expr {[share [response 0.7 3 19]] < 0.2}] \
        [expr {[share $truth [response 0.7 3 19]] < 0.2}]
} -result {1 1 1}

cleanupTests
