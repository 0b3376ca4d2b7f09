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

# Time-interval error of edges against an ideal clock at fout with a least-squares phase.
# Returns the list of errors in the window [start, stop).
proc ::measure::tie_values {edges fout start stop} {
    set edges [window $edges $start $stop]
    require_edges $edges 2 TIE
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

# Least-squares fit of values = a cos(2 pi f t) + b sin(2 pi f t) + c + d t.
# Returns the amplitude sqrt(a^2 + b^2) and the phase atan2(-b, a).
proc ::measure::sine_fit {times values frequency} {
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
    set solution [solve $matrix]
    lassign $solution a b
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

# Amplitude of the sinusoidal displacement of edges at frequency fm, in seconds
proc ::measure::modulation {edges fout fm start stop} {
    lassign [displacements $edges $fout $start $stop] times values
    return [lindex [sine_fit $times $values $fm] 0]
}

# Phase transfer at fm: output edge displacement over reference edge displacement
proc ::measure::transfer {out_edges ref_edges n fref fm start stop} {
    set input [modulation $ref_edges $fref $fm $start $stop]
    if {$input <= 0} { error "measure: no reference modulation at $fm Hz" }
    return [expr {[modulation $out_edges [expr {$n * $fref}] $fm $start $stop] / $input}]
}

# -3 dB frequency from (frequency gain) pairs in any order, gains as magnitudes with unity
# in band. The crossing is the highest frequency at which the response falls through -3 dB,
# interpolated in log frequency and dB.
proc ::measure::bandwidth {points} {
    if {[llength $points] < 2} { error "measure: bandwidth needs two or more points" }
    foreach point $points {
        if {[llength $point] != 2} { error "measure: bandwidth point '$point' is not a pair" }
        lassign $point f g
        if {![string is double -strict $f] || ![string is double -strict $g] || $f <= 0 || $g <= 0} {
            error "measure: bandwidth point '$point' is not positive"
        }
    }
    set points [lsort -real -index 0 $points]
    set level [expr {-20.0 * log10(sqrt(2.0))}]
    set found ""
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 g0
        lassign [lindex $points $i] f1 g1
        set d0 [expr {20.0 * log10($g0)}]
        set d1 [expr {20.0 * log10($g1)}]
        if {$d0 >= $level && $d1 < $level} {
            set x [expr {log10($f0) + ($level - $d0) * (log10($f1) - log10($f0)) / ($d1 - $d0)}]
            set found [expr {10.0 ** $x}]
        }
    }
    if {$found eq ""} { error "measure: the response does not cross -3 dB between the points" }
    return $found
}
