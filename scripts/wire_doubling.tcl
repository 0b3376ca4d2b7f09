#!/usr/bin/env tclsh
# Change in margin of every row between a sign-off at wire_scale = 1 and one at wire_scale = 2, from the two
# runs' spec/values.csv and the rows' bounds in the limits files. Writes doc/wire-doubling.md.
#
#   tclsh scripts/wire_doubling.tcl ?-runs TEXT? VALUES_1 VALUES_2 OUTPUT LIMITS...
#
# TEXT names the two runs in the document; without it, they are the last two sign-offs of make wire2.

namespace eval ::wire {}

# Rows of a values.csv as a dict {row,where {value unit}}. A missing file, a wrong header, a line without
# five fields or a value that is not a number is an error.
proc ::wire::values {file} {
    if {![file readable $file]} { error "wire: cannot read $file" }
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "wire: $file has no values header" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "wire: unparsed line '$line' in $file" }
        lassign $fields row where value unit
        if {![string is double -strict $value] || $value != $value} { error "wire: value '$value' of $row at $where" }
        dict set rows $row,$where [list $value $unit]
    }
    if {[dict size $rows] == 0} { error "wire: $file holds no rows" }
    return $rows
}

# Bounds of the [[spec]] rows of TOML limits files: a dict {name {min max}}, "" where a bound is absent
proc ::wire::bounds {files} {
    set bounds {}
    foreach file $files {
        if {![file readable $file]} { error "wire: cannot read $file" }
        set handle [open $file]
        set text [read $handle]
        close $handle
        set name ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set name ""
                set table [expr {$line eq {[[spec]]}}]
                continue
            }
            if {![info exists table] || !$table} continue
            if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
                dict set bounds $name {{} {}}
            } elseif {$name ne "" && [regexp {^(min|max)\s*=\s*(\S+)} $line -> key value]} {
                if {![string is double -strict $value]} { error "wire: bound '$line' of $name" }
                set pair [dict get $bounds $name]
                lset pair [expr {$key eq "min" ? 0 : 1}] $value
                dict set bounds $name $pair
            }
        }
    }
    return $bounds
}

# Margin of a value to its bounds, in the row's unit: the distance to the nearer bound, negative when the
# value is outside; "" for a row with no bound
proc ::wire::margin {value min max} {
    set margins {}
    if {$min ne ""} { lappend margins [expr {$value - $min}] }
    if {$max ne ""} { lappend margins [expr {$max - $value}] }
    if {$margins eq ""} { return "" }
    return [tcl::mathfunc::min {*}$margins]
}

# Table lines: every row and corner of either run, in the order of the first run, then any the second adds.
# A row and corner that one run printed and the other did not reads "not printed".
proc ::wire::table {single double bounds} {
    set keys [dict keys $single]
    foreach key [dict keys $double] { if {$key ni $keys} { lappend keys $key } }
    set lines [list "| Row | Corner | Bounds | wire_scale = 1 | wire_scale = 2 | Margin at 1 | Margin at 2 | Change |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach key $keys {
        lassign [split $key ,] row where
        lassign [expr {[dict exists $bounds $row] ? [dict get $bounds $row] : {{} {}}}] min max
        set cells {}
        set margins {}
        foreach run [list $single $double] {
            if {[dict exists $run $key]} {
                lassign [dict get $run $key] value unit
                lappend cells [string trim "[format %.4g $value] $unit"]
                lappend margins [margin $value $min $max]
            } else {
                lappend cells "not printed"
                lappend margins ""
            }
        }
        set range [expr {$min ne "" && $max ne "" ? "$min to $max" : ($min ne "" ? "$min or more" : ($max ne "" ? "$max or less" : "none"))}]
        lassign $margins m1 m2
        set shown [lmap m $margins {expr {$m eq "" ? "-" : [format %.4g $m]}}]
        set change [expr {$m1 ne "" && $m2 ne "" ? [format %+.4g [expr {$m2 - $m1}]] : "-"}]
        lappend lines "| $row | $where | $range | [lindex $cells 0] | [lindex $cells 1] | [lindex $shown 0] | [lindex $shown 1] | $change |"
    }
    return $lines
}

# Lines of text of at most width characters, broken at spaces
proc ::wire::wrap {text width} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    if {$line ne ""} { lappend lines $line }
    return $lines
}

# Rows and corners met at wire_scale = 1 whose margin at 2 is negative or that the second run did not print
proc ::wire::misses {single double bounds} {
    set misses {}
    dict for {key entry} $single {
        lassign [split $key ,] row where
        lassign [expr {[dict exists $bounds $row] ? [dict get $bounds $row] : {{} {}}}] min max
        set before [margin [lindex $entry 0] $min $max]
        if {$before eq "" || $before < 0} continue
        if {![dict exists $double $key]} {
            lappend misses "$row at $where (not printed)"
        } elseif {[margin [lindex [dict get $double $key] 0] $min $max] < 0} {
            lappend misses "$row at $where"
        }
    }
    return $misses
}

if {[info exists argv0] && [file tail $argv0] eq "wire_doubling.tcl"} {
    set runs "the last two sign-offs of \`make wire2\`, one commit"
    if {[lindex $argv 0] eq "-runs"} {
        set runs [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 4} { error "usage: wire_doubling.tcl ?-runs TEXT? VALUES_1 VALUES_2 OUTPUT LIMITS..." }
    lassign $argv first second output
    set single [::wire::values $first]
    set double [::wire::values $second]
    set bounds [::wire::bounds [lrange $argv 3 end]]
    set misses [::wire::misses $single $double $bounds]
    set intro "Generated by \`scripts/wire_doubling.tcl\` (\`make wire2\`) from two whole sign-offs: every row at\
        \`wire_scale\` = 1 and again with every wire load doubled (\`signoff run -D wire_scale=2\`), here $runs. No\
        analog block is drawn on ASAP7, so the doubled wires stand in for layout. A margin is the distance of a figure\
        to its nearer bound in the row's unit, negative outside it. Rows that print no figure in either run are on\
        \`signoff/pending\` and are not listed."
    set text [list "# Doubled wire loads" "" {*}[::wire::wrap $intro 115] ""]
    lappend text {*}[::wire::table $single $double $bounds] ""
    if {$misses eq ""} {
        lappend text "Every row met at \`wire_scale\` = 1 is met with the wires doubled."
    } else {
        lappend text {*}[::wire::wrap "Met at \`wire_scale\` = 1 but not with the wires doubled: [join $misses {, }]." 115]
    }
    set handle [open $output w]
    puts $handle [join $text \n]
    close $handle
    puts "wrote $output: [dict size $double] values, [llength $misses] misses"
}
