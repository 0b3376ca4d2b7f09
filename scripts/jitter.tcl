# Random jitter estimate: the loop linearised at its error spread and the measured DCO noise, through scripts/jitter.py
package provide jitter 1.0

namespace eval ::jitter {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {rj_ps rj_dco_ps rj_detector_ps rj_reference_ps rj_divider_ps rj_dco_peak_share_pct}
    # window around the loop's peak for the share of the DCO's variance
    variable peak_band {2e6 5e6}
    # The reference is the user's part. We budget a white floor of -150 dBc/Hz at 250 MHz, what a crystal
    # oscillator at that frequency states far from the carrier, and take it as flat out to fref/2.
    variable reference_dbc -150.0
    # No transistor figure of the divider's own jitter is measured yet, so this one is stated: 50 fs rms on
    # each fb edge, white, about -166 dBc/Hz at 250 MHz.
    variable divider_jitter 50e-15
}

# Interpreter for jitter.py: PYTHON_EXE when set, python3 otherwise. Fails unless it runs and imports NumPy.
proc ::jitter::python {} {
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { set python $::env(PYTHON_EXE) }
    if {[auto_execok $python] eq ""} { error "jitter: no Python interpreter '$python' (set PYTHON_EXE or install python3)" }
    if {[catch {exec $python -c "import numpy" 2>@1} message]} {
        error "jitter: '$python' cannot import NumPy: $message"
    }
    return $python
}

# Offsets of the transfer table: 100 a decade from 10 kHz, on the decades, and fref/2 last
proc ::jitter::grid {fref} {
    set top [expr {$fref / 2.0}]
    set grid {}
    for {set k 400} {1} {incr k} {
        set f [expr {10.0 ** ($k / 100.0)}]
        if {$f >= $top * (1 - 1e-9)} break
        lappend grid $f
    }
    lappend grid $top
    return $grid
}

proc ::jitter::require {dict keys what} {
    foreach key $keys {
        if {![dict exists $dict $key]} { error "jitter: the $what has no $key" }
    }
}

# Writes the input file of jitter.py. noise is the dict of ::dco_noise::combine, loop holds g kp ki latency
# fref sigma n (as ::model::linear_loop and the spread of ::model::bandwidth_in_use give them).
proc ::jitter::write_input {file noise loop reference_dbc divider_jitter} {
    variable peak_band
    require $noise {white flicker frequency} "DCO noise"
    require $loop {g kp ki latency fref sigma n} "loop"
    dict with loop {}
    if {![string is double -strict $n] || $n <= 0} { error "jitter: divide ratio '$n' is not above zero" }
    foreach value [list $reference_dbc $divider_jitter] {
        if {![string is double -strict $value]} { error "jitter: reference or divider figure '$value' is not a number" }
    }
    if {!($divider_jitter > 0)} { error "jitter: divider jitter '$divider_jitter' is not above zero" }
    set carrier [expr {$n * $fref}]
    set pi [expr {acos(-1)}]

    # one-sided edge time densities of the white sources: L = (2 pi fref)^2 S / 2, and sigma^2 over fref/2
    set reference [expr {2.0 * 10.0 ** ($reference_dbc / 10.0) / (2.0 * $pi * $fref) ** 2}]
    set divider [expr {2.0 * $divider_jitter ** 2 / $fref}]

    set text "# jitter.py input written by ::jitter::write_input\n"
    append text [format "carrier %.10g\nfref %.10g\nband %.10g %.10g\npeak_band %.10g %.10g\nsigma %.10g\n" \
        $carrier $fref 1e6 [expr {$fref / 2.0}] {*}$peak_band $sigma]
    append text [format "dco_white %.10g\ndco_flicker_at %.10g\n" [dict get $noise white] [dict get $noise frequency]]
    dict for {device term} [dict get $noise flicker] {
        lassign $term coefficient exponent
        append text [format "dco_flicker %s %.10g %.10g\n" $device $coefficient $exponent]
    }
    append text [format "white reference %.10g stated floor of %.1f dBc/Hz at %g MHz for a crystal oscillator\n" \
        $reference $reference_dbc [expr {$fref / 1e6}]]
    append text [format "white divider %.10g stated figure of %.0f fs rms a fb edge, not measured on transistors\n" \
        $divider [expr {$divider_jitter * 1e15}]]
    foreach f [grid $fref] {
        lassign [::measure::linear_response $sigma $g $kp $ki $latency $fref $f] re im
        append text [format "h %.10g %.12g %.12g\n" $f $re $im]
    }
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

# Runs jitter.py on an input file and reads every line it prints: notes start with "# ", figures are
# "name = value" with the names given, each exactly once. Returns dict figures, notes and cpu_s.
proc ::jitter::run {input table {expected {}}} {
    variable root
    variable names
    set wanted [expr {$expected eq "" ? $names : $expected}]
    set python [python]
    set cpu_file [file join [file dirname $table] jitter_cpu.txt]
    file delete -force $cpu_file
    if {[catch {exec /usr/bin/time -f "%U %S" -o $cpu_file $python [file join $root scripts jitter.py] $input $table} output]} {
        error "jitter: jitter.py failed: $output"
    }
    set figures {}
    set notes {}
    foreach line [split [string trimright $output \n] \n] {
        if {[string match "# *" $line]} {
            lappend notes [string range $line 2 end]
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $wanted && ![dict exists $figures $name]
                && [string is double -strict $value]} {
            dict set figures $name $value
        } else {
            error "jitter: jitter.py printed a line that is not read: '$line'"
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} { error "jitter: jitter.py printed no $name" }
    }
    set handle [open $cpu_file]
    set times [string trim [read $handle]]
    close $handle
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]] || ![string is double -strict [lindex $times 1]]} {
        error "jitter: no CPU time for jitter.py: $times"
    }
    return [dict create figures $figures notes $notes cpu_s [expr {[lindex $times 0] + [lindex $times 1]}]]
}

# Reads the phase-noise table of jitter.py. Every column in needed must be in its "# offset_hz ..." header,
# every row as wide as the header, offsets positive and rising, and every value a number or, in a source's
# column, nan. Returns dict names (the header without offset_hz) and rows (lists of numbers or nan).
proc ::jitter::read_table {table {needed {total dco free_running}}} {
    if {[catch {open $table} handle]} { error "jitter: cannot read the phase-noise table $table" }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [lsearch -inline -glob $lines "# offset_hz *"]
    if {$header eq ""} { error "jitter: $table has no '# offset_hz' header" }
    set names [lrange $header 2 end]
    foreach name $needed {
        if {$name ni $names} { error "jitter: $table has no $name column" }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} { error "jitter: $table names a column twice" }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set last 0.0
    foreach line $lines {
        if {[string match "#*" $line]} continue
        if {[llength $line] != [llength $names] + 1} {
            error "jitter: $table: row of [llength $line] columns, not [expr {[llength $names] + 1}]: $line"
        }
        set offset [lindex $line 0]
        if {![regexp $number $offset] || !($offset > $last)} {
            error "jitter: $table: offset '$offset' is not a number above the one before"
        }
        set last $offset
        foreach name $names value [lrange $line 1 end] {
            if {![regexp $number $value] && !($value eq "nan" && $name ni {total free_running})} {
                error "jitter: $table: $name '$value' at $offset Hz is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} { error "jitter: $table holds [llength $rows] rows, two or more are needed" }
    return [dict create names $names rows $rows]
}

# Random jitter from the DCO noise dict and the loop figures, in folder: writes jitter_input.txt, runs
# jitter.py and returns dict rj (s), sources (s rms by source), dco_peak_share_pct (the share of the DCO's
# in-loop variance in the peak band), notes, table (phase noise by source) and cpu_s.
# Options -reference_dbc and -divider_jitter replace the stated reference floor and divider jitter.
proc ::jitter::estimate {noise loop folder args} {
    variable reference_dbc
    variable divider_jitter
    set options [dict create reference_dbc $reference_dbc divider_jitter $divider_jitter]
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} { error "jitter: unknown option $key" }
        dict set options $key $value
    }
    file mkdir $folder
    set input [file join $folder jitter_input.txt]
    set table [file join $folder phase_noise.txt]
    file delete -force $table
    write_input $input $noise $loop [dict get $options reference_dbc] [dict get $options divider_jitter]
    set result [run $input $table]
    if {![file exists $table]} { error "jitter: jitter.py wrote no $table" }
    read_table $table
    set figures [dict get $result figures]
    set sources {}
    dict for {name value} $figures {
        if {[regexp {^rj_(\w+)_ps$} $name -> source]} { dict set sources $source [expr {$value * 1e-12}] }
    }
    return [dict create rj [expr {[dict get $figures rj_ps] * 1e-12}] sources $sources \
        dco_peak_share_pct [dict get $figures rj_dco_peak_share_pct] \
        notes [dict get $result notes] table $table cpu_s [dict get $result cpu_s]]
}
