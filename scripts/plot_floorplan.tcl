#!/usr/bin/env tclsh
# Floorplan sketch of the analog core and the logic, with the wire lengths of spice/sear_analog.spice
#
#   tclsh scripts/plot_floorplan.tcl OUTPUT.png LOGIC_WIDTH_UM LOGIC_HEIGHT_UM TITLE
#
# Only the logic will be laid out, so the analog extents are a sketch, and the logic's extent is given here
# until its routed size is known.

set root [file dirname [file dirname [file normalize [info script]]]]

lassign $argv output logic_width logic_height title
foreach value [list $logic_width $logic_height] {
    if {![string is double -strict $value] || $value <= 0} {
        error "usage: plot_floorplan.tcl OUTPUT.png LOGIC_WIDTH_UM LOGIC_HEIGHT_UM TITLE"
    }
}

# wire lengths of the core deck, in um
set deck [file join $root spice sear_analog.spice]
set handle [open $deck]
set text [read $handle]
close $handle
if {![regexp -line {^\.param (len_.*)$} $text -> assignments]} { error "no wire lengths in $deck" }
set lengths {}
foreach assignment $assignments {
    if {![regexp {^(len_\w+)=([\d.]+)$} $assignment -> name value]} { error "unread wire length '$assignment' in $deck" }
    dict set lengths $name $value
}
foreach name {len_ref len_fb len_copy len_rm len_code len_out len_c0 len_local} {
    if {![dict exists $lengths $name]} { error "no $name in $deck" }
}

# blocks: name, x, y, width, height in um
set blocks {
    {"dco\\nring, banks, PVT legs" 0 0 14 12}
    {"out\\nbuf\\nx 8" 14 0 3 12}
    {"code_reg, 26 flops" 0 12 14 3}
    {"divider" 14 12 6 3}
    {"rss\\nmux" 0 15.5 4 4}
    {"rss_chain\\n10 TSPC" 4 15.5 7 4}
    {"pre-\\nscale" 14 15.5 3 4}
    {"bbpd" 17 15.5 3 4}
    {"ref\\nbuf" 20.5 15.5 2 4}
}
set logic_y 20.5

set commands [list "set terminal pngcairo size 760,560 font ',9' noenhanced" "set output '$output'" \
    "set title '[string map {' ''} $title]'" "set size ratio -1" \
    "set xrange \[-2:[expr {max(44, $logic_width + 22)}]\]" "set yrange \[-2:[expr {$logic_y + $logic_height + 2}]\]" \
    "set xlabel 'um'" "set ylabel 'um'" "set grid front lc rgb 'gray80'"]
set number 0
foreach block $blocks {
    lassign $block name x y width height
    incr number
    lappend commands [format "set object %d rect from %g,%g to %g,%g fc rgb '#dbe8f6' fs solid border lc rgb 'navy'" \
        $number $x $y [expr {$x + $width}] [expr {$y + $height}]]
    lappend commands [format "set label %d \"%s\" at %g,%g center front font ',8'" $number $name \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}
incr number
lappend commands [format "set object %d rect from 0,%g to %g,%g fc rgb '#f3e6d0' fs solid border lc rgb 'sienna4'" \
    $number $logic_y $logic_width [expr {$logic_y + $logic_height}]]
lappend commands [format "set label %d \"sear_ctrl, the logic\\n%g x %g um as the flow bench routes it\" at %g,%g center front" \
    $number $logic_width $logic_height [expr {$logic_width / 2.0}] [expr {$logic_y + $logic_height / 2.0}]]

set arrow 0
incr arrow
incr number
set out [dict get $lengths len_out]
lappend commands [format "set arrow %d from 17,4 to %g,4 lw 1.5 lc rgb 'dark-red' front" $arrow [expr {17 + $out}]]
lappend commands [format "set label %d \"clk_out\[3:0\] %g to the serializer\" at 18,5 front tc rgb 'dark-red' font ',8'" $number $out]
incr arrow
incr number
lappend commands [format "set arrow %d from 27,17.5 to 22.5,17.5 lw 1.5 lc rgb 'dark-red' front" $arrow]
lappend commands [format "set label %d \"ref_in\" at 24,18.5 front tc rgb 'dark-red' font ',8'" $number]
set note [list "sketch, not a layout" "" "wire lengths of spice/sear_analog.spice (um):" \
    "clk_ref [dict get $lengths len_ref], fb [dict get $lengths len_fb], c0 [dict get $lengths len_c0]" \
    "RSS copies and ph_s [dict get $lengths len_copy], rm_clk [dict get $lengths len_rm]" \
    "code lines [dict get $lengths len_code], clk_out [dict get $lengths len_out]" \
    "every other net between blocks [dict get $lengths len_local]"]
incr number
lappend commands [format "set label %d \"%s\" at [expr {max(27, $logic_width + 2)}],[expr {$logic_y + $logic_height * 0.6}] left front font ',8'" $number [join $note {\n}]]
lappend commands "plot NaN notitle"

set handle [open |[list gnuplot 2>@stderr] w]
puts $handle [join $commands \n]
close $handle
puts "wrote $output"
