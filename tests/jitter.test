# Random jitter estimate: jitter.py on sources with known integrals, its limits and its refusals
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {measure dco dco_noise jitter} { source [file join $root scripts $library.tcl] }
set cases [file join $root tests cases]
set work [file join $root build tests jitter]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

proc relative {value expected tolerance} {
    if {abs($value / $expected - 1) <= $tolerance} { return ok }
    return "got $value, expected $expected within [expr {100 * $tolerance}]%"
}

# Log grid of count points a decade from low to high, high last
proc log_grid {low high count} {
    set grid {}
    for {set k 0} {1} {incr k} {
        set f [expr {$low * 10.0 ** (double($k) / $count)}]
        if {$f >= $high * (1 - 1e-12)} break
        lappend grid $f
    }
    lappend grid $high
    return $grid
}

# Input file with the given sources and H from a command of f returning {re im}
proc input {name fields transfer {grid {}}} {
    global work
    if {$grid eq ""} { set grid [log_grid 1e5 125e6 50] }
    set text "carrier 4e9\nfref 250e6\nband 1e6 125e6\npeak_band 2e6 5e6\n"
    dict for {key value} $fields { append text "$key $value\n" }
    foreach f $grid { append text "h $f [join [{*}$transfer $f]]\n" }
    set file [file join $work $name.txt]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc figures {file {names {}}} {
    global work
    dict get [::jitter::run $file [file join $work [file rootname [file tail $file]]_pn.txt] $names] figures
}

# With H = 1 the DCO has no in-loop variance and so no share of it
set without_share {rj_ps rj_dco_ps rj_detector_ps rj_reference_ps rj_divider_ps}

proc constant {re im f} { list $re $im }

set white_fields {sigma 2e-12 dco_white 1e-16 {white reference} {3e-34 floor in the test} {white divider} {1e-35 figure in the test}}
# band 1 to 125 MHz: white D gives D x 124 MHz; a rate density W gives W / (4 pi^2) (1/f1 - 1/f2)
set span 124e6
proc white_integral {density} { expr {sqrt($density * $::span) * 1e12} }
proc detector_density {sigma} { expr {2 * $sigma ** 2 * ($::pi / 2 - 1) / 250e6} }
proc rate_integral {rate} { expr {sqrt($rate / (4 * $::pi ** 2) * (1 / 1e6 - 1 / 125e6)) * 1e12} }

test python-numpy {the interpreter runs and imports NumPy; one without NumPy or missing is refused} -body {
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    ::jitter::python
    set ::env(PYTHON_EXE) [file join $work nopython]
    set missing [catch {::jitter::python} message]
    set fake [file join $work python_without_numpy]
    set handle [open $fake w]
    puts $handle "#!/bin/sh\necho 'ModuleNotFoundError: No module named numpy' >&2\nexit 1"
    close $handle
    file attributes $fake -permissions 0755
    set ::env(PYTHON_EXE) $fake
    set no_numpy [catch {::jitter::python} numpy_message]
    if {$saved eq ""} { unset ::env(PYTHON_EXE) } else { set ::env(PYTHON_EXE) $saved }
    list $missing [string match "*no Python interpreter*" $message] $no_numpy [string match "*cannot import NumPy*" $numpy_message]
} -result {1 1 1 1}

test white-h-one {H = 1: each white source integrates to D x 124 MHz, the detector to 2 sigma^2 (pi/2 - 1) / fref, the DCO to nothing} -body {
    set figures [figures [input white_h_one $white_fields {constant 1.0 0.0}] $without_share]
    set detector [detector_density 2e-12]
    list [relative [dict get $figures rj_reference_ps] [white_integral 3e-34] 0.02] \
        [relative [dict get $figures rj_divider_ps] [white_integral 1e-35] 0.02] \
        [relative [dict get $figures rj_detector_ps] [white_integral $detector] 0.02] \
        [dict get $figures rj_dco_ps] \
        [relative [dict get $figures rj_ps] [white_integral [expr {3e-34 + 1e-35 + $detector}]] 0.02]
} -result {ok ok ok 0 ok}

test rate-h-zero {H = 0: a white rate W is a 1/f^2 edge time density, W / (4 pi^2 f^2), alone} -body {
    set figures [figures [input rate_h_zero $white_fields {constant 0.0 0.0}]]
    list [relative [dict get $figures rj_dco_ps] [rate_integral 1e-16] 0.02] \
        [relative [dict get $figures rj_ps] [rate_integral 1e-16] 0.02] \
        [dict get $figures rj_reference_ps] [dict get $figures rj_divider_ps] [dict get $figures rj_detector_ps]
} -result {ok ok 0 0 0}

test flicker-h-zero {H = 0: a flicker term c (f1/f) adds c f1 / (8 pi^2) (1/fa^2 - 1/fb^2)} -body {
    set fields [dict merge $white_fields {dco_white 1e-30 dco_flicker_at 1e5 dco_flicker {m1 3e-16 1}}]
    set figures [figures [input flicker_h_zero $fields {constant 0.0 0.0}]]
    set expected [expr {sqrt(3e-16 * 1e5 / (8 * $pi ** 2) * (1 / 1e12 - 1 / 125e6 ** 2)) * 1e12}]
    relative [dict get $figures rj_dco_ps] $expected 0.02
} -result ok

# H of 0.2 puts 0.04 on the white sources and 0.64 on the DCO; H of 0.5j puts 0.25 and 1.25
test transfer-shaping {the white sources go through |H|^2, the DCO through |1 - H|^2} -body {
    set result {}
    foreach {name re im through dco} {real 0.2 0.0 0.04 0.64 imaginary 0.0 0.5 0.25 1.25} {
        set figures [figures [input shaping_$name $white_fields [list constant $re $im]]]
        lappend result [relative [dict get $figures rj_reference_ps] [white_integral [expr {3e-34 * $through}]] 0.02] \
            [relative [dict get $figures rj_dco_ps] [rate_integral [expr {1e-16 * $dco}]] 0.02]
    }
    set result
} -result {ok ok ok ok}

test band-between-points {band ends between the grid points of a coarse grid: the integrals still hold} -body {
    set grid [log_grid 0.7e6 125e6 5]
    set zero [figures [input coarse_zero $white_fields {constant 0.0 0.0} $grid]]
    set one [figures [input coarse_one $white_fields {constant 1.0 0.0} $grid] $without_share]
    list [relative [dict get $zero rj_dco_ps] [rate_integral 1e-16] 0.02] \
        [relative [dict get $one rj_reference_ps] [white_integral 3e-34] 0.02]
} -result {ok ok}

# The loop of the bench at a 2.7 ps spread, one fine LSB moving fb by 0.7 ps
set loop_h {::measure::linear_response 2.7e-12 0.7e-12 0.125 0.015625 3 250e6}
set loop_fields {sigma 2.7e-12 dco_white 8e-17 dco_flicker_at 1e5 dco_flicker {m1 2.7e-16 1.1}
    {white reference} {8.1e-34 floor in the test} {white divider} {2e-35 figure in the test}}

test density-doubled {twice a density gives sqrt 2 of its jitter; twice every density, sqrt 2 of the total} -body {
    set base [figures [input loop_base $loop_fields $loop_h]]
    set one [dict replace $loop_fields {white reference} {1.62e-33 floor in the test}]
    set reference [figures [input loop_reference $one $loop_h]]
    set all [dict create sigma [expr {2.7e-12 * sqrt(2)}] dco_white 16e-17 dco_flicker_at 1e5 \
        dco_flicker {m1 5.4e-16 1.1} {white reference} {1.62e-33 floor in the test} \
        {white divider} {4e-35 figure in the test}]
    set doubled [figures [input loop_all $all $loop_h]]
    list [relative [dict get $reference rj_reference_ps] [expr {sqrt(2) * [dict get $base rj_reference_ps]}] 1e-5] \
        [relative [dict get $reference rj_dco_ps] [dict get $base rj_dco_ps] 1e-9] \
        [relative [dict get $doubled rj_ps] [expr {sqrt(2) * [dict get $base rj_ps]}] 1e-5]
} -result {ok ok ok}

test sources-add {the total is the quadrature sum of the sources} -body {
    set figures [figures [input loop_sum $loop_fields $loop_h]]
    set squares 0.0
    foreach name {dco detector reference divider} {
        set squares [expr {$squares + [dict get $figures rj_${name}_ps] ** 2}]
    }
    relative [dict get $figures rj_ps] [expr {sqrt($squares)}] 1e-5
} -result ok

# H by hand: L = K ((kp + ki) z - kp) / (z^(latency - 1) (z - 1)^2), H = L / (1 + L)
proc response_by_hand {gain kp ki latency f} {
    set w [expr {2.0 * acos(-1) * $f / 250e6}]
    set z [list [expr {cos($w)}] [expr {sin($w)}]]
    set top [list [expr {$gain * (($kp + $ki) * cos($w) - $kp)}] [expr {$gain * ($kp + $ki) * sin($w)}]]
    set bottom [::measure::complex_times [list [expr {cos($w) - 1}] [expr {sin($w)}]] \
        [list [expr {cos($w) - 1}] [expr {sin($w)}]]]
    for {set k 1} {$k < $latency} {incr k} { set bottom [::measure::complex_times $bottom $z] }
    set sum [list [expr {[lindex $top 0] + [lindex $bottom 0]}] [expr {[lindex $top 1] + [lindex $bottom 1]}]]
    return [::measure::complex_over $top $sum]
}

test linear-response {the complex H against the closed form, its magnitude that of linear_transfer} -body {
    set sigma 2.7e-12
    set g 0.7e-12
    set gain [expr {sqrt(2 / $pi) / $sigma * $g}]
    set result {}
    foreach f {0.3e6 3e6 40e6} {
        lassign [::measure::linear_response $sigma $g 0.125 0.015625 3 250e6 $f] re im
        lassign [response_by_hand $gain 0.125 0.015625 3 $f] hand_re hand_im
        lappend result [expr {abs($re - $hand_re) < 1e-9 && abs($im - $hand_im) < 1e-9}] \
            [expr {abs(hypot($re, $im) - [::measure::linear_transfer $sigma $g 0.125 0.015625 3 250e6 $f]) < 1e-12}]
    }
    # the phase lags at the low offset and the loop does not follow at 40 MHz
    lappend result [expr {[lindex [::measure::linear_response $sigma $g 0.125 0.015625 3 250e6 0.3e6] 1] < 0}] \
        [expr {[::measure::linear_transfer $sigma $g 0.125 0.015625 3 250e6 40e6] < 0.1}]
} -result {1 1 1 1 1 1 1 1}

test missing-file {a missing input file fails with its name} -body {
    ::jitter::run [file join $work none.txt] [file join $work none_pn.txt]
} -returnCodes error -match glob -result {*cannot read*none.txt*}

test missing-field {an input without a sigma line, or without the divider, fails naming it} -body {
    list [catch {figures [file join $cases jitter_no_sigma.txt]} one] [string match "*no sigma line*" $one] \
        [catch {figures [file join $cases jitter_no_divider.txt]} two] [string match "*no white divider line*" $two]
} -result {1 1 1 1}

test garbled-number {a garbled density or transfer value fails naming its line} -body {
    list [catch {figures [file join $cases jitter_garbled.txt]} one] \
        [string match "*line 6: reference density '3e-34x' is not a number*" $one] \
        [catch {figures [file join $cases jitter_garbled_h.txt]} two] \
        [string match "*line 10: Re H 'nan' is not finite*" $two]
} -result {1 1 1 1}

test refused-inputs {unknown key, falling frequencies, a band past the grid or past fref/2, a zero density, a peak band missing, empty or outside the band, a taken name} -body {
    set good [input refusals_base $white_fields {constant 0.5 0.0}]
    set handle [open $good]
    set text [read $handle]
    close $handle
    set result {}
    foreach {name from to message} {
        unknown "sigma 2e-12" "sigma 2e-12\nspread 1" "*unknown key 'spread'*"
        falling "h 100000.0 " "h 200000 0.5 0.0\nh 100000.0 " "*do not rise*"
        uncovered "band 1e6 125e6" "band 5e4 125e6" "*not the band*"
        nyquist "band 1e6 125e6" "band 1e6 130e6" "*past fref/2*"
        zero "dco_white 1e-16" "dco_white 0" "*dco_white '0' is not above zero*"
        no_peak "peak_band 2e6 5e6\n" "" "*no peak_band line*"
        empty_peak "peak_band 2e6 5e6" "peak_band 5e6 2e6" "*peak_band 5e+06 to 2e+06 Hz is empty*"
        peak_below "peak_band 2e6 5e6" "peak_band 0.5e6 5e6" "*peak_band 500000 to 5e+06 Hz is not inside the band*"
        peak_above "peak_band 2e6 5e6" "peak_band 2e6 130e6" "*peak_band 2e+06 to 1.3e+08 Hz is not inside the band*"
        taken "white divider" "white free_running" "*white source name 'free_running' is taken*"
    } {
        set file [file join $work refusal_$name.txt]
        set handle [open $file w]
        puts -nonewline $handle [string map [list $from $to] $text]
        close $handle
        lappend result [catch {figures $file} got] [string match $message $got]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test printed-lines {a figure the reader does not expect, or one it expects and does not get, fails} -body {
    set file [input printed $white_fields {constant 0.5 0.0}]
    set table [file join $work printed_pn.txt]
    list [catch {::jitter::run $file $table {rj_ps rj_dco_ps rj_detector_ps rj_reference_ps}} one] \
        [string match "*not read: 'rj_divider_ps = *" $one] \
        [catch {::jitter::run $file $table {rj_ps rj_dco_ps rj_detector_ps rj_reference_ps rj_divider_ps rj_dco_peak_share_pct rj_spur_ps}} two] \
        [string match "*printed no rj_spur_ps*" $two]
} -result {1 1 1 1}

test table {the phase-noise table: a header naming the sources and the free-running ring, the white level at H = 1 in dBc/Hz at 4 GHz} -body {
    set file [input table $white_fields {constant 1.0 0.0}]
    set table [file join $work table_pn.txt]
    ::jitter::run $file $table $without_share
    set handle [open $table]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    # L = (2 pi f0)^2 S / 2 for the reference alone, and for the ring W / (4 pi^2 f^2) at 100 kHz
    set level [expr {10 * log10((2 * $pi * 4e9) ** 2 * 3e-34 / 2)}]
    set ring [expr {10 * log10((2 * $pi * 4e9) ** 2 * 1e-16 / (2 * $pi * 1e5) ** 2 / 2)}]
    list [lindex $lines 2] [llength [lindex $lines 3]] [lindex $lines 3 2] \
        [expr {abs([lindex $lines 3 4] - $level) < 1e-3}] [expr {abs([lindex $lines 3 6] - $ring) < 1e-3}] \
        [dict get [::jitter::read_table $table] names] [llength [dict get [::jitter::read_table $table] rows]]
} -result {{# offset_hz total dco detector reference divider free_running} 7 nan 1 1 {total dco detector reference divider free_running} 156}

test dco-phase-noise {with H = 0 the DCO column is the ring's own phase noise, as ::dco_noise::phase_noise gives it} -body {
    set noise [dict create white 8e-17 flicker {m1 {2.7e-16 1.1}} frequency 1e5]
    set fields [dict merge $white_fields {dco_white 8e-17 dco_flicker_at 1e5 dco_flicker {m1 2.7e-16 1.1}}]
    set file [input free_running $fields {constant 0.0 0.0} {1e6 2e6 125e6}]
    set table [file join $work free_running_pn.txt]
    ::jitter::run $file $table
    set handle [open $table]
    set rows [lrange [split [string trim [read $handle]] \n] 3 end]
    close $handle
    lmap row $rows {
        set expected [::dco_noise::phase_noise $noise 4e9 [lindex $row 0]]
        expr {abs([lindex $row 2] - $expected) < 1e-3 && abs([lindex $row 6] - $expected) < 1e-3}
    }
} -result {1 1 1}

# A flat free-running ring at -100 dBc/Hz: rate W = D (2 pi f)^2, a flicker term of exponent -2 at 1 MHz.
# Through H = 0 the DCO keeps it, through H = -1 it is four times, through H = -2 nine times.
set flat_density [expr {2 * 10 ** (-100 / 10.0) / (2 * $pi * 4e9) ** 2}]
set flat_fields [dict merge $white_fields [list dco_white 1e-40 dco_flicker_at 1e6 \
    dco_flicker [list flat [expr {$flat_density * (2 * $pi * 1e6) ** 2}] -2]]]

# H of re in each {low high re} window, 0 elsewhere
proc windows {list f} {
    foreach {low high re} $list {
        if {$f >= $low && $f <= $high} { return [list $re 0.0] }
    }
    return {0.0 0.0}
}

# Grid of 50 points a decade with the window ends on it and a point 0.05% outside each
proc window_grid {list} {
    set grid [log_grid 1e5 125e6 50]
    foreach {low high re} $list { lappend grid $low [expr {$low * 0.9995}] $high [expr {$high * 1.0005}] }
    lsort -real -unique $grid
}

test flat-ring-share {a flat free-running ring through a stepped |1 - H|^2: the share between 2 and 5 MHz, the curves and the peak note} -body {
    set result {}
    foreach {name list share peak gain} {
        flat {} 3/124. 1 0
        window {2e6 5e6 -1.0} 12/133. 2 6.02
        above {5.001e6 10e6 -1.0} 3/139. 5 6.02
        higher_above {2e6 5e6 -1.0 20e6 30e6 -2.0} 12/213. 20 9.54
        higher_inside {2e6 5e6 -2.0 20e6 30e6 -1.0} 27/178. 2 9.54
    } {
        set file [input flat_$name $flat_fields [list windows $list] [window_grid $list]]
        set run [::jitter::run $file [file join $work flat_${name}_pn.txt]]
        lappend result $name [relative [dict get $run figures rj_dco_peak_share_pct] [expr "100.0 * $share"] 1e-3]
        set note [format "DCO: the loop raises the ring's noise most at %g MHz, by %.1f dB to %.1f dBc/Hz against -100.0 dBc/Hz free-running" \
            $peak $gain [expr {-100 + $gain}]]
        lappend result [expr {$note in [dict get $run notes]}]
        set bad {}
        foreach row [dict get [::jitter::read_table [file join $work flat_${name}_pn.txt]] rows] {
            lassign $row f total dco
            set step [expr {10 * log10(abs(1 - [lindex [windows $list $f] 0]) ** 2)}]
            if {abs([lindex $row 6] + 100) > 1e-3 || abs($dco - (-100 + $step)) > 1e-3} { lappend bad $f }
        }
        lappend result $bad
    }
    set result
} -result {flat ok 1 {} window ok 1 {} above ok 1 {} higher_above ok 1 {} higher_inside ok 1 {}}

test share-note {the share is a note as well, and none is given when the DCO has no in-loop variance} -body {
    set window [::jitter::run [input note_window $flat_fields {windows {2e6 5e6 -1.0}} [window_grid {2e6 5e6 -1.0}]] \
        [file join $work note_window_pn.txt]]
    set none [::jitter::run [input note_none $flat_fields {constant 1.0 0.0}] [file join $work note_none_pn.txt] $without_share]
    list [expr {"DCO: 9.0% of its in-loop variance from 1 to 125 MHz lies between 2 and 5 MHz" in [dict get $window notes]}] \
        [expr {"DCO: no in-loop variance, so no share of it between 2 and 5 MHz" in [dict get $none notes]}] \
        [catch {::jitter::run [input note_none $flat_fields {constant 1.0 0.0}] [file join $work note_none_pn.txt]} message] \
        [string match "*printed no rj_dco_peak_share_pct*" $message]
} -result {1 1 1 1}

test table-refused {a table without the free-running column, with a garbled value, a short row or nan in the ring, is refused naming it} -body {
    set result {}
    foreach {name message} {
        no_free_running "*has no free_running column*"
        garbled "*free_running '-1o1.5' at 2000000 Hz is not a number*"
        short_row "*row of 6 columns, not 7*"
        nan_ring "*free_running 'nan' at 1000000 Hz is not a number*"
        falling "*offset '1000000' is not a number above the one before*"
    } {
        lappend result [catch {::jitter::read_table [file join $cases jitter_table_$name.txt]} got] [string match $message $got]
    }
    lappend result [catch {::jitter::read_table [file join $cases jitter_table_none.txt]} got] \
        [string match "*cannot read the phase-noise table*" $got]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test plot {plot_jitter.tcl draws the table with the free-running ring, and refuses a table without it} -body {
    set table [file join $work plot_pn.txt]
    ::jitter::run [input plot $flat_fields {windows {2e6 5e6 -1.0}} [window_grid {2e6 5e6 -1.0}]] $table
    set png [file join $work plot.png]
    set refused [file join $work plot_refused.png]
    file delete -force $png $refused
    exec [info nameofexecutable] [file join $root scripts plot_jitter.tcl] $table $png "test plot"
    set handle [open $png rb]
    set magic [read $handle 4]
    close $handle
    list [string range $magic 1 3] [expr {[file size $png] > 10000}] \
        [catch {exec [info nameofexecutable] [file join $root scripts plot_jitter.tcl] \
            [file join $cases jitter_table_no_free_running.txt] $refused "test plot"} message] \
        [string match "*has no free_running column*" $message] [file exists $refused]
} -result {PNG 1 1 1 0}

test estimate {the bench's call: the loop's H and the stated sources, figures in seconds, the options taken} -body {
    set noise [dict create white 8e-17 flicker {m1 {2.7e-16 1.1}} frequency 1e5 sigma 1e-13]
    set loop [dict create g 0.7e-12 kp 0.125 ki 0.015625 latency 3 fref 250e6 sigma 2.7e-12 n 16]
    set base [::jitter::estimate $noise $loop [file join $work estimate]]
    set doubled [::jitter::estimate $noise $loop [file join $work estimate2] -divider_jitter 100e-15 -reference_dbc -144]
    set sources [dict get $base sources]
    set squares 0.0
    dict for {name value} $sources { set squares [expr {$squares + $value ** 2}] }
    list [lsort [dict keys $sources]] [relative [dict get $base rj] [expr {sqrt($squares)}] 1e-5] \
        [relative [dict get $doubled sources divider] [expr {2 * [dict get $sources divider]}] 1e-5] \
        [relative [dict get $doubled sources reference] [expr {10 ** (6 / 20.0) * [dict get $sources reference]}] 1e-5] \
        [expr {[lsearch -glob [dict get $base notes] "estimate from simulated sensitivities*"] >= 0}] \
        [expr {[lsearch -glob [dict get $base notes] "reference: * stated floor of -150.0 dBc/Hz*"] >= 0}] \
        [file exists [dict get $base table]] \
        [expr {[dict get $base dco_peak_share_pct] > 0 && [dict get $base dco_peak_share_pct] < 100}] \
        [expr {[format "DCO: %.1f%% of its in-loop variance from 1 to 125 MHz lies between 2 and 5 MHz" \
            [dict get $base dco_peak_share_pct]] in [dict get $base notes]}] \
        [expr {"peak_band 2000000 5000000" in [split [read [set handle [open [file join $work estimate jitter_input.txt]]]][close $handle] \n]}]
} -result {{dco detector divider reference} ok ok ok 1 1 1 1 1 1}

test estimate-missing {a noise dict without its white term, or a loop without sigma, is refused} -body {
    set noise [dict create white 8e-17 flicker {} frequency 1e5]
    set loop [dict create g 0.7e-12 kp 0.125 ki 0.015625 latency 3 fref 250e6 sigma 2.7e-12 n 16]
    list [catch {::jitter::estimate [dict remove $noise white] $loop [file join $work missing]} one] \
        [string match "*DCO noise has no white*" $one] \
        [catch {::jitter::estimate $noise [dict remove $loop sigma] [file join $work missing]} two] \
        [string match "*loop has no sigma*" $two]
} -result {1 1 1 1}

test grid {the bench's grid: 100 a decade from 10 kHz, 1 MHz on it, fref/2 last} -body {
    set grid [::jitter::grid 250e6]
    list [lindex $grid 0] [expr {abs([lindex $grid 200] - 1e6) < 1e-3}] [lindex $grid end] [llength $grid]
} -result {10000.0 1 125000000.0 411}

cleanupTests
