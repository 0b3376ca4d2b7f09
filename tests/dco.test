package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts dco.tcl]

proc code {coarse mid fine {dither 0}} { dict create coarse $coarse mid $mid fine $fine dither $dither }

test dco-decode {every fine code turns on exactly that many units} -body {
    set wrong {}
    for {set fine 0} {$fine <= 64} {incr fine} {
        if {[dco::units_on [code 0 0 $fine]] != $fine} { lappend wrong $fine }
    }
    set wrong
} -result {}

test dco-lines {fine 19 sets rows 0 and 1 and columns 0 to 2} -body {
    set lines [dco::levels [code 5 6 19 1]]
    list [lmap r {0 1 2 3} {dict get $lines row$r}] [lmap c {0 1 2 3} {dict get $lines col$c}] \
        [lmap b {0 1 2 3} {dict get $lines coarse$b}] [lmap b {0 1 2} {dict get $lines mid$b}] [dict get $lines dither]
} -result {{1 1 0 0} {1 1 1 0} {1 0 1 0} {0 1 1} 1}

test dco-range {a fine code beyond 64 fails} -body {
    dco::levels [code 0 0 65]
} -returnCodes error -match glob -result {fine out of range*}

test dco-garbled-code {a code without mid fails} -body {
    dco::levels [dict create coarse 1 fine 3 dither 0]
} -returnCodes error -match glob -result {code has no mid*}

# sine of 250 ps period, rising zero crossings at 0, 250, 500 ps ...
proc sine {period stop {step 1e-12}} {
    set rows {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend rows [list $t [expr {sin(2 * acos(-1) * $t / $period)}] -1e-3 -2e-4 0.7]
    }
    return $rows
}

test dco-crossings {rising crossings of a known sine} -body {
    set edges [dco::crossings [sine 250e-12 1.1e-9] 0.1e-9 1.1e-9]
    lmap t $edges {format %.2f [expr {$t * 1e12}]}
} -result {250.00 500.00 750.00 1000.00}

test dco-windows {two windows of known period and power, in order} -body {
    set rows [concat [sine 250e-12 1.0e-9] [lmap row [sine 200e-12 1.0e-9] {
        lassign $row t v i j s
        list [expr {$t + 1.001e-9}] $v -2e-3 $j $s }]]
    set options [dict create start 0 window 1.0e-9 settle 0.1e-9]
    set result [dco::windows $rows [list [code 0 0 0] [code 1 0 0]] $options]
    lmap w $result {list [format %.2f [expr {[dict get $w period] * 1e12}]] [format %.3f [expr {[dict get $w power] * 1e3}]]}
} -result {{250.00 0.700} {200.00 1.400}}

test dco-window-short {a window with too few edges fails} -body {
    set options [dict create start 0 window 0.45e-9 settle 0.1e-9]
    dco::windows [sine 250e-12 0.45e-9] [list [code 0 0 0]] $options
} -returnCodes error -match glob -result {*period is not measured*}

# periods from a known linear law
proc points {} {
    set points {}
    foreach coarse {0 5 15} { foreach mid {0 7} { foreach fine {0 40} { foreach dither {0 1} {
        set period [expr {200e-12 + 8e-12 * $coarse + 1.5e-12 * $mid + 0.05e-12 * $fine + 0.03e-12 * $dither}]
        lappend points [dict create code [code $coarse $mid $fine $dither] period $period]
    } } } }
    return $points
}

test dco-fit {the fit returns the known law} -body {
    set fit [dco::fit [points]]
    lmap key {t0 tc tm tf td} {format %.4f [expr {[dict get $fit $key] * 1e12}]}
} -result {200.0000 8.0000 1.5000 0.0500 0.0300}

test dco-fit-rms {the fit residual of an exact law is nil} -body {
    expr {[dict get [dco::fit [points]] rms] < 1e-18}
} -result 1

test dco-fit-singular {points that never move the dither fail} -body {
    dco::fit [lmap p [points] { if {[dict get $p code dither]} continue; set p }]
} -returnCodes error -match glob -result {*singular*td*}

test dco-fit-garbled {a point without a period fails} -body {
    dco::fit [lreplace [points] 0 0 [dict create code [code 0 0 0]]]
} -returnCodes error -match glob -result {point has no period*}

test dco-missing {a missing header fails before simulating} -body {
    dco::measure /nonexistent/header.spice /nonexistent/netlist.spice [makeDirectory dco_missing] [list [code 0 0 0]]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
