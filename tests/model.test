# Behavioural loop: code helpers and two short runs from a preset phase error
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]
set folder [file join $root build model test]

test divider-table {divide by 16: fb high in states 0 to 7, hold returns to 0} -body {
    set lines [split [string trim [::model::divider_table 16]] \n]
    list [llength $lines] [lindex $lines 15] [lindex $lines 17] [lindex $lines 31] [lindex $lines 32]
} -result {33 {7 1s 0s 0 -> 8} {8 0s 1s 0 -> 9} {15 0s 1s 0 -> 0} {15 0s 1s 1 -> 0}}

test bank-bits {setting 6, coarse 5, mid 3, fine 29 with a fraction of 4/8 and sd 4} -body {
    ::model::bank_bits 6 5 3 [expr {29 * 64 + 4 * 8}] 4
} -result {0 1 1 1 0 1 0 1 1 0 1 1 1 0 0 0 0 0 1 1 1 1 1 0 0 1}

test preset-codes-setting {a setting that runs 2% slower picks a faster code} -body {
    set params [dict replace [::model::defaults] scales {1 1 1 1 1.02 1 1 1}]
    set slower [::model::preset_codes $params]
    # in fine units of the default law: a band is 200 units, a mid step 36
    expr {[dict get $slower coarse] * 200 + [dict get $slower mid] * 36 + [dict get $slower integ] / 64.0 <
        8 * 200 + 4 * 36 + 32 - 30}
} -result 1

test start-file-reset {a start from reset writes only the ratio, RSS and the mid step} -body {
    ::model::preset_text [::model::resolve {start reset n 15 tm 1.6e-12 tf 50e-15}]
} -result "mode reset\nndiv 15\nrss_en 1\nmidstep 256\n"

test preset-codes {the default fit reaches 4 GHz at band 8, mid 4, fine 32} -body {
    ::model::preset_codes [::model::defaults]
} -result {coarse 8 mid 4 integ 2048}

test preset-codes-faster {a DCO 0.5 ps faster moves the fine code up by 10 in the same band} -body {
    set params [dict replace [::model::defaults] t0 160.7e-12]
    ::model::preset_codes $params
} -result [list coarse 8 mid 4 integ [expr {2048 + 10 * 64}]]

test unknown-parameter {a misspelt parameter is refused} -body {
    ::model::merge {t_dvi 50e-12}
} -returnCodes error -match glob -result {*unknown parameter t_dvi*}

test ratio-range {N outside 14 to 18 is refused} -body {
    ::model::resolve {n 19}
} -returnCodes error -match glob -result {*outside 14 to 18*}

# A late start must pull the fine code down, an early one up, and the first edge must
# show the preset error.
foreach {name error direction} {late 5e-12 down early -5e-12 up} {
    test start-$name "start $name by [expr {$error * 1e12}] ps" -body {
        set result [::model::run [list dir $folder cycles 12 phase_error $error]]
        set state [::model::settled_state $result 0]
        set later [::model::settled_state $result 8]
        set moved [expr {[dict get $later integ] < 2048 ? "down" : "up"}]
        list [expr {abs([dict get $state phase_error] - $error) < 0.05e-12}] \
            [dict get $state early] $moved [dict get $result alignment divider_state]
    } -result [list 1 [expr {$error < 0}] $direction 12]
}

# A run restarted from the state at edge 40 must repeat the next edges of the first run
test restart-repeats {restart from a settled state follows the original edges} -body {
    set first [::model::run [list dir [file join $folder first] cycles 50]]
    set state [::model::settled_state $first 40]
    set again [::model::run [dict merge [::model::restart_params $state] \
        [list dir [file join $folder again] cycles 4]]]
    set original [::model::edges $first]
    set restarted [::model::edges $again]
    set worst 0.0
    foreach k {0 1 2} {
        set ref [lindex [dict get $original ref] [expr {41 + $k}]]
        set error [expr {[::measure::nearest [dict get $original fb] $ref] - $ref}]
        set ref2 [lindex [dict get $restarted ref] $k]
        set error2 [expr {[::measure::nearest [dict get $restarted fb] $ref2] - $ref2}]
        set worst [expr {max($worst, abs($error - $error2))}]
    }
    expr {$worst < 0.05e-12}
} -result 1

cleanupTests
