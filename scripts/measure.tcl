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
# the first time; without drift the d term is left out. Returns the coefficients {a b c ?d?} followed by
# t0 and span.
proc ::measure::sine_terms {times values frequency {drift 1}} {
    if {[llength $times] != [llength $values] || [llength $times] < 5} {
        error "measure: sine fit needs five or more samples"
    }
    set t0 [lindex $times 0]
    set span [expr {[lindex $times end] - $t0}]
    if {$span <= 0} { error "measure: sine fit over no time" }
    set terms [expr {$drift ? 4 : 3}]
    set rows [lmap t $times {
        set angle [expr {2.0 * acos(-1) * $frequency * $t}]
        lrange [list [expr {cos($angle)}] [expr {sin($angle)}] 1.0 [expr {($t - $t0) / $span}]] 0 [expr {$terms - 1}]
    }]
    return [list {*}[least_squares $rows $values] $t0 $span]
}

# Least-squares coefficients of values against the rows of a design matrix, from the normal equations
proc ::measure::least_squares {rows values} {
    set matrix [normal_equations $rows $values]
    return [solve $matrix]
}

proc ::measure::normal_equations {rows values} {
    set terms [llength [lindex $rows 0]]
    set matrix [lrepeat $terms [lrepeat [expr {$terms + 1}] 0.0]]
    foreach row $rows v $values {
        if {[llength $row] != $terms} { error "measure: design rows of unequal length" }
        for {set i 0} {$i < $terms} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < $terms} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $ri * [lindex $row $j]}]
            }
            lset matrix $i $terms [expr {[lindex $matrix $i $terms] + $ri * $v}]
        }
    }
    return $matrix
}

# As least_squares, with each coefficient's standard uncertainty from the residual. Returns
# {coefficients uncertainties rms}; the fit needs more values than terms.
proc ::measure::least_squares_uncertain {rows values} {
    set terms [llength [lindex $rows 0]]
    set count [llength $values]
    if {$count <= $terms} { error "measure: $count values cannot fit $terms terms with a residual" }
    set matrix [normal_equations $rows $values]
    set coefficients [solve $matrix]
    set sum 0.0
    foreach row $rows v $values {
        set fitted 0.0
        foreach x $row c $coefficients { set fitted [expr {$fitted + $x * $c}] }
        set sum [expr {$sum + ($v - $fitted) ** 2}]
    }
    set variance [expr {$sum / ($count - $terms)}]
    # diagonal of the inverse normal matrix, one unit column at a time
    set uncertainties {}
    for {set k 0} {$k < $terms} {incr k} {
        set unit $matrix
        for {set i 0} {$i < $terms} {incr i} { lset unit $i $terms [expr {$i == $k ? 1.0 : 0.0}] }
        lappend uncertainties [expr {sqrt($variance * max(0.0, [lindex [solve $unit] $k]))}]
    }
    return [list $coefficients $uncertainties [expr {sqrt($sum / $count)}]]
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

# Spectrum of the output phase, sampled at the edges in [start, stop), at every multiple of fout / M from
# lowest to highest (M the edge count), in dBc of a line (small-angle, 20 log10 of half the phase amplitude): a straight line through the
# displacement is removed first, and each bin is the fitted amplitude 2 |X| / M. Returns {offset dbc} pairs.
proc ::measure::phase_spectrum {edges fout start stop highest {lowest 0}} {
    lassign [displacements $edges $fout $start $stop] times values
    set count [llength $values]
    set terms [least_squares [lmap t $times {list 1.0 $t}] $values]
    lassign $terms offset slope
    set pi [expr {acos(-1)}]
    set phases [lmap t $times v $values {expr {2.0 * $pi * $fout * ($v - $offset - $slope * $t)}}]
    set step [expr {$fout / $count}]
    set spectrum {}
    for {set k [expr {max(1, int(ceil($lowest / $step - 1e-9)))}]} {$k * $step <= $highest * (1 + 1e-9)} {incr k} {
        set f [expr {$k * $step}]
        set re 0.0
        set im 0.0
        foreach t $times phase $phases {
            set angle [expr {2.0 * $pi * $f * $t}]
            set re [expr {$re + $phase * cos($angle)}]
            set im [expr {$im - $phase * sin($angle)}]
        }
        set amplitude [expr {2.0 * hypot($re, $im) / $count}]
        lappend spectrum [list $f [expr {$amplitude > 0 ? 20.0 * log10($amplitude / 2.0) : -400.0}]]
    }
    if {$spectrum eq ""} { error "measure: no spectrum bin up to $highest Hz" }
    return $spectrum
}

# Mean level, in dBc, of the eight bins of the phase spectrum either side of fref: the floor that a line at
# fref must stand above to be told from the window's noise
proc ::measure::spur_floor_dbc {edges n fref start stop} {
    return [dict get [spur_line $edges $n $fref $start $stop] floor]
}

# The 250 MHz bin and the mean of the 16 bins beside it, from one spectrum. The bin counts as a line only
# where it stands at least margin dB above that floor. Otherwise the spur is reported as the floor plus the
# margin, the largest line that could hide there, so a raised floor raises the figure instead of hiding a
# line. Returns bin, floor, line (1 or 0) and dbc, the line or its bound.
proc ::measure::spur_line {edges n fref start stop {margin 10.0}} {
    set fout [expr {$n * $fref}]
    set count [llength [window $edges $start $stop]]
    if {$count == 0} { error "measure: no edge in the spur window" }
    set step [expr {$fout / $count}]
    set spectrum [phase_spectrum $edges $fout $start $stop [expr {$fref + 8.5 * $step}] [expr {$fref - 8.5 * $step}]]
    set bin {}
    set powers {}
    foreach pair $spectrum {
        lassign $pair f level
        if {abs($f - $fref) < 0.5 * $step} {
            set bin $level
        } else {
            lappend powers [expr {10.0 ** ($level / 10.0)}]
        }
    }
    if {$bin eq ""} { error "measure: no bin at fref in the spur window" }
    if {[llength $powers] != 16} { error "measure: [llength $powers] bins beside fref, not 16" }
    set floor [expr {10.0 * log10([tcl::mathop::+ {*}$powers] / 16.0)}]
    set line [expr {$bin >= $floor + $margin}]
    return [dict create bin $bin floor $floor line $line dbc [expr {$line ? $bin : $floor + $margin}]]
}

# Worst spur of several spur_line results, keyed by N: the highest line or bound, and the N where it stands
proc ::measure::worst_spur {spurs} {
    if {[dict size $spurs] == 0} { error "measure: no spur to pick from" }
    set worst {}
    dict for {n spur} $spurs {
        if {$worst eq "" || [dict get $spur dbc] > [dict get $worst dbc]} { set worst [dict replace $spur n $n] }
    }
    return $worst
}

# RSS reduction of the reference spur, RSS off less RSS on, from two spur_line results. It is a difference of
# lines, so it is withheld, with its reason, where either run holds none.
proc ::measure::rss_gain {off on} {
    set missing {}
    if {![dict get $off line]} { lappend missing "RSS off" }
    if {![dict get $on line]} { lappend missing "RSS on" }
    if {$missing ne ""} {
        return [dict create gain {} reason "no line 10 dB above the bins beside it with [join $missing { or }]"]
    }
    return [dict create gain [expr {[dict get $off bin] - [dict get $on bin]}] reason {}]
}

# Two spur_line results agree with a line in both within tolerance dB, or a line in neither
proc ::measure::spur_agreement {first second {tolerance 6.0}} {
    set lines [expr {[dict get $first line] + [dict get $second line]}]
    if {$lines == 0} { return 1 }
    if {$lines == 1} { return 0 }
    return [expr {abs([dict get $first bin] - [dict get $second bin]) <= $tolerance}]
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

# Spread of a list of errors: rms about the mean, and its standard uncertainty. Neighbouring errors of
# a loop are correlated, so the sample count is corrected by the autocorrelation, summed from lag 1 up to
# 20 or to the first negative lag.
proc ::measure::spread {errors} {
    set count [llength $errors]
    if {$count < 20} { error "measure: a spread needs 20 or more values, got $count" }
    require_finite $errors "spread"
    set mean [expr {[tcl::mathop::+ {*}$errors] / double($count)}]
    set deviations [lmap value $errors {expr {$value - $mean}}]
    set sum 0.0
    foreach value $deviations { set sum [expr {$sum + $value * $value}] }
    if {$sum <= 0} { error "measure: the values do not spread" }
    set sigma [expr {sqrt($sum / $count)}]

    lassign [correlations $deviations] linear squares lags
    return [dict create sigma $sigma uncertainty [expr {$sigma * sqrt((1.0 + 2.0 * $squares) / (2.0 * $count))}] \
        lags $lags]
}

# Positive autocorrelations of deviations: rho at lag 1 up to 20 or to the first negative lag, as their sum
# and the sum of their squares
proc ::measure::correlations {deviations} {
    set count [llength $deviations]
    set sum 0.0
    foreach value $deviations { set sum [expr {$sum + $value * $value}] }
    set linear 0.0
    set squares 0.0
    set lags 0
    for {set lag 1} {$lag <= min(20, $count - 1)} {incr lag} {
        set product 0.0
        foreach a [lrange $deviations 0 end-$lag] b [lrange $deviations $lag end] {
            set product [expr {$product + $a * $b}]
        }
        set rho [expr {$product / $sum}]
        if {$rho < 0} break
        set linear [expr {$linear + $rho}]
        set squares [expr {$squares + $rho * $rho}]
        set lags $lag
    }
    return [list $linear $squares $lags]
}

# Spread of errors that carry a test tone at fm, taken at the given times: a least-squares sinusoid at fm
# (with the mean) and the rms of what is left, s, give sigma = sqrt(A^2 / 2 + s^2). The tone's amplitude A is
# fitted over the window and known to s sqrt(2 (1 + 2 sum rho) / M); s is known to s sqrt((1 + 2 sum rho^2) /
# (2 M)), the correlations those of the residual. The uncertainty of sigma is theirs, propagated.
proc ::measure::tone_spread {errors times fm} {
    set count [llength $errors]
    if {$count < 20} { error "measure: a spread needs 20 or more values, got $count" }
    if {[llength $times] != $count} { error "measure: [llength $times] times for $count errors" }
    require_finite [list {*}$errors {*}$times $fm] "tone spread"
    if {!($fm > 0)} { error "measure: the tone frequency '$fm' is not above zero" }
    lassign [sine_terms $times $errors $fm 0] cosine sine mean
    set w [expr {2.0 * acos(-1) * $fm}]
    set residual [lmap e $errors t $times {expr {$e - $mean - $cosine * cos($w * $t) - $sine * sin($w * $t)}}]
    set sum 0.0
    foreach value $residual { set sum [expr {$sum + $value * $value}] }
    if {$sum <= 0} { error "measure: nothing is left beside the tone" }
    set rest [expr {sqrt($sum / $count)}]
    lassign [correlations $residual] linear squares lags
    set amplitude [expr {hypot($cosine, $sine)}]
    set amplitude_u [expr {$rest * sqrt(2.0 * (1.0 + 2.0 * $linear) / $count)}]
    set rest_u [expr {$rest * sqrt((1.0 + 2.0 * $squares) / (2.0 * $count))}]
    set sigma [expr {sqrt($amplitude ** 2 / 2.0 + $rest ** 2)}]
    set uncertainty [expr {hypot($amplitude * $amplitude_u / 2.0, $rest * $rest_u) / $sigma}]
    return [dict create sigma $sigma uncertainty $uncertainty amplitude $amplitude amplitude_uncertainty $amplitude_u \
        rest $rest rest_uncertainty $rest_u lags $lags]
}

# Complex products and quotients of {re im} pairs
proc ::measure::complex_times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::measure::complex_over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::measure::require_loop {g kp ki latency fref} {
    require_finite [list $g $kp $ki $fref] "loop"
    if {!($g > 0) || !($fref > 0)} { error "measure: loop gain step '$g' and fref '$fref' must be above zero" }
    if {$kp < 0 || $ki < 0 || !($kp + $ki > 0)} { error "measure: gains '$kp' and '$ki' must be positive" }
    if {![string is integer -strict $latency] || $latency < 0} {
        error "measure: latency '$latency' is not a whole number of cycles"
    }
}

# H of the bang-bang loop linearised about an error of Gaussian spread sigma (s), as {re im}, so the
# detector's gain is sqrt(2/pi)/sigma. One fine LSB held for a reference cycle moves fb by g (s), the code
# is kp times the decision plus an integral of ki times it, and a decision reaches the error latency
# cycles later: L = Kbb g (kp + ki / (1 - 1/z)) z^-latency / (1 - 1/z), H = L / (1 + L),
# z = exp(j 2 pi f / fref).
proc ::measure::linear_response {sigma g kp ki latency fref f} {
    require_loop $g $kp $ki $latency $fref
    require_finite [list $sigma $f] "transfer"
    if {!($sigma > 0) || !($f > 0)} { error "measure: spread '$sigma' and frequency '$f' must be above zero" }
    set w [expr {2.0 * acos(-1) * $f / $fref}]
    set integral [list [expr {1.0 - cos($w)}] [expr {sin($w)}]]
    set path [complex_over [list $ki 0.0] $integral]
    lset path 0 [expr {[lindex $path 0] + $kp}]
    set delay [list [expr {cos($latency * $w)}] [expr {-sin($latency * $w)}]]
    set loop [complex_over [complex_times $path $delay] $integral]
    set gain [expr {sqrt(2.0 / acos(-1)) / $sigma * $g}]
    set loop [list [expr {$gain * [lindex $loop 0]}] [expr {$gain * [lindex $loop 1]}]]
    return [complex_over $loop [list [expr {1.0 + [lindex $loop 0]}] [lindex $loop 1]]]
}

# |H| of the same loop
proc ::measure::linear_transfer {sigma g kp ki latency fref f} {
    lassign [linear_response $sigma $g $kp $ki $latency $fref $f] re im
    return [expr {hypot($re, $im)}]
}

# Spread at frequency f from a single value or from {frequency sigma} points, linear in log f between
# the points and held at the end values beyond them
proc ::measure::spread_at {spreads f} {
    if {[llength $spreads] == 1 && [string is double -strict [lindex $spreads 0]]} { return [lindex $spreads 0] }
    set spreads [lsort -real -index 0 $spreads]
    if {$f <= [lindex $spreads 0 0]} { return [lindex $spreads 0 1] }
    if {$f >= [lindex $spreads end 0]} { return [lindex $spreads end 1] }
    set index [lsearch -bisect -real -index 0 $spreads $f]
    lassign [lindex $spreads $index] f0 s0
    lassign [lindex $spreads [expr {$index + 1}]] f1 s1
    return [expr {$s0 + ($s1 - $s0) * log($f / $f0) / log($f1 / $f0)}]
}

proc ::measure::require_spreads {spreads} {
    if {[llength $spreads] == 0} { error "measure: no spread given" }
    if {[llength $spreads] == 1 && [string is double -strict [lindex $spreads 0]]} {
        set values $spreads
    } else {
        set values {}
        foreach point $spreads {
            if {[llength $point] != 2} { error "measure: spread point '$point' is not a frequency and a spread" }
            lappend values {*}$point
        }
    }
    require_finite $values "spread"
    foreach value $values {
        if {!($value > 0)} { error "measure: spread value '$value' is not above zero" }
    }
}

# -3 dB frequency of the linearised loop and its peaking. The spread is one value, or {frequency sigma}
# points (spread_at) when it depends on the test tone. |H| is scanned at 100 points a decade from 10 kHz to
# fref/2, the highest fall through -3 dB between two scan points is bisected in log f, and the largest
# scan point is refined by golden section between its neighbours.
proc ::measure::linear_bandwidth {spreads g kp ki latency fref} {
    require_spreads $spreads
    require_loop $g $kp $ki $latency $fref
    set level [expr {sqrt(0.5)}]
    set low [expr {log10(1e4)}]
    set high [expr {log10($fref / 2.0)}]
    if {!($high > $low)} { error "measure: fref '$fref' leaves no frequencies above 10 kHz" }
    set steps [expr {int(ceil(($high - $low) * 100))}]
    set scan {}
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {10.0 ** ($low + ($high - $low) * $k / $steps)}]
        lappend scan [list $f [linear_transfer [spread_at $spreads $f] $g $kp $ki $latency $fref $f]]
    }

    # highest crossing
    set bracket {}
    for {set k 0} {$k < $steps} {incr k} {
        if {[lindex $scan $k 1] >= $level && [lindex $scan [expr {$k + 1}] 1] < $level} { set bracket $k }
    }
    if {$bracket eq ""} { error "measure: the linearised response does not cross -3 dB between 10 kHz and fref/2" }
    set a [expr {log10([lindex $scan $bracket 0])}]
    set b [expr {log10([lindex $scan [expr {$bracket + 1}] 0])}]
    for {set k 0} {$k < 50} {incr k} {
        set middle [expr {($a + $b) / 2.0}]
        set f [expr {10.0 ** $middle}]
        if {[linear_transfer [spread_at $spreads $f] $g $kp $ki $latency $fref $f] >= $level} {
            set a $middle
        } else {
            set b $middle
        }
    }
    set bandwidth [expr {10.0 ** (($a + $b) / 2.0)}]

    # peak
    set top 0
    for {set k 1} {$k <= $steps} {incr k} {
        if {[lindex $scan $k 1] > [lindex $scan $top 1]} { set top $k }
    }
    set a [expr {log10([lindex $scan [expr {max(0, $top - 1)}] 0])}]
    set b [expr {log10([lindex $scan [expr {min($steps, $top + 1)}] 0])}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 40} {incr k} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        set fc [expr {10.0 ** $c}]
        set fd [expr {10.0 ** $d}]
        if {[linear_transfer [spread_at $spreads $fc] $g $kp $ki $latency $fref $fc] >=
            [linear_transfer [spread_at $spreads $fd] $g $kp $ki $latency $fref $fd]} {
            set b $d
        } else {
            set a $c
        }
    }
    set peak_frequency [expr {10.0 ** (($a + $b) / 2.0)}]
    set peak [linear_transfer [spread_at $spreads $peak_frequency] $g $kp $ki $latency $fref $peak_frequency]
    set peak [expr {max($peak, [lindex $scan $top 1])}]
    return [dict create bandwidth $bandwidth peaking_db [expr {20.0 * log10($peak)}] peak_frequency $peak_frequency]
}

# Linearised bandwidth with its standard uncertainty from those of the spreads and of g, each taken as
# independent: the bandwidth's central difference against each measured value (1% either side) times
# that value's uncertainty, added in quadrature. The uncertainties are one value, or one a spread point.
proc ::measure::linear_estimate {spreads spread_uncertainties g g_uncertainty kp ki latency fref} {
    require_spreads $spreads
    set single [expr {[llength $spreads] == 1 && [string is double -strict [lindex $spreads 0]]}]
    set count [expr {$single ? 1 : [llength $spreads]}]
    if {[llength $spread_uncertainties] != $count} {
        error "measure: [llength $spread_uncertainties] spread uncertainties for $count spreads"
    }
    require_finite [list {*}$spread_uncertainties $g_uncertainty] "uncertainty"
    foreach value [list {*}$spread_uncertainties $g_uncertainty] {
        if {$value < 0} { error "measure: uncertainty '$value' is negative" }
    }
    set estimate [linear_bandwidth $spreads $g $kp $ki $latency $fref]
    set step 0.01
    set squares 0.0
    for {set index 0} {$index < $count} {incr index} {
        set bandwidths {}
        foreach sign {1 -1} {
            set moved $spreads
            if {$single} {
                set moved [expr {$spreads * (1.0 + $sign * $step)}]
            } else {
                lset moved $index 1 [expr {[lindex $spreads $index 1] * (1.0 + $sign * $step)}]
            }
            lappend bandwidths [dict get [linear_bandwidth $moved $g $kp $ki $latency $fref] bandwidth]
        }
        set value [expr {$single ? $spreads : [lindex $spreads $index 1]}]
        set slope [expr {([lindex $bandwidths 0] - [lindex $bandwidths 1]) / (2.0 * $step * $value)}]
        set squares [expr {$squares + ($slope * [lindex $spread_uncertainties $index]) ** 2}]
    }
    set bandwidths [lmap sign {1 -1} {
        dict get [linear_bandwidth $spreads [expr {$g * (1.0 + $sign * $step)}] $kp $ki $latency $fref] bandwidth
    }]
    set slope [expr {([lindex $bandwidths 0] - [lindex $bandwidths 1]) / (2.0 * $step * $g)}]
    set squares [expr {$squares + ($slope * $g_uncertainty) ** 2}]
    return [dict merge $estimate [dict create uncertainty [expr {sqrt($squares)}]]]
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

# Phase steps of a free-running ring at events, from the edge times of one of its phases. Between code
# changes the ring holds one period, and each switch time starts the next. Events are {type time}: each
# moves every later edge by its type's step, positive when the edges come later. Edges closer after an
# event than its type's settling time (settle: a dict by type, with default for the rest) take no part.
# Two types whose events always fall between the same two kept edges cannot be told apart, and come back
# as one, their names joined by +. Returns dict steps (type -> {step uncertainty}), periods (one more than
# the switches), kept (edges used) and rms (residual).
proc ::measure::event_steps {edges events switches settle} {
    require_finite $edges "event-step edge"
    require_edges $edges 4 "event steps"
    for {set i 1} {$i < [llength $edges]} {incr i} {
        if {!([lindex $edges $i] > [lindex $edges $i-1])} { error "measure: event-step edges are not in time order" }
    }
    if {![dict exists $settle default]} { error "measure: no default settling time" }
    foreach event $events {
        if {[llength $event] != 2} { error "measure: event '$event' is not {type time}" }
        require_finite [lrange $event 1 1] "event time"
    }
    require_finite $switches "switch time"
    set origin [lindex $edges 0]

    # fractional edge index at each switch, at the period before it
    set places {}
    foreach switch $switches {
        set index [lsearch -bisect -real $edges $switch]
        if {$index < 1 || $index >= [llength $edges] - 1} { error "measure: switch at $switch s lies outside the edges" }
        set before [lindex $edges $index]
        lappend places [expr {$index + ($switch - $before) / ($before - [lindex $edges $index-1])}]
    }

    # kept edges and the count of each type's events before them
    set types [lsort -unique [lmap event $events {lindex $event 0}]]
    set kept {}
    set counts {}
    foreach edge $edges index [lsearch -all $edges *] {
        set keep 1
        set row {}
        foreach type $types { dict set row $type 0 }
        foreach event $events {
            lassign $event type time
            if {$time > $edge} continue
            set wait [expr {[dict exists $settle $type] ? [dict get $settle $type] : [dict get $settle default]}]
            if {$edge - $time < $wait} { set keep 0; break }
            dict incr row $type
        }
        if {$keep} {
            lappend kept [list $index $edge]
            lappend counts $row
        }
    }

    # types with the same counts at every kept edge are one; a type with one count throughout is not seen
    set columns {}
    foreach type $types {
        set column [lmap row $counts {dict get $row $type}]
        if {[llength [lsort -unique $column]] < 2} {
            error "measure: no kept edge on both sides of the $type events"
        }
        set joined 0
        dict for {name other} $columns {
            if {$other eq $column} {
                set columns [dict remove $columns $name]
                dict set columns $name+$type $column
                set joined 1
                break
            }
        }
        if {!$joined} { dict set columns $type $column }
    }

    # edge time in ps against 1, index, the index past each switch and the counts
    set rows {}
    set values {}
    foreach pair $kept column_index [lsearch -all $kept *] {
        lassign $pair index edge
        set row [list 1.0 $index]
        foreach place $places { lappend row [expr {max(0.0, $index - $place)}] }
        dict for {name column} $columns { lappend row [lindex $column $column_index] }
        lappend rows $row
        lappend values [expr {($edge - $origin) * 1e12}]
    }
    lassign [least_squares_uncertain $rows $values] coefficients uncertainties rms
    set period [lindex $coefficients 1]
    set periods [list [expr {$period * 1e-12}]]
    foreach shift [lrange $coefficients 2 [expr {1 + [llength $places]}]] {
        set period [expr {$period + $shift}]
        lappend periods [expr {$period * 1e-12}]
    }
    set steps {}
    set position [expr {2 + [llength $places]}]
    foreach name [dict keys $columns] {
        dict set steps $name [list [expr {[lindex $coefficients $position] * 1e-12}] \
            [expr {[lindex $uncertainties $position] * 1e-12}]]
        incr position
    }
    return [dict create steps $steps periods $periods kept [llength $kept] rms [expr {$rms * 1e-12}]]
}
