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

cleanupTests
