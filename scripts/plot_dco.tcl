#!/usr/bin/env tclsh
# Tuning curves of the eight PVT settings and the 16 bands, from what dco bench runs printed at up to three corners
#
#   tclsh scripts/plot_dco.tcl TUNING.png BANDS.png TITLE CORNER=RUN_FOLDER...
#
# RUN_FOLDER is a dco run's corner folder (spec/dco/CORNER of a sim or sign-off), which holds command.log.

namespace eval ::plot_dco {
    # fine units switched on at the slowest code (coarse 15, mid 7, fine 64) and at the PVT search probe
    # (coarse 8, mid 4, fine 16); the fastest code has none
    variable slowest_units 3048
    variable probe_units 1616
}

# The settings and bands that a dco run printed: {settings {PVT {f_low probe f_high}} band_setting P bands {C {f_low f_high}}}
proc ::plot_dco::read_run {folder} {
    set log [file join $folder command.log]
    if {![file readable $log]} { error "plot_dco: no command.log in $folder" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set settings {}
    set bands {}
    foreach line [split $text \n] {
        if {[regexp {^# setting (\d) +(\S+) +(\S+) +(\S+)$} $line -> pvt low probe high]} {
            dict set settings $pvt [list $low $probe $high]
        } elseif {[regexp {^# band +(\d+) +(\S+) +(\S+)$} $line -> coarse low high]} {
            dict set bands $coarse [list $low $high]
        }
    }
    if {![regexp -line {^# bands at setting (\d) } $text -> setting]} { error "plot_dco: $log names no band setting" }
    if {[dict size $settings] != 8} { error "plot_dco: $log holds [dict size $settings] of the 8 settings" }
    if {[dict size $bands] != 16} { error "plot_dco: $log holds [dict size $bands] of the 16 bands" }
    foreach value [concat {*}[dict values $settings] {*}[dict values $bands]] {
        if {![string is double -strict $value] || $value <= 0} { error "plot_dco: frequency '$value' in $log" }
    }
    return [dict create settings $settings band_setting $setting bands $bands]
}

proc ::plot_dco::gnuplot {script} {
    set handle [open |[list gnuplot 2>@stderr] w]
    puts $handle [join $script \n]
    close $handle
}

proc ::plot_dco::main {arguments} {
    variable slowest_units
    variable probe_units
    set runs [lassign $arguments tuning_png bands_png title]
    if {$bands_png eq "" || $runs eq ""} { error "usage: plot_dco.tcl TUNING.png BANDS.png TITLE CORNER=RUN_FOLDER..." }
    set corners {}
    set data {}
    foreach run $runs {
        if {![regexp {^([^=]+)=(.+)$} $run -> corner folder]} { error "plot_dco: '$run' is not CORNER=RUN_FOLDER" }
        lappend corners $corner
        dict set data $corner [read_run $folder]
    }
    set title [string map {\" '} $title]
    set colours {tt blue slow red fast dark-green}
    set setting_colours {#1f3a93 #2e86c1 #17a589 #28b463 #b7950b #ca6f1e #cb4335 #7d3c98}
    set temporary [file join [file dirname [file normalize $tuning_png]] plot_dco.tmp]
    file mkdir [file dirname $temporary]

    # tuning curves: one panel a corner. The curve through each setting's ends is the period linear in the
    # units switched on, which the probe point checks.
    set script [list "set terminal pngcairo size 840,400 font ',9'" "set output '$tuning_png'" \
        "set multiplot layout 1,[llength $corners] title \"$title\\nthe PVT settings at the fastest, probe and\
            slowest codes (points), period linear in the units between the ends (lines)\"" \
        "set grid" "set xrange \[0:$slowest_units\]" "set yrange \[1:10\]" "set xtics 0,1000,3000" \
        "set xlabel 'fine units switched on'" "set ylabel 'GHz'" "set key top right font ',8' spacing 0.9" \
        "set object 1 rect from graph 0, first 3.5 to graph 1, first 4.5 fc rgb 'gray85' fs solid noborder behind"]
    set handle [open $temporary w]
    foreach corner $corners {
        dict for {pvt points} [dict get $data $corner settings] {
            lassign $points low probe high
            puts $handle "0 $high\n$probe_units $probe\n$slowest_units $low\n\n"
        }
    }
    close $handle
    set block 0
    foreach corner $corners {
        set plots {}
        dict for {pvt points} [dict get $data $corner settings] {
            lassign $points low probe high
            set colour "rgb '[lindex $setting_colours $pvt]'"
            set key [expr {$corner eq [lindex $corners 0] ? "title 'setting $pvt'" : "notitle"}]
            lappend plots "1.0/(1.0/$high + (1.0/$low - 1.0/$high)*x/$slowest_units) with lines lc $colour notitle"
            lappend plots "'$temporary' index $block using 1:2 with points pt 7 ps 0.5 lc $colour $key"
            incr block
        }
        lappend script "set title '$corner'" "plot [join $plots {, }]"
    }
    lappend script "unset multiplot"
    gnuplot $script

    # bands at the setting chosen for N = 16, offset by corner
    set handle [open $temporary w]
    set plots {}
    set index 0
    foreach corner $corners {
        set offset [expr {0.25 * ($index - ([llength $corners] - 1) / 2.0)}]
        dict for {coarse ends} [dict get $data $corner bands] {
            puts $handle "[expr {$coarse + $offset}] [join $ends { }]"
        }
        puts $handle "\n"
        lappend plots "'$temporary' index $index using 1:2:(0):(\$3-\$2) with vectors nohead lw 4\
            lc rgb '[dict get $colours $corner]' title '$corner, setting [dict get $data $corner band_setting]'"
        incr index
    }
    close $handle
    set script [list "set terminal pngcairo size 720,420 font ',10'" "set output '$bands_png'" \
        "set title \"$title\\nbands at the setting chosen for N = 16, each from mid 7 fine 64 to mid 0 fine 0\"" \
        "set grid" "set xrange \[-0.7:15.7\]" "set xtics 0,1,15" "set xlabel 'band (coarse code)'" "set ylabel 'GHz'" \
        "set key bottom left" \
        "set object 1 rect from graph 0, first 3.5 to graph 1, first 4.5 fc rgb 'gray90' fs solid noborder behind" \
        "plot [join $plots {, }]"]
    gnuplot $script
    file delete $temporary
    puts "wrote $tuning_png and $bands_png from [join $corners {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::plot_dco::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
