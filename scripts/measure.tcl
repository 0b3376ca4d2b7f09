# Loop measurements from ngspice wrdata text and edge-time lists (times in seconds)

namespace eval ::measure {}

# Columns of a wrdata file written with wr_singlescale: time first, then one column a vector.
# Returns a dict with times and values of the one column asked for.
proc ::measure::column {file column} {
    if {![file exists $file]} { error "measure: no file $file" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set times {}
    set values {}
    set previous -Inf
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        # a header line of vector names is allowed before the data
        if {$times eq "" && ![string is double -strict [lindex $line 0]]} continue
        if {[catch {llength $line} count] || $count <= $column} {
            error "measure: $file line $number has no column $column"
        }
        set time [lindex $line 0]
        set value [lindex $line $column]
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "measure: $file line $number is not numeric"
        }
        if {$time < $previous} { error "measure: $file line $number goes back in time" }
        set previous $time
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} { error "measure: $file holds no waveform" }
    return [dict create times $times values $values]
}

# Threshold crossings of sampled values, linearly interpolated; direction rise, fall or both
proc ::measure::crossings_of {times values threshold direction} {
    if {$direction ni {rise fall both}} { error "measure: direction must be rise, fall or both" }
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $threshold && $v1 >= $threshold}]
        set down [expr {$v0 > $threshold && $v1 <= $threshold}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            lappend edges [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

proc ::measure::crossings {file column threshold {direction rise}} {
    set wave [column $file $column]
    return [crossings_of [dict get $wave times] [dict get $wave values] $threshold $direction]
}

# Times at which a sampled phase in cycles passes offset plus a whole number, linearly interpolated.
# The phase may stand still but never fall, and no sample step may cover a whole cycle, since an
# edge inside it could not be placed.
proc ::measure::phase_edges {times phases offset} {
    if {[llength $times] != [llength $phases] || [llength $times] < 2} {
        error "measure: phase needs as many samples as times, at least two"
    }
    foreach value [list $offset {*}$times {*}$phases] {
        if {![string is double -strict $value]} { error "measure: phase sample '$value' is not numeric" }
    }
    set edges {}
    set t0 [lindex $times 0]
    set p0 [expr {[lindex $phases 0] - $offset}]
    foreach t1 [lrange $times 1 end] p1 [lrange $phases 1 end] {
        set p1 [expr {$p1 - $offset}]
        if {$t1 < $t0} { error "measure: phase samples go back in time at $t1 s" }
        if {$p1 < $p0 - 1e-9} { error "measure: phase falls at $t1 s" }
        if {$p1 - $p0 >= 1.0} { error "measure: one sample step covers a whole cycle at $t1 s" }
        set whole [expr {floor($p1)}]
        if {$whole > floor($p0)} {
            lappend edges [expr {$t0 + ($whole - $p0) * ($t1 - $t0) / ($p1 - $p0)}]
        }
        set t0 $t1
        set p0 $p1
    }
    return $edges
}

proc ::measure::require_edges {edges count what} {
    if {[llength $edges] < $count} { error "measure: $what needs $count edges, got [llength $edges]" }
}

# Mean frequency of a list of edges of one direction
proc ::measure::frequency {edges} {
    require_edges $edges 2 frequency
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

proc ::measure::window {edges start stop} {
    return [lmap edge $edges {expr {$edge >= $start && $edge < $stop ? $edge : [continue]}}]
}

# A clock at another frequency, a missing edge or a window of two edges would read a small TIE,
# because each edge is matched to its nearest ideal cycle. The window must therefore hold one edge
# a cycle of fout, and as many edges as its span holds cycles, within one.
proc ::measure::check_clock {edges fout start stop} {
    set expected [expr {($stop - $start) * $fout}]
    if {abs([llength $edges] - $expected) > 1} {
        error "measure: window holds [llength $edges] edges,\
            [format %.1f $expected] expected at [format %.6g $fout] Hz"
    }
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        set steps [expr {round(($t1 - $t0) * $fout)}]
        if {$steps != 1} {
            error "measure: edges at $t0 and $t1 s are $steps cycles apart at [format %.6g $fout] Hz"
        }
    }
}

# Time-interval error of edges against an ideal clock at fout with a least-squares phase.
# Returns the list of errors in the window [start, stop).
proc ::measure::tie_values {edges fout start stop} {
    set edges [window $edges $start $stop]
    require_edges $edges 2 TIE
    check_clock $edges $fout $start $stop
    set first [lindex $edges 0]
    set residues {}
    foreach edge $edges {
        set cycle [expr {round(($edge - $first) * $fout)}]
        lappend residues [expr {$edge - $first - $cycle / $fout}]
    }
    set mean [expr {[tcl::mathop::+ {*}$residues] / [llength $residues]}]
    return [lmap residue $residues {expr {$residue - $mean}}]
}

# Peak-to-peak TIE over cycles reference cycles from start, ideal clock at n x fref
proc ::measure::tie {edges n fref start cycles} {
    set values [tie_values $edges [expr {$n * $fref}] $start [expr {$start + $cycles / $fref}]]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Edge lists are sorted, so the searches bisect.
proc ::measure::nearest {edges time} {
    require_edges $edges 1 nearest
    set index [lsearch -bisect -real $edges $time]
    if {$index < 0} { return [lindex $edges 0] }
    set below [lindex $edges $index]
    if {$index + 1 >= [llength $edges]} { return $below }
    set above [lindex $edges [expr {$index + 1}]]
    return [expr {abs($above - $time) < abs($below - $time) ? $above : $below}]
}

proc ::measure::last_before {edges time} {
    set index [lsearch -bisect -real $edges $time]
    if {$index < 0} { error "measure: no edge before $time" }
    return [lindex $edges $index]
}

proc ::measure::first_after {edges time} {
    set index [expr {[lsearch -bisect -real $edges $time] + 1}]
    if {$index >= [llength $edges]} { error "measure: no edge after $time" }
    return [lindex $edges $index]
}

# Mean of (fb edge - reference edge) over the reference edges in [start, stop), each
# reference edge paired with the nearest fb edge
proc ::measure::static_phase_error {fb_edges ref_edges start stop} {
    set refs [window $ref_edges $start $stop]
    require_edges $refs 1 "static phase error"
    require_edges $fb_edges 1 "static phase error"
    set sum 0.0
    foreach ref $refs {
        set sum [expr {$sum + [nearest $fb_edges $ref] - $ref}]
    }
    return [expr {$sum / [llength $refs]}]
}

# Block delay: for each edge of to within [start, stop), the time since the last edge of from before it.
# Returns the mean. None, an edge of to with no edge of from within longest before it, or delays that
# spread by more than spread are errors.
proc ::measure::lag {from to start stop longest spread} {
    set targets [window $to $start $stop]
    require_edges $targets 1 "block delay"
    set delays {}
    foreach edge $targets {
        set index [lsearch -bisect -real $from $edge]
        if {$index < 0 || $edge - [lindex $from $index] > $longest} {
            error "measure: no starting edge within [format %.3g $longest] s before the edge at $edge s"
        }
        lappend delays [expr {$edge - [lindex $from $index]}]
    }
    set low [tcl::mathfunc::min {*}$delays]
    set high [tcl::mathfunc::max {*}$delays]
    if {$high - $low > $spread} {
        error "measure: block delays spread from [format %.4g $low] to [format %.4g $high] s"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# Edges of an ideal ring phase: edges of ph0 moved by k eighths of period
proc ::measure::ring_phase {edges k period} {
    return [lmap edge $edges {expr {$edge + $k * $period / 8.0}}]
}

# Figures printed as "name = value" lines by another bench, as a dict. A figure that is missing, printed
# twice or not a number is an error.
proc ::measure::printed {text names} {
    set figures {}
    foreach name $names {
        set values [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
        if {[llength $values] == 0} { error "measure: no figure $name" }
        if {[llength $values] > 2} { error "measure: figure $name printed more than once" }
        set value [string trim [lindex $values 1]]
        require_finite [list $value] $name
        dict set figures $name $value
    }
    return $figures
}

proc ::measure::require_finite {values what} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "measure: $what value '$value' is not a number"
        }
    }
}

# Lock judgement of a loop run started in lock, one entry a reference cycle: the DCO edges in each
# fb cycle, the error (fb less reference at the detector, seconds), the model's error from the
# same start state, and the detector decisions (early_q). A loop with no feedback, a wrong sign or
# an offset that the model lacks may still cross zero and stay small for 24 cycles at the final
# gear, so the drift is taken against the model and not against zero.
proc ::measure::lock_judgement {counts n errors model_errors decisions} {
    set error_limit 15e-12
    set drift_limit 1e-12
    set window 20

    # input
    if {![string is integer -strict $n] || $n < 1} {
        error "measure: divide ratio '$n' is not a positive integer"
    }
    set cycles [llength $counts]
    foreach name {errors model_errors decisions} {
        if {[llength [set $name]] != $cycles} {
            error "measure: lock judgement has [llength [set $name]] $name for $cycles edge counts"
        }
    }
    if {$cycles < $window} { error "measure: lock judgement needs $window cycles, got $cycles" }
    foreach count $counts {
        if {![string is integer -strict $count]} { error "measure: edge count '$count' is not an integer" }
    }
    require_finite $errors "phase error"
    require_finite $model_errors "model phase error"
    foreach decision $decisions {
        if {$decision ni {0 1}} { error "measure: decision '$decision' is not 0 or 1" }
    }
    set reasons {}

    # N DCO edges every cycle
    set count_ok 1
    set cycle 0
    foreach count $counts {
        if {$count != $n} {
            set count_ok 0
            lappend reasons "cycle $cycle holds $count DCO edges, not $n"
        }
        incr cycle
    }

    # error bound
    set worst_error 0.0
    foreach value $errors { set worst_error [expr {max($worst_error, abs($value))}] }
    if {$worst_error > $error_limit} {
        lappend reasons [format "error reaches %.2f ps, over %.0f ps" [expr {$worst_error * 1e12}] \
            [expr {$error_limit * 1e12}]]
    }

    # decisions turn
    set sign_changes 0
    foreach previous [lrange $decisions 0 end-1] decision [lrange $decisions 1 end] {
        if {$decision != $previous} { incr sign_changes }
    }
    if {$sign_changes < 2} {
        lappend reasons "the decisions [lindex {{never change sign} {change sign only once}} $sign_changes]"
    }

    # drift against the model, last cycles
    set differences [lmap value [lrange $errors end-[expr {$window - 1}] end] \
        model [lrange $model_errors end-[expr {$window - 1}] end] {expr {$value - $model}}]
    set drift [expr {[dict get [fit_line $differences] slope] * ($window - 1)}]
    if {abs($drift) >= $drift_limit} {
        set text "error less the model's drifts %.2f ps over the last %d cycles, %.0f ps allowed"
        lappend reasons [format $text [expr {$drift * 1e12}] $window [expr {$drift_limit * 1e12}]]
    }

    return [dict create locked [expr {[llength $reasons] == 0}] count_ok $count_ok \
        worst_error $worst_error sign_changes $sign_changes drift $drift reasons $reasons]
}

# Least-squares fit of values = a cos(2 pi f t) + b sin(2 pi f t) + c + d (t - t0) / span, with t0
# the first time. Returns the coefficients {a b c d} followed by t0 and span.
proc ::measure::sine_terms {times values frequency} {
    if {[llength $times] != [llength $values] || [llength $times] < 5} {
        error "measure: sine fit needs five or more samples"
    }
    set t0 [lindex $times 0]
    set span [expr {[lindex $times end] - $t0}]
    if {$span <= 0} { error "measure: sine fit over no time" }
    set matrix [lrepeat 4 [lrepeat 5 0.0]]
    foreach t $times v $values {
        set angle [expr {2.0 * acos(-1) * $frequency * $t}]
        set row [list [expr {cos($angle)}] [expr {sin($angle)}] 1.0 [expr {($t - $t0) / $span}]]
        for {set i 0} {$i < 4} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $ri * [lindex $row $j]}]
            }
            lset matrix $i 4 [expr {[lindex $matrix $i 4] + $ri * $v}]
        }
    }
    return [list {*}[solve $matrix] $t0 $span]
}

# Amplitude sqrt(a^2 + b^2) and phase atan2(-b, a) of the fit above
proc ::measure::sine_fit {times values frequency} {
    lassign [sine_terms $times $values $frequency] a b
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}]]
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc ::measure::solve {matrix} {
    set size [llength $matrix]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} { error "measure: singular fit" }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Time displacement of each edge from an ideal clock at fout, with the edge times
proc ::measure::displacements {edges fout start stop} {
    set edges [window $edges $start $stop]
    set values [tie_values $edges $fout $start $stop]
    return [list $edges $values]
}

# Reference spur in dBc at offset fref from the phase of the edges in [start, stop).
# The phase deviation is sampled once a DCO cycle; small-angle dBc = 20 log10(amplitude / 2).
proc ::measure::spur_dbc {edges n fref start stop} {
    set fout [expr {$n * $fref}]
    lassign [displacements $edges $fout $start $stop] times values
    set phases [lmap value $values {expr {2.0 * acos(-1) * $fout * $value}}]
    lassign [sine_fit $times $phases $fref] amplitude
    if {$amplitude <= 0} { return -Inf }
    return [expr {20.0 * log10($amplitude / 2.0)}]
}

# Value of a piecewise-linear function, points {time value} in time order, at time t
proc ::measure::interpolate {points t} {
    set index [lsearch -bisect -real -index 0 $points $t]
    if {$index < 0 || $index >= [llength $points] - 1} {
        if {$index == [llength $points] - 1 && $t == [lindex $points end 0]} { return [lindex $points end 1] }
        error "measure: time $t is outside the known points"
    }
    lassign [lindex $points $index] t0 v0
    lassign [lindex $points [expr {$index + 1}]] t1 v1
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Phase transfer at fm of a loop whose oscillator adds a known time error of its own (points {time
# error}). That error reaches the output through 1 - H and the reference through H, so with O, R and X
# the complex components at fm of the output, the reference and the known error, H = (O - X) / (R - X).
# Without the known error a noisy oscillator's own wander at fm reads as transfer. Without KNOWN, X is
# zero. The standard uncertainty comes from the residual, the output displacement
# less the known error and the fitted sinusoid. Its components at the neighbouring frequencies
# fm + k/T (k = -2 .. 2 but 0, none below 1.5/T, T the window's span) give the residual's level per
# quadrature near fm, which is the noise that the fit at fm picks up. The reference is clean and X is
# known, so the whole uncertainty is that level over |R - X|.
proc ::measure::transfer_estimate {out_edges ref_edges n fref fm start stop {known {}}} {
    set pi [expr {acos(-1)}]
    lassign [displacements $out_edges [expr {$n * $fref}] $start $stop] times values
    if {$known ne ""} {
        set errors [lmap t $times {interpolate $known $t}]
    } else {
        set errors [lrepeat [llength $times] 0.0]
    }
    set own [lmap v $values x $errors {expr {$v - $x}}]

    # output less known error
    lassign [sine_terms $times $own $fm] a b c d t0 span
    set residual [lmap t $times v $own {
        set angle [expr {2.0 * $pi * $fm * $t}]
        expr {$v - $a * cos($angle) - $b * sin($angle) - $c - $d * ($t - $t0) / $span}
    }]
    lassign [sine_terms $times $errors $fm] xa xb

    # residual level beside fm
    set squares {}
    foreach k {-2 -1 1 2} {
        set f [expr {$fm + $k / $span}]
        if {$f < 1.5 / $span} continue
        lassign [sine_terms $times $residual $f] ra rb
        lappend squares [expr {($ra * $ra + $rb * $rb) / 2.0}]
    }
    if {[llength $squares] < 2} { error "measure: the window holds too few periods of $fm Hz for a noise level" }
    set level [expr {sqrt([tcl::mathop::+ {*}$squares] / [llength $squares])}]

    # reference
    lassign [displacements $ref_edges $fref $start $stop] ref_times ref_values
    lassign [sine_terms $ref_times $ref_values $fm] ra rb
    # a femtosecond floor, since an unmodulated reference still fits a few zeptoseconds
    if {hypot($ra, $rb) < 1e-15} { error "measure: no reference modulation at $fm Hz" }
    set input [expr {hypot($ra - $xa, $rb - $xb)}]
    if {$input <= 0} { error "measure: the reference less the known error has no component at $fm Hz" }
    return [dict create gain [expr {hypot($a, $b) / $input}] uncertainty [expr {$level / $input}] \
        noise $level input $input]
}

# -3 dB frequency from {frequency gain uncertainty} triples in any order, gains as magnitudes with unity
# in band. The crossing is the highest frequency at which the response falls through -3 dB,
# interpolated in log frequency and dB. Its standard uncertainty in Hz is
# propagated from the standard uncertainties of the two points it lies between, taken as independent.
# A point uncertain by over half its gain makes the uncertainty Inf, because its dB value then swings
# from +3.5 to -6 dB and a first-order propagation no longer holds.
# Returns bandwidth, uncertainty, the frequencies below and above the crossing, and each one's part of
# the uncertainty (below_part, above_part).
proc ::measure::bandwidth_estimate {points} {
    if {[llength $points] < 2} { error "measure: bandwidth needs two or more points" }
    foreach point $points {
        if {[llength $point] != 3} { error "measure: bandwidth point '$point' is not a frequency, gain and uncertainty" }
        lassign $point f g u
        foreach value $point {
            if {![string is double -strict $value]} { error "measure: bandwidth point '$point' is not numeric" }
        }
        if {$f <= 0 || $g <= 0} { error "measure: bandwidth point '$point' is not positive" }
        if {$u < 0} { error "measure: bandwidth point '$point' has a negative uncertainty" }
    }
    set points [lsort -real -index 0 $points]
    set level [expr {-20.0 * log10(sqrt(2.0))}]
    set found ""
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 g0 u0
        lassign [lindex $points $i] f1 g1 u1
        set d0 [expr {20.0 * log10($g0)}]
        set d1 [expr {20.0 * log10($g1)}]
        if {$d0 >= $level && $d1 < $level} {
            set span [expr {log10($f1) - log10($f0)}]
            set x [expr {log10($f0) + ($level - $d0) * $span / ($d1 - $d0)}]
            set found [expr {10.0 ** $x}]

            # x = log f0 + (L - d0) span / (d1 - d0); a dB error of 20 u / (g ln 10)
            set dx0 [expr {($level - $d1) * $span / ($d1 - $d0) ** 2}]
            set dx1 [expr {-($level - $d0) * $span / ($d1 - $d0) ** 2}]
            set e0 [expr {20.0 * $u0 / ($g0 * log(10.0))}]
            set e1 [expr {20.0 * $u1 / ($g1 * log(10.0))}]
            set below_part [expr {$u0 > $g0 / 2 ? Inf : $found * log(10.0) * abs($dx0 * $e0)}]
            set above_part [expr {$u1 > $g1 / 2 ? Inf : $found * log(10.0) * abs($dx1 * $e1)}]
            set below $f0
            set above $f1
        }
    }
    if {$found eq ""} { error "measure: the response does not cross -3 dB between the points" }
    return [dict create bandwidth $found uncertainty [expr {hypot($below_part, $above_part)}] \
        below $below above $above below_part $below_part above_part $above_part]
}

# Of values that must lie within low to high, the one nearest either end (first of equals)
proc ::measure::least_margin {values low high} {
    if {[llength $values] == 0} { error "measure: no values to pick from" }
    require_finite [list $low $high {*}$values] "margin"
    if {!($low < $high)} { error "measure: the range $low to $high is empty" }
    set worst ""
    foreach value $values {
        set margin [expr {min($value - $low, $high - $value)}]
        if {$worst eq "" || $margin < $least} {
            set worst $value
            set least $margin
        }
    }
    return $worst
}

# Largest gain of (frequency gain ...) points, in dB
proc ::measure::peaking_db {points} {
    if {[llength $points] == 0} { error "measure: no points for peaking" }
    set largest 0.0
    foreach point $points {
        if {[llength $point] < 2} { error "measure: peaking point '$point' has no gain" }
        set gain [lindex $point 1]
        require_finite [list $gain] "gain"
        if {$gain <= 0} { error "measure: peaking point '$point' is not positive" }
        set largest [expr {max($largest, $gain)}]
    }
    return [expr {20.0 * log10($largest)}]
}

# Step response against the model: errors (fb less reference, seconds) of the transistor and model runs
# from the same state, one a cycle, with the reference delayed by step from cycle first on. Returns the
# largest difference over the count cycles from first, as a share of the step, and the step each run
# shows at cycle first. A step that either run does not show within a quarter is refused, because the
# comparison would then measure the stimulus and not the loop.
proc ::measure::step_error {errors model_errors step first count} {
    if {![string is double -strict $step] || $step <= 0} { error "measure: step '$step' is not positive" }
    if {![string is integer -strict $first] || $first < 1} {
        error "measure: the step must follow at least one cycle, got first '$first'"
    }
    if {![string is integer -strict $count] || $count < 1} { error "measure: cycle count '$count' is not positive" }
    foreach name {errors model_errors} {
        if {[llength [set $name]] < $first + $count} {
            error "measure: step response has [llength [set $name]] $name, needs [expr {$first + $count}]"
        }
    }
    require_finite $errors "phase error"
    require_finite $model_errors "model phase error"

    # the reference comes later, so fb less reference falls by the step
    set shown {}
    foreach name {errors model_errors} {
        set list [set $name]
        set jump [expr {[lindex $list [expr {$first - 1}]] - [lindex $list $first]}]
        if {abs($jump - $step) > 0.25 * $step} {
            error [format "measure: the %s show a step of %.2f ps, not %.2f ps" \
                [string map {_ " "} $name] [expr {$jump * 1e12}] [expr {$step * 1e12}]]
        }
        lappend shown $jump
    }

    set worst 0.0
    foreach error [lrange $errors $first [expr {$first + $count - 1}]] \
            model [lrange $model_errors $first [expr {$first + $count - 1}]] {
        set worst [expr {max($worst, abs($error - $model))}]
    }
    return [dict create share [expr {$worst / $step}] step_shown [lindex $shown 0] \
        model_step_shown [lindex $shown 1]]
}

# Least-squares line through values taken one an index: slope per index, mean index and mean value
proc ::measure::fit_line {values} {
    set n [llength $values]
    if {$n < 2} { error "measure: a line needs two values, got $n" }
    require_finite $values "line"
    set mean_index [expr {($n - 1) / 2.0}]
    set mean_value [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set covariance 0.0
    set variance 0.0
    set index 0
    foreach value $values {
        set covariance [expr {$covariance + ($index - $mean_index) * ($value - $mean_value)}]
        set variance [expr {$variance + ($index - $mean_index) ** 2}]
        incr index
    }
    return [dict create slope [expr {$covariance / $variance}] mean_index $mean_index mean_value $mean_value]
}

# Mean of a waveform column between two times, trapezoidal. The window must lie inside the data.
proc ::measure::window_mean {file column from to} {
    if {!($to > $from)} { error "measure: mean window from $from to $to is empty" }
    set wave [column $file $column]
    set times [dict get $wave times]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: mean window $from to $to leaves the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set sum 0.0
    set previous_time {}
    foreach time $times value [dict get $wave values] {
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
