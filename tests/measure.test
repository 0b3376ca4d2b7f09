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
    near [::measure::transfer $outs $refs 16 250e6 $fm 1e-9 3.9e-6] 0.5 1e-3
} -result ok

proc first_order {fc f} { expr {1.0 / sqrt(1.0 + ($f / $fc) ** 2)} }
proc second_order {fn zeta f} {
    set x [expr {$f / $fn}]
    expr {1.0 / sqrt((1.0 - $x * $x) ** 2 + (2.0 * $zeta * $x) ** 2)}
}

test bandwidth-first-order {-3 dB of a first-order response, points in any order} -body {
    set points [lmap f {4e6 0.5e6 8e6 2e6 1e6 3e6 6e6} {list $f [first_order 3e6 $f]}]
    near [::measure::bandwidth $points] 3e6 0.1e6
} -result ok

test bandwidth-peaking {peaking above 0 dB before the -3 dB crossing} -body {
    # zeta 0.3 peaks at 4.8 dB; -3 dB where |H| = 1/sqrt(2), 1.5 fn
    set zeta 0.3
    set x2 [expr {(1 - 2*$zeta**2) + sqrt((1 - 2*$zeta**2)**2 + 1)}]
    set exact [expr {2e6 * sqrt($x2)}]
    set points [lmap f {5e6 0.5e6 1e6 1.5e6 2e6 2.5e6 3e6 3.5e6 4e6} {list $f [second_order 2e6 $zeta $f]}]
    near [::measure::bandwidth $points] $exact [expr {0.03 * $exact}]
} -result ok

test bandwidth-reversed {points listed high to low give the same crossing} -body {
    set points [lmap f {8e6 6e6 4e6 3e6 2e6 1e6 0.5e6} {list $f [first_order 3e6 $f]}]
    near [::measure::bandwidth $points] 3e6 0.1e6
} -result ok

test bandwidth-no-crossing {a response that stays above -3 dB is an error} -body {
    ::measure::bandwidth [list {1e6 1.0} {2e6 0.9}]
} -returnCodes error -match glob -result {*does not cross*}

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

cleanupTests
