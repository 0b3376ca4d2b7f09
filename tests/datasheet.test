# Results table of the datasheet from a values.csv
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases datasheet]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
file mkdir $scratch

proc case {name} { file join $::cases $name }
proc setup {} { ::datasheet::configuration [case config.toml] $::root }
proc pending {} { ::datasheet::pending [case pending] }
proc read_case {name} { ::cpu_table::slurp [case $name] }

proc generate {values args} {
    set page [file join $::scratch page.md]
    file copy -force [case page.md] $page
    ::datasheet::main [list -run "the test run" -config [case config.toml] -pending [case pending] {*}$args \
        [case $values] $page] $::root
    return $page
}

# a row's status cell
proc status {values name} {
    foreach row [dict get [setup] rows] { if {[dict get $row name] eq $name} break }
    dict get [::datasheet::judge $row [dict get [setup] corners] [::datasheet::values [case $values]]] status
}

test config-read {corners in order and every spec row of the included limits} -body {
    set setup [setup]
    list [dict get $setup name] [dict get $setup corners] [llength [dict get $setup rows]]
} -result {sear {tt slow fast} 8}

test limit-text {bounds read as the table gives them} -body {
    list [::datasheet::limit 2 5] [::datasheet::limit {} 3.5] [::datasheet::limit 20 {}] [::datasheet::limit 1 1] \
        [::datasheet::limit {} 0]
} -result {{2 to 5} {3.5 or less} {20 or more} {exactly 1} 0}

test meets-bounds {inside the bounds is met, outside either is not, and a lone maximum is not met by a negative figure} -body {
    list [::datasheet::meets 4.17 2 5] [::datasheet::meets 5.45 2 5] [::datasheet::meets 1.9 2 5] \
        [::datasheet::meets -1 {} 12] [::datasheet::meets -68 {} -35] [::datasheet::meets -30 {} -35]
} -result {1 0 0 0 1 0}

test met-row {a row met at every corner reads met, whatever the order of the corners in the file} -body {
    list [status values.csv range_low] [status values_reordered.csv range_low]
} -result {met met}

test unmet-row {a row missed at tt and not printed at fast reads so, whatever the order of the corners} -body {
    list [status values.csv loop_bandwidth] [status values_reordered.csv loop_bandwidth]
} -result {{missed at tt, not printed at fast} {missed at tt, not printed at fast}}

test order-table {the table is the same for both orders of the lines} -body {
    set first [::datasheet::table [setup] [pending] [::datasheet::values [case values.csv]]]
    set second [::datasheet::table [setup] [pending] [::datasheet::values [case values_reordered.csv]]]
    expr {$first eq $second}
} -result 1

test source-kinds {model, schematic and model, schematic, event simulation and flow by the figure's bench} -body {
    lmap figure {model.rj_ps step.step_error_pct dco.f_low_ghz logic.failures flow.power_mw} {::datasheet::source $figure}
} -result {model {schematic and model} schematic {event simulation} {flow (OpenROAD)}}

test known-table {the whole spliced page with the doubled-wire column} -body {
    set page [generate values.csv -wire [case values_wire.csv] -wire-run "a doubled test run"]
    expr {[::cpu_table::slurp $page] eq [read_case expected.md] ? "same" : [::cpu_table::slurp $page]}
} -result same

test splice-again {a second run over its own output gives the same page} -body {
    set page [generate values.csv -wire [case values_wire.csv] -wire-run "a doubled test run"]
    set once [::cpu_table::slurp $page]
    ::datasheet::main [list -run "the test run" -config [case config.toml] -pending [case pending] \
        -wire [case values_wire.csv] -wire-run "a doubled test run" [case values.csv] $page] $::root
    expr {[::cpu_table::slurp $page] eq $once}
} -result 1

test missing-values {a missing values.csv fails} -body {
    generate none.csv
} -returnCodes error -match glob -result {*cannot read*none.csv}

test garbled-line {a line without five fields fails with its number} -body {
    ::datasheet::values [case garbled.csv]
} -returnCodes error -match glob -result {*unparsed line 3*}

test text-figure {a figure that is not a number fails} -body {
    ::datasheet::values [case text_value.csv]
} -returnCodes error -match glob -result {*range_low at tt*'low', not a number}

test no-header {a file without the values header fails} -body {
    ::datasheet::values [case page.md]
} -returnCodes error -match glob -result {*no values header}

test unknown-row {a row that the configuration does not hold fails} -body {
    generate unknown_row.csv
} -returnCodes error -match glob -result {*unknown row range_middle*}

test wrong-corner {a value at a corner that its row does not hold fails} -body {
    generate wrong_corner.csv
} -returnCodes error -match glob -result {*lock_typical at fast*not a corner of the row}

test no-markers {a file without the marker lines fails and is left as it was} -body {
    set page [file join $::scratch bare.md]
    file copy -force [case page_bare.md] $page
    set code [catch {::datasheet::main [list -run "the test run" -config [case config.toml] -pending [case pending] \
        [case values.csv] $page] $::root} message]
    list $code [string match "*needs exactly one line*" $message] [expr {[::cpu_table::slurp $page] eq [read_case page_bare.md]}]
} -result {1 1 1}

test no-run {the run must be named} -body {
    ::datasheet::main [list -config [case config.toml] [case values.csv] [file join $::scratch page.md]] $::root
} -returnCodes error -match glob -result {*-run must name the run}

file delete -force $scratch
cleanupTests
