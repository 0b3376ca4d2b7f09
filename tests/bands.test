package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts bands.tcl]

proc band {low high} { dict create f_low [expr {$low * 1e9}] f_high [expr {$high * 1e9}] }
proc near {a b} { expr {abs($a - $b) < 1e-9} }

# known answer: three bands of 0.2 GHz, overlaps 0.08 and 0.05 GHz
test bands-known {coverage and least overlap} -body {
    set s [bands::summary [list [band 3.0 3.2] [band 3.12 3.32] [band 3.27 3.47]]]
    list [near [dict get $s f_low_ghz] 3.0] [near [dict get $s f_high_ghz] 3.47] \
        [near [dict get $s overlap_pct] 25.0] [lmap p [dict get $s pairs] {format %.3f $p}]
} -result {1 1 1 {40.000 25.000}}

test bands-narrower {overlap is a share of the narrower band} -body {
    set s [bands::summary [list [band 3.0 3.4] [band 3.3 3.5]]]
    format %.3f [dict get $s overlap_pct]
} -result 50.000

# the DCO lists its bands highest frequency first (coarse 0 is the fastest)
test bands-order {bands given from the top give the same answer} -body {
    set s [bands::summary [list [band 3.27 3.47] [band 3.12 3.32] [band 3.0 3.2]]]
    list [near [dict get $s f_low_ghz] 3.0] [near [dict get $s f_high_ghz] 3.47] \
        [format %.3f [dict get $s overlap_pct]] [dict get $s order]
} -result {1 1 25.000 {2 1 0}}

test bands-worst-first {least overlap picked when it comes first} -body {
    set s [bands::summary [list [band 3.0 3.2] [band 3.15 3.35] [band 3.27 3.47]]]
    format %.3f [dict get $s overlap_pct]
} -result 25.000

test bands-worst-last {least overlap picked when it comes last} -body {
    set s [bands::summary [list [band 3.0 3.2] [band 3.12 3.32] [band 3.29 3.49]]]
    format %.3f [dict get $s overlap_pct]
} -result 15.000

test bands-gap {a gap gives a negative overlap} -body {
    set s [bands::summary [list [band 3.0 3.2] [band 3.25 3.45]]]
    format %.3f [dict get $s overlap_pct]
} -result -25.000

test bands-missing {a band without f_high fails} -body {
    bands::summary [list [band 3.0 3.2] [dict create f_low 3.1e9]]
} -returnCodes error -match glob -result {band has no f_high*}

test bands-garbled {a band with a word for a frequency fails} -body {
    bands::summary [list [band 3.0 3.2] [dict create f_low 3.1e9 f_high nan]]
} -returnCodes error -match glob -result {*not a positive number*}

test bands-word {a band with text for a frequency fails} -body {
    bands::summary [list [band 3.0 3.2] [dict create f_low 3.1e9 f_high high]]
} -returnCodes error -match glob -result {*not a positive number*}

test bands-swapped {a band with its ends swapped fails} -body {
    bands::summary [list [band 3.0 3.2] [band 3.4 3.1]]
} -returnCodes error -match glob -result {*not below f_high*}

test bands-single {one band has no overlap to report} -body {
    bands::summary [list [band 3.0 3.2]]
} -returnCodes error -match glob -result {*at least two bands*}

test bands-position {position of a target in a coarse range} -body {
    list [format %.3f [bands::position [band 3.0 5.0] 3.5e9]] [format %.3f [bands::position [band 3.0 5.0] 5.5e9]]
} -result {0.250 1.250}

test bands-position-garbled {a target that is not a frequency fails} -body {
    bands::position [band 3.0 5.0] fast
} -returnCodes error -match glob -result {target is not a positive number*}

# settings 0 to 2 with ranges a step of 1.2 apart; 4 GHz sits at 0.75, 0.44 and 0.18
proc ranges {} {
    dict create 0 [band 2.5 4.5] 1 [band 3.0 5.4] 2 [band 3.6 6.48]
}

test bands-setting {the setting that puts the target nearest the middle} -body {
    lassign [bands::nearest_setting [ranges] 4e9] setting position
    list $setting [format %.3f $position]
} -result {1 0.417}

test bands-setting-order {the same choice with the settings listed in reverse} -body {
    set reversed [dict create 2 [dict get [ranges] 2] 1 [dict get [ranges] 1] 0 [dict get [ranges] 0]]
    lindex [bands::nearest_setting $reversed 4e9] 0
} -result 1

test bands-setting-ends {a target beyond every range picks the end setting, either side} -body {
    list [lindex [bands::nearest_setting [ranges] 2e9] 0] [lindex [bands::nearest_setting [ranges] 8e9] 0]
} -result {0 2}

test bands-setting-empty {no settings fails} -body {
    bands::nearest_setting {} 4e9
} -returnCodes error -match glob -result {no settings*}

# a range of 100 ps at unit 0 and 0.1 ps more per unit up to unit 3048
proc range_units {} { dict create f_low [expr {1 / 404.8e-12}] f_high [expr {1 / 100e-12}] }
proc at_units {units} { expr {1 / (100e-12 + 0.1e-12 * $units)} }

test bands-code {coarse 5, mid 3, fine 20 is unit 1036} -body {
    bands::code_for [range_units] [at_units 1036]
} -result {coarse 5 mid 3 fine 20}

test bands-code-low {unit 2900 is coarse 15, mid 3, fine 44} -body {
    bands::code_for [range_units] [at_units 2900]
} -result {coarse 15 mid 3 fine 44}

test bands-code-ends {targets beyond the range clip to its end codes} -body {
    list [bands::code_for [range_units] 20e9] [bands::code_for [range_units] 1e9]
} -result {{coarse 0 mid 0 fine 0} {coarse 15 mid 7 fine 64}}

test bands-code-garbled {a range without f_low fails} -body {
    bands::code_for [dict create f_high 5e9] 4e9
} -returnCodes error -match glob -result {band has no f_low*}

cleanupTests
