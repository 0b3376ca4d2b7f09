# Margins and misses between a sign-off at wire_scale = 1 and one at 2
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wire_doubling.tcl]
set cases [file join $root tests cases wire]

test margin-max {a value under a maximum keeps the distance to it} -body {
    ::wire::margin 0.99 {} 12
} -result 11.01

test margin-min-max {inside two bounds the nearer one counts, from either side} -body {
    list [::wire::margin 4.6 2 5] [::wire::margin 2.3 2 5]
} -result {0.40000000000000036 0.2999999999999998}

test margin-outside {outside a bound the margin is negative} -body {
    ::wire::margin 3.9 {} 3.5
} -result -0.3999999999999999

test margin-none {a row with no bound has no margin} -body {
    ::wire::margin 7 {} {}
} -result {}

test bounds-read {min and max of each spec row, and none of other tables} -body {
    ::wire::bounds [list [file join $cases limits.toml]]
} -result {range_low {{} 3.5} loop_bandwidth {2 5} band_overlap {20 {}}}

test misses-found {a row met at 1 and missed at 2, and one not printed at 2, are misses; one missed at both is not} -body {
    set single [::wire::values [file join $cases values_1.csv]]
    set double [::wire::values [file join $cases values_2.csv]]
    ::wire::misses $single $double [::wire::bounds [list [file join $cases limits.toml]]]
} -result {{range_low at slow} {band_overlap at tt (not printed)}}

test table-change {the change in margin is the margin at 2 less that at 1} -body {
    set single [::wire::values [file join $cases values_1.csv]]
    set double [::wire::values [file join $cases values_2.csv]]
    lindex [::wire::table $single $double [::wire::bounds [list [file join $cases limits.toml]]]] 2
} -result {| range_low | tt | 3.5 or less | 1.888 GHz | 2.1 GHz | 1.612 | 1.4 | -0.2117 |}

test values-garbled {a value that is not a number is an error} -body {
    ::wire::values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*value 'nan'*}

test values-missing {a missing file is an error} -body {
    ::wire::values [file join $cases none.csv]
} -returnCodes error -match glob -result {*cannot read*}

test values-header {a file without the values header is an error} -body {
    ::wire::values [file join $cases limits.toml]
} -returnCodes error -match glob -result {*no values header*}

test wrap-width {lines break at spaces within the width} -body {
    ::wire::wrap "aaa bbb ccc dddd e" 8
} -result {{aaa bbb} {ccc dddd} e}

cleanupTests
