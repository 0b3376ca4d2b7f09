# Spacing extractor, core flattening and mismatch draws of the phases bench
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches phases.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests phases]
file mkdir $work

# Eight trapezoid phases of the given period (ps), phase k rising through half the supply at
# k * period / 8 + shift k (ps); ramps of 10 ps, sampled every ps from 0 to stop (ps).
# missing is a list of {phase cycle} whose rising edge is left out (the phase stays low).
proc waves {period shifts stop {missing {}}} {
    set supply 0.7
    set ramp 10.0
    set rows {}
    for {set t 0} {$t <= $stop} {incr t} {
        set row [list [expr {$t * 1e-12}]]
        for {set k 0} {$k < 8} {incr k} {
            set edge [expr {$k * $period / 8.0 + [lindex $shifts $k]}]
            set x [expr {$t - $edge + $ramp / 2.0}]
            set cycle [expr {int(floor($x / $period))}]
            set p [expr {$x - $cycle * $period}]
            if {[lsearch -exact $missing [list $k $cycle]] >= 0} {
                set v 0.0
            } elseif {$p < $ramp} {
                set v [expr {$supply * $p / $ramp}]
            } elseif {$p < $period / 2.0} {
                set v $supply
            } elseif {$p < $period / 2.0 + $ramp} {
                set v [expr {$supply * (1.0 - ($p - $period / 2.0) / $ramp)}]
            } else {
                set v 0.0
            }
            lappend row $v
        }
        lappend rows $row
    }
    return $rows
}

proc ps {values} {
    lmap value $values {format %.3f [expr {abs($value) < 5e-16 ? 0.0 : $value * 1e12}]}
}

proc summary {result} {
    list [ps [dict get $result period]] [dict get $result cycles] [ps [dict get $result errors]] \
        [ps [dict get $result worst]] [dict get $result worst_pair]
}

set none {0 0 0 0 0 0 0 0}

test phases-known {known shifts give the pair errors, the worst and its pair} -body {
    set rows [waves 250.0 {0 1.5 0 -2 0 1 4 0} 1500]
    summary [phases::spacing $rows 0.7 100e-12 1400e-12 4]
} -result {250.000 4 {1.500 -1.500 -2.000 2.000 1.000 3.000 -4.000 0.000} -4.000 6}

test phases-known-positive {a worst error of positive sign is kept with its sign} -body {
    set rows [waves 240.0 {0 0 0 0 0 2.5 1 0} 1500]
    summary [phases::spacing $rows 0.7 100e-12 1400e-12 4]
} -result {240.000 4 {0.000 0.000 0.000 0.000 2.500 -1.500 -1.000 0.000} 2.500 4}

test phases-swapped {phases 1 and 2 swapped read as errors of a period / 8 and a quarter} -body {
    set rows [lmap row [waves 250.0 $none 1500] {
        list {*}[lrange $row 0 1] [lindex $row 3] [lindex $row 2] {*}[lrange $row 4 end]
    }]
    summary [phases::spacing $rows 0.7 100e-12 1400e-12 4]
} -result {250.000 4 {31.250 -62.500 31.250 0.000 0.000 0.000 0.000 0.000} -62.500 1}

test phases-missing-edge {a phase that misses one rising edge is refused} -body {
    phases::spacing [waves 250.0 $none 1500 {{3 2}}] 0.7 100e-12 1400e-12 4
} -returnCodes error -match glob -result {phase 3 rises 0 times in cycle 1 *}

test phases-extra-edge {a phase that rises twice in a cycle is refused} -body {
    set rows [waves 250.0 $none 1500]
    set rows [lmap row $rows {
        set t [expr {[lindex $row 0] * 1e12}]
        if {$t > 820.5 && $t < 830.5} { lset row 6 0.7 }
        set row
    }]
    phases::spacing $rows 0.7 100e-12 1400e-12 4
} -returnCodes error -match glob -result {phase 5 rises 2 times in cycle *}

test phases-stuck {a phase that does not toggle is refused} -body {
    set rows [lmap row [waves 250.0 $none 1500] { lset row 6 0.35 }]
    phases::spacing $rows 0.7 100e-12 1400e-12 4
} -returnCodes error -match glob -result {phase 5 does not toggle*}

test phases-few-cycles {a window with fewer whole cycles than needed is refused} -body {
    phases::spacing [waves 250.0 $none 1500] 0.7 100e-12 800e-12 4
} -returnCodes error -result {3 edges of phase 0, 4 whole cycles are needed}

test phases-period-high {a period far from 4 GHz is refused} -body {
    phases::spacing [waves 125.0 $none 1500] 0.7 100e-12 1400e-12 4
} -returnCodes error -match glob -result {period 125.00 ps is outside 3.5 to 4.5 GHz}

test phases-period-low {a period far below 3.5 GHz is refused} -body {
    phases::spacing [waves 330.0 $none 2500] 0.7 100e-12 2400e-12 4
} -returnCodes error -match glob -result {period 330.00 ps is outside 3.5 to 4.5 GHz}

test phases-file {a written waveform reads back to the same spacing} -body {
    set file [file join $work waves.txt]
    set handle [open $file w]
    puts $handle "time v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)"
    foreach row [waves 250.0 {0 0 0.25 0.75 0 0 0 0} 1500] { puts $handle [join [lmap v $row {format %.9e $v}]] }
    close $handle
    summary [phases::spacing [phases::read_table $file] 0.7 100e-12 1400e-12 4]
} -result {250.000 4 {0.000 0.250 0.500 -0.750 0.000 0.000 0.000 0.000} -0.750 3}

test phases-garbled {a garbled waveform line is refused} -body {
    phases::read_table [file join $cases phases_garbled.txt]
} -returnCodes error -match glob -result {garbled waveform line:*}

test phases-short-line {a waveform line with a missing column is refused} -body {
    phases::read_table [file join $cases phases_short_line.txt]
} -returnCodes error -match glob -result {waveform line has 8 fields:*}

test phases-columns {a waveform of other vectors is refused} -body {
    phases::read_table [file join $cases phases_columns.txt]
} -returnCodes error -match glob -result {waveform columns are not *}

test phases-no-file {a missing waveform is refused} -body {
    phases::read_table [file join $cases phases_none.txt]
} -returnCodes error -match glob -result {no waveform *}

test phases-worst-seed {the worst seed is the largest magnitude, in either order} -body {
    set a [dict create 11 {worst 2e-12} 23 {worst -3e-12} 37 {worst 1e-12}]
    set b [dict create 37 {worst 1e-12} 23 {worst -3e-12} 11 {worst 2e-12}]
    set c [dict create 23 {worst -3e-12} 11 {worst 2e-12} 37 {worst 4e-12}]
    list [phases::worst_seed $a] [phases::worst_seed $b] [phases::worst_seed $c]
} -result {23 23 37}

test phases-worst-seed-empty {no seed results is refused} -body {
    phases::worst_seed {}
} -returnCodes error -result {no results to pick from}

test phases-numbers {SPICE numbers with scale suffixes} -body {
    lmap text {40n 20e-9 1.5f 3meg 2 0.2p} {format %.4g [phases::number $text]}
} -result {4e-08 2e-08 1.5e-15 3e+06 2 2e-13}

test phases-flatten {a two-level netlist flattens with paths on inner nodes and devices} -body {
    set cells [phases::read_cells [file join $cases phases_cells.spice]]
    lmap element [phases::flatten $cells top] {
        lassign $element kind name nodes rest
        list $kind $name $nodes $rest
    }
} -result {{n xa.n1 {mid in vdd vdd} {pmos_lvt l=40n nfin=4}} {n xa.n2 {mid in 0 0} {nmos_lvt l=20n nfin=2}} {c xa.cwire1 {xa.m mid} {{cwire*wire_scale}}} {n xb.n1 {out mid vdd vdd} {pmos_lvt l=40n nfin=4}} {n xb.n2 {out mid 0 0} {nmos_lvt l=20n nfin=2}} {c xb.cwire1 {xb.m out} {{cwire*wire_scale}}} {c cout {out 0} {{(cwire + 0.2f*6)*wire_scale}}}}

test phases-sigma {sigma scales with the square root of fins times length over 20 nm} -body {
    list [format %.4f [phases::sigma {pmos_lvt l=40n nfin=4} 0.03]] \
        [format %.4f [phases::sigma {nmos_lvt l=20n nfin=1} 0.03]] \
        [format %.4f [phases::sigma {nmos_lvt nfin=16 l=40n} 0.03]]
} -result {0.0106 0.0300 0.0053}

test phases-sigma-missing {a device without nfin is refused} -body {
    phases::sigma {pmos_lvt l=40n} 0.03
} -returnCodes error -match glob -result {device has no nfin or l:*}

test phases-draws {the draws repeat for a seed and have unit spread} -body {
    expr {srand(11)}
    set first [lmap i {1 2 3} {phases::gaussian}]
    expr {srand(11)}
    set again [lmap i {1 2 3} {phases::gaussian}]
    set sum 0.0
    set squares 0.0
    set count 20000
    for {set i 0} {$i < $count} {incr i} {
        set z [phases::gaussian]
        set sum [expr {$sum + $z}]
        set squares [expr {$squares + $z * $z}]
    }
    set mean [expr {$sum / $count}]
    set spread [expr {sqrt($squares / $count - $mean * $mean)}]
    list [expr {$first eq $again}] [expr {abs($mean) < 0.03}] [expr {abs($spread - 1.0) < 0.03}]
} -result {1 1 1}

test phases-subckt {the flat core carries each device's shift, and zero shifts without a draw} -body {
    set cells [phases::read_cells [file join $cases phases_cells.spice]]
    set elements [phases::flatten $cells top]
    lassign [phases::subckt top_mismatch {in out vdd} $elements 0 0.03] text shifts
    set zero [lmap shift $shifts {lindex $shift 2}]
    expr {srand(5)}
    lassign [phases::subckt top_mismatch {in out vdd} $elements 1 0.03] text shifts
    set lines [lmap line [split $text \n] {expr {[string match N* $line] ? [lindex $line end] : [continue]}}]
    list $zero [llength $lines] [expr {[lsearch -not -glob $lines delvtrand=*] < 0}] \
        [lindex [split $text \n] 0] [lindex [split $text \n] end-1]
} -result {{0.0 0.0 0.0 0.0} 4 1 {.subckt top_mismatch in out vdd} .ends}

test phases-on-target {a period of 249.66 ps reads 4.0054 GHz, and edges inside 1% pass in both directions} -body {
    list [format %.4f [expr {[phases::on_target 249.66e-12 4e9 0.01] * 1e-9}]] \
        [format %.4f [expr {[phases::on_target [expr {1.0 / 4.0396e9}] 4e9 0.01] * 1e-9}]] \
        [format %.4f [expr {[phases::on_target [expr {1.0 / 3.9604e9}] 4e9 0.01] * 1e-9}]]
} -result {4.0054 4.0396 3.9604}

test phases-off-target-high {a setting 1.5% above 4 GHz is refused} -body {
    phases::on_target [expr {1.0 / 4.06e9}] 4e9 0.01
} -returnCodes error -result {the setting runs at 4.0600 GHz, +1.50% from 4 GHz, more than the 1% allowed}

test phases-off-target-low {a setting 1.5% below 4 GHz is refused} -body {
    phases::on_target [expr {1.0 / 3.94e9}] 4e9 0.01
} -returnCodes error -result {the setting runs at 3.9400 GHz, -1.50% from 4 GHz, more than the 1% allowed}

test phases-off-target-double {a period of half or twice 250 ps is refused} -body {
    list [catch {phases::on_target 125e-12 4e9 0.01}] [catch {phases::on_target 500e-12 4e9 0.01}]
} -result {1 1}

test phases-no-period {a missing or garbled period is refused} -body {
    lmap period {{} abc 0 -250e-12} {
        list [catch {phases::on_target $period 4e9 0.01} message] $message
    }
} -result {{1 {no period to check the frequency of: }} {1 {no period to check the frequency of: abc}} {1 {no period to check the frequency of: 0}} {1 {no period to check the frequency of: -250e-12}}}

cleanupTests
