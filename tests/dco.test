package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts dco.tcl]

proc code {coarse mid fine {dither 0} {pvt 3}} { dict create pvt $pvt coarse $coarse mid $mid fine $fine dither $dither }

test dco-decode {every fine code turns on exactly that many units} -body {
    set wrong {}
    for {set fine 0} {$fine <= 64} {incr fine} {
        if {[dco::units_on [code 0 0 $fine]] != $fine} { lappend wrong $fine }
    }
    set wrong
} -result {}

test dco-lines {fine 19 sets rows 0 and 1 and columns 0 to 2} -body {
    set lines [dco::levels [code 5 6 19 1 6]]
    list [lmap r {0 1 2 3} {dict get $lines row$r}] [lmap c {0 1 2 3} {dict get $lines col$c}] \
        [lmap b {0 1 2 3} {dict get $lines coarse$b}] [lmap b {0 1 2} {dict get $lines mid$b}] [dict get $lines dither] \
        [lmap b {0 1 2} {dict get $lines pvt$b}]
} -result {{1 1 0 0} {1 1 1 0} {1 0 1 0} {0 1 1} 1 {0 1 1}}

test dco-pvt-bits {pvt 1 sets only pvt0, pvt 4 only pvt2} -body {
    list [lmap b {0 1 2} {dict get [dco::levels [code 0 0 0 0 1]] pvt$b}] \
        [lmap b {0 1 2} {dict get [dco::levels [code 0 0 0 0 4]] pvt$b}]
} -result {{1 0 0} {0 0 1}}

test dco-pvt-range {a pvt setting beyond 7 fails} -body {
    dco::levels [code 0 0 0 0 8]
} -returnCodes error -match glob -result {pvt out of range*}

test dco-pvt-missing {a code without pvt fails} -body {
    dco::levels [dict create coarse 1 mid 0 fine 3 dither 0]
} -returnCodes error -match glob -result {code has no pvt*}

test dco-range {a fine code beyond 64 fails} -body {
    dco::levels [code 0 0 65]
} -returnCodes error -match glob -result {fine out of range*}

test dco-garbled-code {a code without mid fails} -body {
    dco::levels [dict create pvt 0 coarse 1 fine 3 dither 0]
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
    set options [dict create start 0 window 1.0e-9 settle 0.1e-9 enable 0]
    set result [dco::windows $rows [list [code 0 0 0] [code 1 0 0]] $options]
    lmap w $result {list [format %.2f [expr {[dict get $w period] * 1e12}]] [format %.3f [expr {[dict get $w power] * 1e3}]]}
} -result {{250.00 0.700} {200.00 1.400}}

test dco-window-short {a window with too few edges fails} -body {
    set options [dict create start 0 window 0.45e-9 settle 0.1e-9 enable 0]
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

test dco-fit {the fit returns the known law and its setting} -body {
    set fit [dco::fit [points]]
    list [dict get $fit pvt] [lmap key {t0 tc tm tf td} {format %.4f [expr {[dict get $fit $key] * 1e12}]}]
} -result {3 {200.0000 8.0000 1.5000 0.0500 0.0300}}

test dco-fit-mixed {points of two PVT settings fail, whichever comes first} -body {
    set points [points]
    set other [dict create code [code 1 0 0 0 5] period 210e-12]
    list [catch {dco::fit [concat $points [list $other]]} a] [string match {*mix PVT settings 3 and 5*} $a] \
        [catch {dco::fit [concat [list $other] $points]} b] [string match {*mix PVT settings 5 and 3*} $b]
} -result {1 1 1 1}

test dco-fit-rms {the fit residual of an exact law is nil} -body {
    expr {[dict get [dco::fit [points]] rms] < 1e-18}
} -result 1

# Fine points as the loop bench's local fit takes them: 16, 32, 48, the dither pair and two other codes
proc fine_points {p16 p32 p48} {
    list [dict create code [code 3 2 32 0] period $p32] [dict create code [code 3 2 32 1] period [expr {$p32 + 0.05e-12}]] \
        [dict create code [code 3 2 16 0] period $p16] [dict create code [code 3 2 48 0] period $p48] \
        [dict create code [code 3 3 32 0] period 201e-12] [dict create code [code 4 2 32 0] period 209e-12]
}

test dco-fine-spread {a fine array slower in its upper half: the two slopes' half difference, in either order} -body {
    # slopes 50 and 60 fs a code: 5 fs either side of their mean
    list [format %.2f [expr {[dco::fine_gain_uncertainty [fine_points 200.0e-12 200.8e-12 201.76e-12]] * 1e15}]] \
        [format %.2f [expr {[dco::fine_gain_uncertainty [fine_points 200.0e-12 200.96e-12 201.76e-12]] * 1e15}]] \
        [format %.2f [expr {[dco::fine_gain_uncertainty [fine_points 200.0e-12 200.8e-12 201.6e-12]] * 1e15}]]
} -result {5.00 5.00 0.00}

test dco-fine-spread-missing {no point at fine 48, two at fine 16 or a garbled period fail} -body {
    set points [fine_points 200.0e-12 200.8e-12 201.6e-12]
    list [catch {dco::fine_gain_uncertainty [lrange $points 0 2]} one] [string match "*fine code 48*" $one] \
        [catch {dco::fine_gain_uncertainty [list {*}$points [dict create code [code 3 4 16 0] period 202e-12]]} two] \
        [string match "*2 points at fine code 16*" $two] \
        [catch {dco::fine_gain_uncertainty [lreplace $points 3 3 [dict create code [code 3 2 48 0] period x]]}]
} -result {1 1 1 1 1}

test dco-fit-singular {points that never move the dither fail} -body {
    dco::fit [lmap p [points] { if {[dict get $p code dither]} continue; set p }]
} -returnCodes error -match glob -result {*singular*td*}

test dco-fit-garbled {a point without a period fails} -body {
    dco::fit [lreplace [points] 0 0 [dict create code [code 0 0 0]]]
} -returnCodes error -match glob -result {point has no period*}

# periods of three settings at two codes: setting 0 slower by 2.4, setting 7 is the reference
proc scaled {} {
    set points {}
    foreach {pvt factor} {7 1.0 0 2.4 4 1.5} {
        foreach {coarse period} {0 140e-12 15 230e-12} {
            lappend points [dict create code [code $coarse 0 0 0 $pvt] period [expr {$period * $factor}]]
        }
    }
    return $points
}

test dco-pvt-scale {known period scales against the reference setting} -body {
    set table [dco::pvt_scale [scaled] 7]
    lmap setting {0 4 7} {list $setting [format %.4f [dict get $table $setting scale]] \
        [expr {[dict get $table $setting spread] < 1e-12}]}
} -result {{0 2.4000 1} {4 1.5000 1} {7 1.0000 1}}

test dco-pvt-spread {a code whose ratio departs shows as spread} -body {
    set points [scaled]
    lset points 2 [dict create code [code 0 0 0 0 0] period [expr {140e-12 * 2.4 * 1.1}]]
    set table [dco::pvt_scale $points 7]
    list [format %.4f [dict get $table 0 scale]] [format %.4f [dict get $table 0 spread]]
} -result {2.5171 0.0488}

test dco-pvt-scale-codes {a setting missing a code of the reference fails} -body {
    dco::pvt_scale [lrange [scaled] 0 end-1] 7
} -returnCodes error -match glob -result {setting 4 is not measured*}

test dco-pvt-scale-reference {a reference setting with no points fails} -body {
    dco::pvt_scale [scaled] 2
} -returnCodes error -match glob -result {no points at the reference setting 2}

test dco-schedule {windows of their own lengths follow the lead-in} -body {
    set options [dict create start 0.3e-9 window {1e-9 0.5e-9 2e-9}]
    lmap bound [dco::schedule [list [code 0 0 0] [code 1 0 0] [code 2 0 0]] $options] {
        lmap t $bound {format %.2f [expr {$t * 1e9}]}
    }
} -result {{0.30 1.30} {1.30 1.80} {1.80 3.80}}

test dco-schedule-count {a list of window lengths that does not match the codes fails} -body {
    dco::schedule [list [code 0 0 0] [code 1 0 0]] [dict create start 0 window {1e-9 1e-9 1e-9}]
} -returnCodes error -match glob -result {3 values of window for 2 codes}

test dco-enable-edges {dco_en falls for a held window and rises at the next} -body {
    set codes [list [dict merge [code 15 7 64 0 0] {enable 0}] [code 15 7 64 0 0] \
        [dict merge [code 0 0 0 0 7] {enable 0}] [code 0 0 0 0 7]]
    set options [dict create start 0.3e-9 window 1e-9 edge 20e-12 enable 50e-12 step 4e-12 resistance 1000 load 10e-15]
    lassign [dco::deck header.spice netlist.spice $codes $options] text stop
    regexp -line {^V_dco_en .*$} $text line
    list [format %.2f [expr {$stop * 1e9}]] [regexp -all -inline {[0-9.e+-]+ \{[01]\*vdd\}} $line] [string match {*uic*} $text]
} -result {4.30 {{0 {0*vdd}} {1.3e-09 {0*vdd}} {1.32e-09 {1*vdd}} {2.3e-09 {1*vdd}} {2.32e-09 {0*vdd}} {3.3e-09 {0*vdd}} {3.32e-09 {1*vdd}}} 1}

test dco-enable-first {a first window that runs releases the ring in the lead-in} -body {
    set options [dict create start 0.3e-9 window 1e-9 edge 20e-12 enable 50e-12 step 4e-12 resistance 1000 load 10e-15]
    lassign [dco::deck header.spice netlist.spice [list [code 15 7 64] [code 0 0 0]] $options] text stop
    regexp -line {^V_dco_en .*$} $text line
    regexp -all -inline {[0-9.e+-]+ \{[01]\*vdd\}} $line
} -result {{0 {0*vdd}} {5e-11 {0*vdd}} {7e-11 {1*vdd}}}

test dco-enable-range {an enable other than 0 or 1 fails} -body {
    dco::enables [list [dict merge [code 0 0 0] {enable 2}]]
} -returnCodes error -match glob -result {enable out of range*}

# ring released at 0.2 ns: half swing until 0.45 ns, then full swing, at a 250 ps period
proc release {} {
    set rows {}
    for {set t 0.0} {$t <= 1.5e-9} {set t [expr {$t + 1e-12}]} {
        if {$t < 0.2e-9} {
            set v -0.7
        } else {
            set amplitude [expr {$t < 0.45e-9 ? 0.35 : 0.7}]
            set v [expr {-$amplitude * cos(2 * acos(-1) * ($t - 0.2e-9) / 250e-12)}]
        }
        lappend rows [list $t $v -1e-3 -2e-4 0.7]
    }
    return $rows
}

test dco-start {the first full-swing cycle ends 2.25 periods after the release} -body {
    format %.3f [dco::start_periods [release] 0.2e-9 1.5e-9 250e-12 0.7]
} -result 2.250

test dco-start-none {a ring that never reaches full swing gives -1} -body {
    set rows [lmap row [release] { lassign $row t v i j s; list $t [expr {$v / 2}] $i $j $s }]
    dco::start_periods $rows 0.2e-9 1.5e-9 250e-12 0.7
} -result -1

test dco-held-window {a held window counts its edges and measures no period} -body {
    set options [dict create start 0 window {0.2e-9 1.3e-9} settle 0.1e-9 enable 0]
    set result [dco::windows [release] [list [dict merge [code 0 0 0] {enable 0}] [code 0 0 0]] $options]
    list [dict get [lindex $result 0] held] [dict get [lindex $result 0] edges] \
        [format %.3f [dict get [lindex $result 0] swing]] \
        [format %.2f [expr {[dict get [lindex $result 1] period] * 1e12}]] \
        [format %.3f [dict get [lindex $result 1] start_periods]]
} -result {1 0 0.000 250.00 2.250}

test dco-held-running {a ring that runs through a held window shows edges and full swing} -body {
    set options [dict create start 0 window {0.8e-9 0.7e-9} settle 0.1e-9 enable 0]
    set result [dco::windows [release] [list [dict merge [code 0 0 0] {enable 0}] [code 0 0 0]] $options]
    list [dict get [lindex $result 0] edges] [format %.2f [dict get [lindex $result 0] swing]]
} -result {3 1.00}

# window length rule: 2.5 periods of the frequency expected, times the wire scale
test dco-window-length {2.5 periods of 2 GHz, doubled at wire scale 2} -body {
    lmap scale {1 2} {format %.4f [expr {[dco::window_length 2e9 $scale] * 1e9}]}
} -result {1.2500 2.5000}

test dco-window-length-env {the wire scale comes from SIGNOFF_WIRE_SCALE, 1 when unset} -setup {
    set saved [array get ::env SIGNOFF_WIRE_SCALE]
} -body {
    unset -nocomplain ::env(SIGNOFF_WIRE_SCALE)
    set unset [dco::window_length 4e9]
    set ::env(SIGNOFF_WIRE_SCALE) 2
    set doubled [dco::window_length 4e9]
    set ::env(SIGNOFF_WIRE_SCALE) two
    list [format %.4f [expr {$unset * 1e9}]] [format %.4f [expr {$doubled * 1e9}]] \
        [catch {dco::window_length 4e9} message] [string match {*not a positive number: two*} $message]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_WIRE_SCALE)
    array set ::env $saved
} -result {0.6250 1.2500 1 1}

test dco-window-length-frequency {a zero or garbled expected frequency fails} -body {
    list [catch {dco::window_length 0 1}] [catch {dco::window_length -2e9 1}] [catch {dco::window_length x 1}]
} -result {1 1 1}

test dco-expected {the period law between the range's ends, less 5%} -body {
    set ranges {3 {f_low 2e9 f_high 4e9}}
    # 1524 units, half of 3048: a period of 0.375 ns
    lmap c [list [code 0 0 0] [code 8 1 20] [code 15 7 64]] {
        format %.4f [expr {[dco::expected_frequency $c $ranges] / 1e9}]
    }
} -result {3.8000 2.5333 1.9000}

test dco-expected-slow {without ranges the slow corner's: setting 2's probe code} -body {
    format %.4f [expr {[dco::expected_frequency [code 8 4 16 0 2]] / 1e9}]
} -result 2.2220

test dco-expected-garbled {a missing setting, swapped ends or a missing end fail} -body {
    list [catch {dco::expected_frequency [code 0 0 0] {2 {f_low 2e9 f_high 4e9}}} a] [string match {no coarse range*} $a] \
        [catch {dco::expected_frequency [code 0 0 0] {3 {f_low 4e9 f_high 2e9}}} b] [string match {*not below*} $b] \
        [catch {dco::expected_frequency [code 0 0 0] {3 {f_low 2e9}}} c] [string match {*has no f_high} $c]
} -result {1 1 1 1 1 1}

test dco-window-too-short {a window shorter than the rule for its expected frequency is refused} -setup {
    set saved [array get ::env SIGNOFF_WIRE_SCALE]
    unset -nocomplain ::env(SIGNOFF_WIRE_SCALE)
} -body {
    set codes [list [dict merge [code 0 0 0] {expected 2e9}] [dict merge [code 1 0 0] {expected 4e9}]]
    set held [dco::schedule $codes [dict create start 0 window {1.5e-9 0.875e-9} settle 0.25e-9]]
    set ::env(SIGNOFF_WIRE_SCALE) 2
    list [lmap bound $held {format %.3f [expr {[lindex $bound 1] * 1e9}]}] \
        [catch {dco::schedule $codes [dict create start 0 window {2.75e-9 0.875e-9} settle 0.25e-9]} message] $message
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_WIRE_SCALE)
    array set ::env $saved
} -result {{1.500 2.375} 1 {window 1 (pvt 3 coarse 1 mid 0 fine 0 dither 0): 0.625 ns after settling holds 2.50 periods of the 4.0000 GHz expected there, under the 1.250 ns of 5 periods at wire scale 2}}

# a sine of 0.7 V amplitude on a 0.7 V supply: full swing is twice the supply
proc full_sine {period stop} {
    lmap row [sine $period $stop] { lassign $row t v i j s; list $t [expr {0.7 * $v}] $i $j $s }
}

test dco-window-failed {a ring at half the frequency expected leaves one edge and fails with its edge times and swing} -setup {
    set saved [array get ::env SIGNOFF_WIRE_SCALE]
    unset -nocomplain ::env(SIGNOFF_WIRE_SCALE)
} -body {
    set options [dict create start 0 window 0.45e-9 settle 0.1e-9 enable 0]
    set code [dict merge [code 0 0 0] {expected 8e9}]
    catch {dco::windows [full_sine 250e-12 0.45e-9] [list $code] $options} message
    set message
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_WIRE_SCALE)
    array set ::env $saved
} -result {window 0 (pvt 3 coarse 0 mid 0 fine 0 dither 0, 8.0000 GHz expected): 1 rising edges of ph0 - ph4 from 0.1000 to 0.4500 ns at 0.2500 ns, swing 1.400 V (100% of twice the supply), the period is not measured}

test dco-window-stopped {a window with no edge fails with its swing} -body {
    set rows [lmap row [sine 250e-12 0.45e-9] { lassign $row t v i j s; list $t [expr {0.1 * $v - 0.3}] $i $j $s }]
    set options [dict create start 0 window 0.45e-9 settle 0.1e-9 enable 0]
    catch {dco::windows $rows [list [code 0 0 0]] $options} message
    set message
} -result {window 0 (pvt 3 coarse 0 mid 0 fine 0 dither 0): 0 rising edges of ph0 - ph4 from 0.1000 to 0.4500 ns, swing 0.200 V (14% of twice the supply), the period is not measured}

test dco-window-measured-short {a window sized for 4 GHz that measures 3.33 GHz holds 2.08 periods and fails} -setup {
    set saved [array get ::env SIGNOFF_WIRE_SCALE]
    unset -nocomplain ::env(SIGNOFF_WIRE_SCALE)
} -body {
    # 0.625 ns of 2.5 periods at 4 GHz after 0.1 ns of settling; the ring runs at 300 ps, two rising edges
    set options [dict create start 0 window 0.725e-9 settle 0.1e-9 enable 0]
    set code [dict merge [code 0 0 0] {expected 4e9}]
    catch {dco::windows [full_sine 300e-12 0.8e-9] [list $code] $options} message
    set message
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_WIRE_SCALE)
    array set ::env $saved
} -result {window 0 (pvt 3 coarse 0 mid 0 fine 0 dither 0): 0.625 ns after settling holds 2.08 periods of the 3.3333 GHz measured there, under the rule's 2.5 (4.0000 GHz was expected)}

test dco-window-measured-held {the same window holds 2.5 periods of a ring at 4 GHz, and one without an expected frequency is not checked} -body {
    set options [dict create start 0 window 0.725e-9 settle 0.1e-9 enable 0]
    list [format %.2f [expr {[dict get [lindex [dco::windows [full_sine 250e-12 0.8e-9] \
            [list [dict merge [code 0 0 0] {expected 4e9}]] $options] 0] period] * 1e12}]] \
        [format %.2f [expr {[dict get [lindex [dco::windows [full_sine 300e-12 0.8e-9] [list [code 0 0 0]] $options] 0] \
            period] * 1e12}]]
} -result {250.00 300.00}

test dco-windows-first-start {the first window's start counts from the release in the lead-in, with later windows read from their own rows} -body {
    # released at 0.2 ns, first window from 0.3 ns: full swing ends 2.25 periods after the release
    set options [dict create start 0.3e-9 window {0.6e-9 0.6e-9} settle 0.1e-9 enable 0.2e-9]
    set result [dco::windows [release] [list [code 0 0 0] [code 1 0 0]] $options]
    list [format %.3f [dict get [lindex $result 0] start_periods]] [dict exists [lindex $result 1] start_periods] \
        [lmap w $result {format %.2f [expr {[dict get $w period] * 1e12}]}]
} -result {2.250 0 {250.00 250.00}}

# settling times: a change of setting or coarse3 waits 0.45 ns, any other 0.25 ns; with a light time given a
# running window that keeps setting, coarse code and enable waits that, and with a rising time a running window
# after a running one that changes the setting or turns coarse3 on waits that
test dco-settles {the settling time of each window, without and with light and rising times} -body {
    set codes [list [code 5 4 0 0 2] [code 5 4 64 0 2] [dict merge [code 5 4 64 0 2] {supply 0.695}] [code 6 4 0 0 2] \
        [dict merge [code 6 4 0 0 2] {enable 0}] [code 6 4 0 0 2] [code 8 1 0 0 2] [code 8 1 16 1 2] [code 8 1 16 1 3] \
        [code 0 1 16 1 3] [dict merge [code 0 1 16 1 4] {enable 0}] [code 8 1 16 1 4]]
    lmap settles [list [dco::settles $codes] [dco::settles $codes 0.15e-9] [dco::settles $codes 0.15e-9 0.7e-9]] {
        lmap t $settles {format %.2f [expr {$t * 1e9}]}
    }
} -result {{0.25 0.25 0.25 0.25 0.25 0.25 0.45 0.25 0.45 0.45 0.45 0.45} {0.25 0.15 0.15 0.25 0.25 0.25 0.45 0.15 0.45 0.45 0.45 0.45} {0.25 0.15 0.15 0.25 0.25 0.25 0.70 0.15 0.70 0.45 0.45 0.45}}

test dco-settles-garbled {a light time of zero, at or over 0.25 ns or not a number, or a rising time under 0.45 ns, fails} -body {
    set codes [list [code 0 0 0] [code 0 0 16]]
    list [catch {dco::settles $codes 0} a] [string match {light settling*} $a] [catch {dco::settles $codes 0.25e-9}] \
        [catch {dco::settles $codes x}] [catch {dco::settles $codes 0.15e-9 0.3e-9} b] [string match {rising settling*} $b] \
        [catch {dco::settles $codes {} y}]
} -result {1 1 1 1 1 1 1}

test dco-corner-ranges {the typical and fast corners have their own ranges, any other corner the slow one's} -body {
    lmap corner {tt fast slow slow_cold fast_hot_low} {format %.4f [expr {[dict get [dco::corner_ranges $corner] 0 f_low] / 1e9}]}
} -result {1.8478 2.3334 1.3661 1.3661 1.3661}

test dco-expected-margin {a margin of 2% instead of the 5%, and a garbled margin fails} -body {
    set ranges {3 {f_low 2e9 f_high 4e9}}
    list [format %.4f [expr {[dco::expected_frequency [code 8 1 20] $ranges 0.02] / 1e9}]] \
        [format %.4f [expr {[dco::expected_frequency [code 8 1 20] $ranges] / 1e9}]] \
        [catch {dco::expected_frequency [code 8 1 20] $ranges -0.1}] [catch {dco::expected_frequency [code 8 1 20] $ranges x}] \
        [catch {dco::expected_frequency [code 8 1 20] $ranges 0.5}]
} -result {2.6133 2.5333 1 1 1}

# supply sensitivity and the ripple that reaches a spur
test dco-supply-sensitivity {60 MHz over 10 mV is 6 GHz a volt, in either order} -body {
    set low [dict create supply 0.695 frequency 3.97e9]
    set high [dict create supply 0.705 frequency 4.03e9]
    list [format %.4f [expr {[dco::supply_sensitivity $low $high] / 1e9}]] \
        [format %.4f [expr {[dco::supply_sensitivity $high $low] / 1e9}]]
} -result {6.0000 6.0000}

test dco-supply-sensitivity-garbled {equal supplies or a missing frequency fail} -body {
    list [catch {dco::supply_sensitivity {supply 0.7 frequency 4e9} {supply 0.7 frequency 4.01e9}} a] \
        [string match {*same supply*} $a] \
        [catch {dco::supply_sensitivity {supply 0.695} {supply 0.705 frequency 4.01e9}} b] [string match {*no positive frequency*} $b]
} -result {1 1 1 1}

test dco-ripple {5.7 MHz a mV at 250 MHz reaches -35 dBc with 1.560 mV} -body {
    set amplitude [dco::ripple_for_spur 5.7e9 250e6 -35]
    # the sidebands of that ripple, from the modulation index
    set spur [expr {20 * log10(5.7e9 * $amplitude / 250e6 / 2)}]
    list [format %.4f [expr {$amplitude * 1e3}]] [format %.3f $spur] \
        [format %.3f [expr {[dco::ripple_for_spur 5.7e9 250e6 -41.0206] * 1e3}]]
} -result {1.5599 -35.000 0.780}

test dco-ripple-refused {a zero or negative sensitivity, or a spur beyond narrow-band FM, fails} -body {
    list [catch {dco::ripple_for_spur 0 250e6 -35} a] [string match {*not positive*} $a] \
        [catch {dco::ripple_for_spur -5.7e9 250e6 -35} b] [string match {*not positive*} $b] \
        [catch {dco::ripple_for_spur 5.7e9 250e6 -10} c] [string match {*narrow-band*} $c] \
        [catch {dco::ripple_for_spur x 250e6 -35}]
} -result {1 1 1 1 1 1 1}

test dco-supply-deck {a supply of 0.705 V sets the supplies, code lines and held levels} -body {
    set options [dict create start 0.3e-9 window 1e-9 edge 20e-12 enable 50e-12 step 4e-12 resistance 1000 \
        load 10e-15 supply 0.705]
    lassign [dco::deck header.spice netlist.spice [list [code 15 7 64] [code 0 0 0]] $options] text stop
    regexp -line {^V_coarse0 .*$} $text line
    list [regexp -all -inline -line {^V(?:dco|buf|code) .*$} $text] [regexp -all -inline {[01]\*[0-9.]+} $line] \
        [regexp -all {\{vdd\}|\*vdd\}} $text] \
        [catch {dco::deck header.spice netlist.spice [list [code 0 0 0]] [dict replace $options supply -1]}]
} -result {{{Vdco vdd_dco 0 {0.705}} {Vbuf vdd_buf 0 {0.705}} {Vcode vdd_code 0 {0.705}}} {1*0.705 1*0.705 0*0.705} 0 1}

test dco-supply-steps {codes that carry their own supply step every supply and the high code lines at their windows} -body {
    set options [dict create start 0.3e-9 window 1e-9 edge 20e-12 enable 50e-12 step 4e-12 resistance 1000 load 10e-15]
    set codes [list [code 15 7 64] [dict merge [code 15 7 64] {supply 0.695}] [dict merge [code 15 7 64] {supply 0.705}] [code 0 0 0]]
    lassign [dco::deck header.spice netlist.spice $codes $options] text stop
    regexp -line {^Vdco .*$} $text vdco
    regexp -line {^V_coarse0 .*$} $text high
    regexp -line {^V_dco_en .*$} $text enable
    list [regexp -all -inline {[0-9.e+-]+ \{[0-9a-z.]+\}} $vdco] [regexp -all -inline {[0-9.e+-]+ \{[01]\*[0-9a-z.]+\}} $high] \
        [regexp -all -inline {[0-9.e+-]+ \{[01]\*[0-9a-z.]+\}} $enable] [regexp -all {^Vbuf .*PWL} $text] \
        [regexp -line -all {^Vcode vdd_code 0 PWL} $text]
} -result {{{0 {vdd}} {1.3e-09 {vdd}} {1.32e-09 {0.695}} {2.3e-09 {0.695}} {2.32e-09 {0.705}} {3.3e-09 {0.705}} {3.32e-09 {vdd}}} {{0 {1*vdd}} {1.3e-09 {1*vdd}} {1.32e-09 {1*0.695}} {2.3e-09 {1*0.695}} {2.32e-09 {1*0.705}} {3.3e-09 {1*0.705}} {3.32e-09 {0*vdd}}} {{0 {0*vdd}} {5e-11 {0*vdd}} {7e-11 {1*vdd}} {1.3e-09 {1*vdd}} {1.32e-09 {1*0.695}} {2.3e-09 {1*0.695}} {2.32e-09 {1*0.705}} {3.3e-09 {1*0.705}} {3.32e-09 {1*vdd}}} 0 1}

test dco-supply-steps-garbled {a code's supply that is not a positive voltage fails} -body {
    set options [dict create start 0.3e-9 window 1e-9 edge 20e-12 enable 50e-12 step 4e-12 resistance 1000 load 10e-15]
    list [catch {dco::deck header.spice netlist.spice [list [code 0 0 0] [dict merge [code 0 0 0] {supply -0.7}]] $options} a] \
        [string match {supply of code * is not a positive voltage: -0.7} $a] \
        [catch {dco::deck header.spice netlist.spice [list [dict merge [code 0 0 0] {supply 0.7V}]] $options}]
} -result {1 1 1}

test dco-missing {a missing header fails before simulating} -body {
    dco::measure /nonexistent/header.spice /nonexistent/netlist.spice [makeDirectory dco_missing] [list [code 0 0 0]]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
