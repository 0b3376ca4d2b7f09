# DCO noise: kick schedule, sensitivity from edge shifts, node noise from a raw file, and the jitter they give
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {measure dco dco_noise} { source [file join $root scripts $library.tcl] }
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

test schedule-spacing {each kick at its phase, the first cycle that leaves 1.5 periods} -body {
    lmap t [::dco_noise::schedule 1e-9 250e-12 {0.0 0.55 0.1 0.1} 375e-12] {format %.1f [expr {$t * 1e12}]}
} -result {1000.0 1387.5 1775.0 2275.0}

test schedule-phase-range {a phase of one cycle or more is refused} -body {
    ::dco_noise::schedule 1e-9 250e-12 {0.2 1.0} 375e-12
} -returnCodes error -match glob -result {kick phase 1.0 is outside*}

test kicks-order {20 kicks step by 11/20 of a cycle, and a 2q kick follows each check phase} -body {
    set kicks [::dco_noise::kicks 0 250e-12 20 0.5e-15 {0.0 0.5} 375e-12]
    list [llength $kicks] [lmap kick [lrange $kicks 0 3] {dict get $kick nominal}] \
        [lmap kick $kicks { if {[dict get $kick charge] < 0.9e-15} continue; dict get $kick nominal }] \
        [dict get [lindex $kicks 1] charge]
} -result {22 {0.0 0.0 0.55 0.1} {0.0 0.5} 1e-15}

test kick-source {a 0.5 fC kick is a 1 ps ramp to 250 uA, 1 ps flat, 1 ps down} -body {
    ::dco_noise::kick_source [list [dict create time 2e-9 charge 0.5e-15]] ph0
} -result "Ikick 0 ph0 PWL(0 0 2e-09 0 2.001e-09 0.00025 2.002e-09 0.00025 2.003e-09 0)\n"

# ph0 - ph4 as a sine of 250 ps whose edges move by gain(phase) x charge after each kick
proc ring {kicks gain {stop 12e-9}} {
    global pi
    set period 250e-12
    set times {}
    set values {}
    set shift 0.0
    set k 0
    set applied {}
    for {set i 0} {$i * 1e-12 <= $stop} {incr i} {
        set t [expr {$i * 1e-12}]
        while {$k < [llength $kicks] && $t >= [dict get [lindex $kicks $k] time] + 3e-12} {
            set kick [lindex $kicks $k]
            set phase [expr {([dict get $kick time] + 1.5e-12 - $shift) / $period}]
            set phase [expr {$phase - floor($phase)}]
            set step [expr {[{*}$gain $phase] * [dict get $kick charge]}]
            lappend applied [list $phase $step]
            set shift [expr {$shift + $step}]
            incr k
        }
        lappend times $t
        lappend values [expr {sin(2 * $pi * ($t - $shift) / $period)}]
    }
    return [list $times $values $applied]
}

proc sine_gain {phase} { expr {400.0 * sin(2 * acos(-1) * $phase) + 50.0} }
proc square_gain {phase} { expr {$phase < 0.5 ? 300.0 : -300.0} }

test sensitivity-known {gains and phases of a known sensitivity come back} -body {
    set kicks [::dco_noise::kicks 1.75e-9 250e-12 20 0.5e-15 {0.0 0.5} 375e-12]
    lassign [ring $kicks sine_gain] times values applied
    set edges [::dco_noise::crossings $times $values]
    set reference [::dco_noise::reference $edges 1.0e-9 1.73e-9]
    set points [::dco_noise::sensitivity $edges $reference $kicks 250e-12 12e-9]
    set worst_gain 0.0
    set worst_phase 0.0
    foreach point $points item $applied {
        lassign $item phase step
        set worst_gain [expr {max($worst_gain, abs([dict get $point shift] - $step))}]
        set worst_phase [expr {max($worst_phase, abs([dict get $point phase] - $phase))}]
    }
    list [format %.4f [expr {2e12 * [dict get $reference half]}]] [expr {$worst_gain < 0.05e-15}] \
        [expr {$worst_phase < 1e-4}] [expr {[::dco_noise::nonlinearity $points] < 1e-3}]
} -result {250.0000 1 1 1}

test sensitivity-sign {a kick that delays the edges reads positive, one that advances them negative} -body {
    set kicks [::dco_noise::kicks 1.75e-9 250e-12 4 0.5e-15 {} 375e-12]
    lassign [ring $kicks square_gain 5e-9] times values
    set edges [::dco_noise::crossings $times $values]
    set points [::dco_noise::sensitivity $edges [::dco_noise::reference $edges 1.0e-9 1.73e-9] $kicks 250e-12 5e-9]
    lmap point $points {list [format %.2f [dict get $point phase]] [format %.0f [dict get $point gain]]}
} -result {{0.01 300} {0.76 -300} {0.51 -300} {0.26 300}}

test sensitivity-no-crossing {a kick with no crossing after its settling fails} -body {
    set kicks [list [dict create time 1.8e-9 charge 1e-15] [dict create time 1.9e-9 charge 1e-15]]
    lassign [ring $kicks sine_gain 3e-9] times values
    set edges [::dco_noise::crossings $times $values]
    ::dco_noise::sensitivity $edges [::dco_noise::reference $edges 1.0e-9 1.73e-9] $kicks 250e-12 3e-9
} -returnCodes error -match glob -result {no crossing between*}

test crossings-order {crossings alternate in time order, 1 for rising} -body {
    ::dco_noise::crossings {0 1 2 3 4 5} {-1 1 -1 1 -1 1}
} -result {{0.5 1} {1.5 0} {2.5 1} {3.5 0} {4.5 1}}

test crossings-touch {a wave that touches zero without crossing it fails} -body {
    ::dco_noise::crossings {0 1 2 3 4 5} {1 0 1 0 -1 1}
} -returnCodes error -match glob -result {*crosses twice the same way*}

proc points {gains charge} {
    lmap item $gains { lassign $item phase gain charge_of; dict create phase $phase gain $gain \
        charge [expr {$charge_of eq "" ? $charge : $charge_of}] }
}

test nonlinearity-share {a 2q kick 10% off the q kick before it reads 0.1 of the largest gain} -body {
    set points [points {{0.0 -800} {0.0 -720 2e-15} {0.5 600} {0.5 600 2e-15}} 1e-15]
    format %.3f [::dco_noise::nonlinearity $points]
} -result 0.100

test nonlinearity-order {a check kick that follows nothing of q fails} -body {
    ::dco_noise::nonlinearity [points {{0.0 -720 2e-15} {0.0 -800}} 1e-15]
} -returnCodes error -match glob -result {a check kick does not follow*}

test nonlinearity-one-size {kicks of one size give no check} -body {
    ::dco_noise::nonlinearity [points {{0.0 -800} {0.5 600}} 1e-15]
} -returnCodes error -match glob -result {kicks of two sizes*}

test raw-read {a raw file's frequencies and a vector's values} -body {
    set raw [::dco_noise::read_raw [file join $cases dco_noise_point.txt]]
    list [dict get $raw frequencies] [format %.3g [lindex [dict get $raw values onoise_n.xdco.pb_1overf] 0]]
} -result {{1.000000000000000e+05 1.000000000000000e+06 1.000000000000000e+07} 6.32e-11}

test node-noise {white is the total less flicker at the top, flicker per device at the lowest frequency} -body {
    set noise [::dco_noise::node_noise [::dco_noise::read_raw [file join $cases dco_noise_point.txt]]]
    list [format %.4g [dict get $noise white]] [format %g [dict get $noise frequency]] \
        [dict map {device term} [dict get $noise flicker] {lmap x $term {format %.4g $x}}]
} -result {1.6e-22 100000 {n.xdco.na {1e-20 1} n.xdco.pb {4e-21 1}}}

test raw-garbled {a garbled value fails} -body {
    ::dco_noise::read_raw [file join $cases dco_noise_garbled.txt]
} -returnCodes error -match glob -result {*garbled value*}

test raw-short {a raw file cut short fails} -body {
    ::dco_noise::read_raw [file join $cases dco_noise_short.txt]
} -returnCodes error -match glob -result {*holds 23 numbers, not 27}

test raw-missing {a missing raw file fails} -body {
    ::dco_noise::read_raw [file join $cases nonexistent.raw]
} -returnCodes error -match glob -result {no noise file*}

proc flat_noise {count white {flicker {}}} {
    lrepeat $count [dict create white $white flicker $flicker frequency 1e5]
}

test combine-flat {a flat gain and white noise: sigma^2 = 8 gain^2 W T / 2} -body {
    set points [lmap x {0.0 0.3 0.6 0.9} {dict create phase $x gain 500.0}]
    set result [::dco_noise::combine $points [flat_noise 16 1e-22 {d {1e-30 1.0}}] 250e-12]
    format %.4g [dict get $result sigma]
} -result 1.581e-13

test combine-sine {a sine gain over 24 kicks gives mean square A^2/2 within 1%} -body {
    set points [lmap k [lsearch -all [lrepeat 24 x] x] {
        dict create phase [expr {$k / 24.0}] gain [expr {1000.0 * sin(2 * acos(-1) * $k / 24.0)}]
    }]
    set result [::dco_noise::combine $points [flat_noise 16 1e-22 {d {1e-30 1.0}}] 250e-12]
    set expected [expr {sqrt(8 * 0.5e6 * 1e-22 * 250e-12 / 2)}]
    expr {abs([dict get $result sigma] / $expected - 1) < 0.01}
} -result 1

test combine-noise-phase {white noise only where the gain is zero leaves little jitter, where it peaks more} -body {
    set points [lmap k [lsearch -all [lrepeat 24 x] x] {
        dict create phase [expr {$k / 24.0}] gain [expr {1000.0 * sin(2 * acos(-1) * $k / 24.0)}]
    }]
    set at_zero {}
    set at_peak {}
    for {set m 0} {$m < 16} {incr m} {
        set x [expr {$m / 16.0}]
        lappend at_zero [dict create white [expr {1e-22 * cos(2 * acos(-1) * $x) ** 2}] flicker {d {1e-30 1.0}} frequency 1e5]
        lappend at_peak [dict create white [expr {1e-22 * sin(2 * acos(-1) * $x) ** 2}] flicker {d {1e-30 1.0}} frequency 1e5]
    }
    set low [dict get [::dco_noise::combine $points $at_zero 250e-12] sigma]
    set high [dict get [::dco_noise::combine $points $at_peak 250e-12] sigma]
    expr {$high / $low > 1.6 && $high / $low < 1.8}
} -result 1

test combine-flicker-corner {flat gain, flicker P f1/f against white W: corner at f1 P/W} -body {
    set points [lmap x {0.0 0.5} {dict create phase $x gain 500.0}]
    set result [::dco_noise::combine $points [flat_noise 16 1e-22 {d {1e-20 1.0}}] 250e-12]
    format %.4g [dict get $result corner]
} -result 1e+07

test combine-flicker-cancel {flicker under a gain that averages to zero does not rise above white} -body {
    set points [lmap k {0 1 2 3 4 5 6 7} {dict create phase [expr {$k / 8.0}] gain [expr {$k < 4 ? 500.0 : -500.0}]}]
    set result [::dco_noise::combine $points [flat_noise 16 1e-22 {d {1e-20 1.0}}] 250e-12]
    dict get $result corner
} -result 0.0

test phase-noise-white {100 fs of white period jitter at 4 GHz is -91.94 dBc/Hz at 1 MHz} -body {
    set result [dict create white [expr {2 * (100e-15) ** 2 * 4e9}] flicker {} frequency 1e5]
    format %.2f [::dco_noise::phase_noise $result 4e9 1e6]
} -result -91.94

test accumulated-alternating {edges alternating 10 fs either side: 20 fs rms over one cycle, none over two} -body {
    set edges {}
    for {set i 0} {$i < 200} {incr i} { lappend edges [expr {$i * 250e-12 + ($i % 2 ? 10e-15 : -10e-15)}] }
    list [format %.2f [expr {sqrt([::dco_noise::accumulated $edges 1]) * 1e15}]] \
        [format %.2f [expr {sqrt([::dco_noise::accumulated $edges 2]) * 1e15}]]
} -result {20.00 0.00}

test accumulated-walk {a random walk of 100 fs steps grows as the square root of k} -body {
    expr {srand(7)}
    set edges {}
    set t 0.0
    for {set i 0} {$i < 20000} {incr i} {
        # sum of 12 uniforms less 6 is near Gaussian of unit variance
        set g -6.0
        for {set j 0} {$j < 12} {incr j} { set g [expr {$g + rand()}] }
        set t [expr {$t + 250e-12 + 100e-15 * $g}]
        lappend edges $t
    }
    lmap k {1 4 16} {expr {abs([::dco_noise::accumulated $edges $k] / ($k * 1e-26) - 1) < 0.05}}
} -result {1 1 1}

test accumulated-short {too few edges fail} -body {
    ::dco_noise::accumulated {1 2 3 4 5} 1
} -returnCodes error -match glob -result {*too few*}

test accumulated-backwards {edges that do not rise fail} -body {
    ::dco_noise::accumulated [concat {1 3 2} [lrepeat 20 4]] 1
} -returnCodes error -match glob -result {edge times do not rise*}

test noise-deck {the held deck senses ph0, runs one noise a bias point on the default solver} -body {
    set code [dict create pvt 4 coarse 10 mid 2 fine 30 dither 0]
    set snapshots [list [lrepeat 8 0.1] [lrepeat 8 0.2] [lrepeat 8 0.3]]
    set text [::dco_noise::noise_deck header.spice netlist.spice $code $snapshots 1000]
    list [regexp -all {\nnoise v\(sense\) vdco} $text] [regexp {Hsense sense 0 Vhold0 1} $text] \
        [regexp -nocase {klu} $text] [regexp {write noise2.raw noise5.all} $text] \
        [regexp {V_coarse3 coarse3_src 0 \{1\*vdd\}} $text] [regexp {Xbuf} $text]
} -result {3 1 0 1 1 0}

cleanupTests
