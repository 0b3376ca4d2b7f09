# Coverage and overlap of the DCO bands
package provide bands 1.0

namespace eval ::bands {}

# One band: dict with f_low and f_high in Hz, f_low < f_high
proc ::bands::check {band} {
    foreach key {f_low f_high} {
        if {![dict exists $band $key]} { error "band has no $key: $band" }
        set value [dict get $band $key]
        if {![string is double -strict $value] || !($value > 0 && $value < 1e30)} { error "band $key is not a positive number: $value" }
    }
    if {[dict get $band f_low] >= [dict get $band f_high]} {
        error "band f_low is not below f_high: $band"
    }
}

# Overlap of two bands, as a share of the narrower band in %; negative for a gap
proc ::bands::pair_overlap {lower upper} {
    set span [expr {min([dict get $lower f_high] - [dict get $lower f_low], [dict get $upper f_high] - [dict get $upper f_low])}]
    return [expr {100.0 * ([dict get $lower f_high] - [dict get $upper f_low]) / $span}]
}

# Summary of a band table (any order): f_low_ghz, f_high_ghz, overlap_pct (least adjacent overlap),
# pairs (overlap of each adjacent pair, lowest frequency first), order (input indices by frequency)
proc ::bands::summary {table} {
    if {[llength $table] < 2} { error "band table needs at least two bands, got [llength $table]" }
    set index 0
    set keyed {}
    foreach band $table {
        check $band
        lappend keyed [list [dict get $band f_low] [dict get $band f_high] $index]
        incr index
    }
    set sorted [lsort -real -index 0 $keyed]

    set pairs {}
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] low_a high_a
        lassign [lindex $sorted $i] low_b high_b
        lappend pairs [pair_overlap [dict create f_low $low_a f_high $high_a] [dict create f_low $low_b f_high $high_b]]
    }
    set highest 0.0
    foreach band $sorted { set highest [expr {max($highest, [lindex $band 1])}] }
    return [dict create \
        f_low_ghz [expr {[lindex $sorted 0 0] / 1e9}] \
        f_high_ghz [expr {$highest / 1e9}] \
        overlap_pct [tcl::mathfunc::min {*}$pairs] \
        pairs $pairs \
        order [lmap band $sorted {lindex $band 2}]]
}

# Position of a target frequency in a coarse range, 0 at f_low and 1 at f_high
proc ::bands::position {range target} {
    check $range
    if {![string is double -strict $target] || !($target > 0)} { error "target is not a positive number: $target" }
    return [expr {($target - [dict get $range f_low]) / ([dict get $range f_high] - [dict get $range f_low])}]
}

# The PVT setting whose coarse range puts the target nearest its middle; ranges is a dict by
# setting of dicts with f_low and f_high. Returns the setting and the target's position there.
proc ::bands::nearest_setting {ranges target} {
    if {[dict size $ranges] == 0} { error "no settings to choose from" }
    set best {}
    dict for {setting range} $ranges {
        set position [position $range $target]
        if {$best eq "" || abs($position - 0.5) < abs([lindex $best 1] - 0.5)} {
            set best [list $setting $position]
        }
    }
    return $best
}

# Coarse, mid and fine code for a target within one setting's coarse range. The period is linear in
# the fine units switched on: a band step is 184 units, a mid step 32, and a band spans 288, so the
# range's ends (units 0 and 3048) give the units for the target. The band is the one whose middle
# is nearest, and the mid step the one that leaves the fine code nearest 32.
proc ::bands::code_for {range target} {
    check $range
    set t_top [expr {1.0 / [dict get $range f_high]}]
    set t_bottom [expr {1.0 / [dict get $range f_low]}]
    set units [expr {(1.0 / $target - $t_top) / ($t_bottom - $t_top) * 3048}]
    set coarse [expr {max(0, min(15, round(($units - 144) / 184.0)))}]
    set mid [expr {max(0, min(7, round(($units - 184 * $coarse - 32) / 32.0)))}]
    set fine [expr {max(0, min(64, round($units - 184 * $coarse - 32 * $mid)))}]
    return [dict create coarse $coarse mid $mid fine $fine]
}
