#!/usr/bin/env tclsh
# Netlists every leaf schematic in cells/ into build/netlist/CELL.spice.
# Each net inside a leaf, ports included, gets {cwire*wire_scale} to vss.
# Generated netlists are not committed.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build netlist]
file mkdir $out $out/raw

# xschem exits 1 with no netlist when HOME has no .xschem
if {![info exists ::env(HOME)] || $::env(HOME) eq ""} { set ::env(HOME) /tmp }
file mkdir [file join $::env(HOME) .xschem]

proc device_nodes {tokens} {
    set kind [string toupper [string index [lindex $tokens 0] 0]]
    switch -- $kind {
        N { return [lrange $tokens 1 4] }
        M { return [lrange $tokens 1 4] }
        C - R - L - V - I - D { return [lrange $tokens 1 2] }
        X {
            set nodes {}
            foreach token [lrange $tokens 1 end] {
                if {[string first = $token] >= 0} break
                lappend nodes $token
            }
            return [lrange $nodes 0 end-1]
        }
    }
    error "unknown device line: $tokens"
}

proc wire_loads {text} {
    set ports {}
    set nets {}
    set body {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*\*\.subckt\s+(.*)$} $line -> rest]} {
            set ports [lrange $rest 1 end]
            lappend body ".subckt $rest"
            continue
        }
        if {[regexp {^\*\*\.ends} $line]} continue
        if {$line eq "" || [string index $line 0] eq "*" || [string tolower $line] eq ".end"} continue
        if {[string index $line 0] eq "."} { lappend body $line; continue }
        lappend body $line
        foreach node [device_nodes $line] {
            if {[lsearch -exact $nets $node] < 0} { lappend nets $node }
        }
    }
    if {$ports eq ""} { error "no .subckt line in the netlist" }
    set ground [expr {[lsearch -exact $ports vss] >= 0 ? "vss" : "0"}]
    set index 0
    foreach net $nets {
        if {$net in {vdd vss 0}} continue
        lappend body "Cwire[incr index] $net $ground {cwire*wire_scale}"
    }
    lappend body ".ends"
    return [join $body \n]\n
}

set cells [lsort [glob -nocomplain -directory [file join $root cells] *.sch]]
if {$argc > 0} { set cells [lmap cell $argv {file join $root cells $cell.sch}] }
if {$cells eq ""} { error "no schematics in cells/" }

foreach schematic $cells {
    set cell [file rootname [file tail $schematic]]
    set raw [file join $out raw $cell.spice]
    file delete -force $raw
    exec xschem -n -s -q -x --rcfile [file join $root cells xschemrc] \
        --tcl {set undo_type memory} -o [file join $out raw] $schematic 2>@1
    if {![file exists $raw]} { error "xschem wrote no netlist for $cell" }
    set handle [open $raw]
    set text [read $handle]
    close $handle
    set handle [open [file join $out $cell.spice] w]
    puts $handle "* $cell: netlisted from cells/$cell.sch by scripts/netlist.tcl"
    puts -nonewline $handle [wire_loads $text]
    close $handle
    puts "netlisted $cell"
}
