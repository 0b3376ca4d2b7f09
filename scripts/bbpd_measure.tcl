# Waveform measurements for the bang-bang detector bench

namespace eval bbpd {}

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of values; time is under "time".
proc bbpd::read_wrdata {path columns} {
    if {![file exists $path]} { error "no waveform file $path" }
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] != [llength $columns] + 1} {
        close $handle
        error "waveform file $path has columns {$names}, expected time and {$columns}"
    }
    set data [dict create time {}]
    foreach column $columns { dict set data $column {} }
    set keys [linsert $columns 0 time]
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq ""} continue
        if {[llength $fields] != [llength $keys]} {
            close $handle
            error "garbled waveform line in $path: $line"
        }
        foreach key $keys field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "garbled waveform value in $path: $field"
            }
            dict lappend data $key $field
        }
    }
    close $handle
    if {[llength [dict get $data time]] < 2} { error "waveform file $path holds no samples" }
    return $data
}

# Times at which values cross level in direction rise or fall, linearly interpolated
proc bbpd::crossings {times values level direction} {
    if {$direction ni {rise fall}} { error "direction must be rise or fall, not $direction" }
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previous < $level && $value >= $level}]
        } else {
            set hit [expr {$previous > $level && $value <= $level}]
        }
        if {$hit} {
            lappend result [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Value at time t, linearly interpolated
proc bbpd::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} { error "time $t is outside the waveform" }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First element of a sorted list that lies in [from, to), or "" if none
proc bbpd::first_in {list from to} {
    foreach item $list {
        if {$item >= $from && $item < $to} { return $item }
    }
    return ""
}

# Figures of every reference cycle in a detector waveform.
# The time error of cycle k is the fb rising crossing minus the reference rising crossing, both at half
# supply. The decision is 1 (early) when sa_p - sa_n ends above half supply, 20 ps before the falling
# reference edge, and the resolve time is when that difference first passes half supply either way.
# The value read is early_q at the next rising reference edge, and the value held is early_q at this cycle's falling edge, before the flop can act.
proc bbpd::cycle_figures {data vdd} {
    set half [expr {$vdd / 2.0}]
    set times [dict get $data time]
    set ref_rise [bbpd::crossings $times [dict get $data ref] $half rise]
    set ref_fall [bbpd::crossings $times [dict get $data ref] $half fall]
    set fb_rise [bbpd::crossings $times [dict get $data fb] $half rise]
    set fbb_fall [bbpd::crossings $times [dict get $data fb_b] $half fall]
    set difference [lmap p [dict get $data sa_p] n [dict get $data sa_n] {expr {$p - $n}}]
    set early_cross [bbpd::crossings $times $difference $half rise]
    set late_cross [bbpd::crossings $times $difference [expr {-$half}] fall]
    set q_rise [bbpd::crossings $times [dict get $data early_q] $half rise]
    set q_fall [bbpd::crossings $times [dict get $data early_q] $half fall]
    set end [lindex $times end]

    set cycles {}
    set count [llength $ref_rise]
    for {set k 0} {$k < $count} {incr k} {
        set rise [lindex $ref_rise $k]
        set next [expr {$k + 1 < $count ? [lindex $ref_rise [expr {$k + 1}]] : $end}]
        set fall [bbpd::first_in $ref_fall $rise $next]
        set cycle [dict create ref_rise $rise]

        set fb [bbpd::first_in $fb_rise [expr {$rise - 1e-9}] [expr {$rise + 1e-9}]]
        if {$fb ne ""} { dict set cycle error [expr {$fb - $rise}] }
        set fbb [bbpd::first_in $fbb_fall [expr {$rise - 1e-9}] [expr {$rise + 1e-9}]]
        if {$fb ne "" && $fbb ne ""} { dict set cycle fb_skew [expr {$fbb - $fb}] }

        set limit [expr {$fall ne "" ? $fall : $next}]
        set early [bbpd::first_in $early_cross $rise $limit]
        set late [bbpd::first_in $late_cross $rise $limit]
        if {$early ne "" || $late ne ""} {
            if {$late eq "" || ($early ne "" && $early < $late)} {
                dict set cycle resolve [expr {$early - $rise}]
            } else {
                dict set cycle resolve [expr {$late - $rise}]
            }
            set settled [expr {$limit - 0.02e-9}]
            set final [bbpd::value_at $times $difference $settled]
            if {abs($final) > $half} { dict set cycle decision [expr {$final > 0}] }
        }

        if {$fall ne ""} {
            dict set cycle ref_fall $fall
            dict set cycle held [expr {[bbpd::value_at $times [dict get $data early_q] $fall] > $half}]
            set edges [lsort -real [concat [bbpd::first_in $q_rise $fall $next] [bbpd::first_in $q_fall $fall $next]]]
            if {$edges ne ""} { dict set cycle flop_delay [expr {[lindex $edges 0] - $fall}] }
            if {$next < $end} {
                dict set cycle read [expr {[bbpd::value_at $times [dict get $data early_q] $next] > $half}]
                dict set cycle read_level [bbpd::value_at $times [dict get $data early_q] $next]
                if {$edges ne ""} { dict set cycle slack [expr {$next - [lindex $edges end]}] }
            }
        }
        lappend cycles $cycle
    }
    return $cycles
}

# Judges the sweep cycles (all but the first, which sets the starting state).
# Returns a dict: wrong (decisions against the sign of the error), fixed (1 when every cycle's own
# decision, right or wrong, is read at the next rising edge and was not there at its falling edge),
# min_resolved (smallest |error| above which every decision is right), worst_slack, worst_flop_delay
# and the problems found.
proc bbpd::judge {cycles vdd setup} {
    set wrong 0
    set fixed 1
    set problems {}
    set bad_magnitudes {}
    set magnitudes {}
    set worst_slack ""
    set worst_delay ""
    set previous ""
    set index 0
    foreach cycle $cycles {
        if {$index == 0} {
            if {[dict exists $cycle decision]} { set previous [dict get $cycle decision] }
            incr index
            continue
        }
        set missing 0
        foreach key {error decision held read read_level} {
            if {![dict exists $cycle $key]} {
                lappend problems "cycle $index has no $key"
                set missing 1
            }
        }
        if {$missing} {
            set fixed 0
            set previous ""
            incr index
            continue
        }
        set error [dict get $cycle error]
        set decision [dict get $cycle decision]
        lappend magnitudes [expr {abs($error)}]
        if {$decision != ($error < 0)} {
            incr wrong
            lappend bad_magnitudes [expr {abs($error)}]
        }
        if {[dict get $cycle read] != $decision} {
            set fixed 0
            lappend problems "cycle $index read [dict get $cycle read] for decision $decision"
        }
        if {$previous eq "" || [dict get $cycle held] != $previous} {
            set fixed 0
            lappend problems "cycle $index changed early_q before its falling edge"
        }
        set level [dict get $cycle read_level]
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            set fixed 0
            lappend problems "cycle $index early_q at [format %.3f $level] V when read"
        }
        if {$decision != $previous} {
            if {![dict exists $cycle slack] || ![dict exists $cycle flop_delay]} {
                set fixed 0
                lappend problems "cycle $index early_q did not follow its decision after the falling edge"
            } else {
                set slack [dict get $cycle slack]
                if {$slack < $setup} {
                    set fixed 0
                    lappend problems "cycle $index early_q settles [format %.1f [expr {$slack * 1e12}]] ps before the read"
                }
                if {$worst_slack eq "" || $slack < $worst_slack} { set worst_slack $slack }
                set delay [dict get $cycle flop_delay]
                if {$worst_delay eq "" || $delay > $worst_delay} { set worst_delay $delay }
            }
        }
        set previous $decision
        incr index
    }
    set min_resolved ""
    foreach magnitude [lsort -real $magnitudes] {
        set ok 1
        foreach bad $bad_magnitudes {
            if {$bad >= $magnitude} { set ok 0; break }
        }
        if {$ok} { set min_resolved $magnitude; break }
    }
    return [dict create wrong $wrong fixed $fixed min_resolved $min_resolved \
        worst_slack $worst_slack worst_flop_delay $worst_delay problems $problems]
}
