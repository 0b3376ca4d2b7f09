# Transistor DCO measurements: one ngspice run steps the code, window by window
package provide dco 1.0

namespace eval ::dco {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
    if {[info exists ::env(PDK_ROOT)]} {
        variable osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    }
    variable code_lines {coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 row0 row1 row2 row3 row4 row5 row6 row7
        col0 col1 col2 col3 col4 col5 col6 dither}
}

# Code to line levels
proc ::dco::levels {code} {
    foreach key {coarse mid fine dither} {
        if {![dict exists $code $key]} { error "code has no $key: $code" }
        set value [dict get $code $key]
        if {![string is integer -strict $value]} { error "code $key is not an integer: $value" }
        set $key $value
    }
    if {$coarse < 0 || $coarse > 15} { error "coarse out of range: $coarse" }
    if {$mid < 0 || $mid > 7} { error "mid out of range: $mid" }
    if {$fine < 0 || $fine > 64} { error "fine out of range: $fine" }
    if {$dither ni {0 1}} { error "dither out of range: $dither" }

    set rows [expr {$fine / 8}]
    set columns [expr {$fine % 8}]
    set result {}
    foreach bit {0 1 2 3} { dict set result coarse$bit [expr {($coarse >> $bit) & 1}] }
    foreach bit {0 1 2} { dict set result mid$bit [expr {($mid >> $bit) & 1}] }
    foreach r {0 1 2 3 4 5 6 7} { dict set result row$r [expr {$r < $rows}] }
    foreach c {0 1 2 3 4 5 6} { dict set result col$c [expr {$c < $columns}] }
    dict set result dither $dither
    return $result
}

# Units on for a code, from the line levels through the array decode
proc ::dco::units_on {code} {
    set lines [levels $code]
    set count 0
    for {set r 0} {$r < 8} {incr r} {
        set row [dict get $lines row$r]
        set below [expr {$r == 0 ? 1 : [dict get $lines row[expr {$r - 1}]]}]
        for {set c 0} {$c < 8} {incr c} {
            set col [expr {$c == 7 ? 0 : [dict get $lines col$c]}]
            incr count [expr {$row || ($below && $col)}]
        }
    }
    return $count
}

# Deck text
proc ::dco::deck {header netlist codes options} {
    variable root
    variable code_lines
    set start [dict get $options start]
    set window [dict get $options window]
    set edge [dict get $options edge]
    set stop [expr {$start + [llength $codes] * $window}]

    set text "* dco code sweep\n"
    append text ".include $header\n.include $netlist\n.include [file join $root spice dco.spice]\n\n"

    append text "* supplies: the ring and its banks apart from the buffers\n"
    append text "Vdco vdd_dco 0 {vdd}\nVbuf vdd_buf 0 {vdd}\nVcode vdd_code 0 {vdd}\n\n"

    append text "Xdco [join $code_lines] dco_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_dco 0 dco\n"
    foreach k {0 1 2 3 4 5 6 7} {
        append text "Xbuf$k ph$k out$k vdd_buf 0 out_buf\n"
        append text "Cload$k out$k 0 {[dict get $options load]*cscale}\n"
    }
    append text "\n* code lines: PWL edges through the register's output resistance\n"
    set previous {}
    set times {}
    set index 0
    foreach code $codes {
        lappend previous [levels $code]
    }
    foreach line [concat $code_lines dco_en] {
        set points {}
        if {$line eq "dco_en"} {
            set points [list 0 0 [dict get $options enable] 0 [expr {[dict get $options enable] + $edge}] 1]
        } else {
            set level [dict get [lindex $previous 0] $line]
            lappend points 0 $level
            for {set i 1} {$i < [llength $codes]} {incr i} {
                set next [dict get [lindex $previous $i] $line]
                if {$next != $level} {
                    set t [expr {$start + $i * $window}]
                    lappend points $t $level [expr {$t + $edge}] $next
                    set level $next
                }
            }
        }
        set pwl {}
        foreach {t v} $points { append pwl " [format %.4g $t] {[expr {$v}]*vdd}" }
        append text "V_$line ${line}_src 0 PWL($pwl)\n"
        append text "R_$line ${line}_src $line {[dict get $options resistance]*rscale}\n"
    }

    append text "\n.options method=trap klu\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran [format %.4g [dict get $options step]] [format %.6g $stop] 0 [format %.4g [dict get $options step]]\n"
    append text "let diff = v(ph0) - v(ph4)\n"
    append text "wrdata wave.txt diff i(vdco) i(vbuf) v(vdd_dco)\n"
    append text "let stop_time = time\[length(time) - 1\]\necho \"stop_time = \$&stop_time\"\n"
    append text "quit\n.endc\n.end\n"
    return [list $text $stop]
}

# Rising zero crossings of column 1 in a table, interpolated, within [from, to]
proc ::dco::crossings {rows from to} {
    set result {}
    set previous {}
    foreach row $rows {
        lassign $row t v
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {$v0 < 0 && $v >= 0} {
                set tc [expr {$t0 + ($t - $t0) * (0 - $v0) / ($v - $v0)}]
                if {$tc >= $from && $tc <= $to} { lappend result $tc }
            }
        }
        set previous $row
    }
    return $result
}

# Mean of column k between two times, trapezoidal
proc ::dco::mean {rows column from to} {
    set area 0.0
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            set a [expr {max($t0, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set va [expr {$v0 + ($v - $v0) * ($a - $t0) / ($t - $t0)}]
                set vb [expr {$v0 + ($v - $v0) * ($b - $t0) / ($t - $t0)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set previous [list $t $v]
    }
    return [expr {$area / ($to - $from)}]
}

# Period, frequency and supply power of each window
proc ::dco::windows {rows codes options} {
    set start [dict get $options start]
    set window [dict get $options window]
    set settle [dict get $options settle]
    set results {}
    set i 0
    foreach code $codes {
        set from [expr {$start + $i * $window + $settle}]
        set to [expr {$start + ($i + 1) * $window}]
        set edges [crossings $rows $from $to]
        if {[llength $edges] < 2} {
            error "window $i ($code): [llength $edges] rising edges of ph0 - ph4, the period is not measured"
        }
        set first [lindex $edges 0]
        set last [lindex $edges end]
        set period [expr {($last - $first) / ([llength $edges] - 1)}]
        set supply [mean $rows 4 $first $last]
        set power [expr {-[mean $rows 2 $first $last] * $supply}]
        set power_buf [expr {-[mean $rows 3 $first $last] * $supply}]
        lappend results [dict create code $code period $period frequency [expr {1.0 / $period}] \
            power $power power_buf $power_buf cycles [expr {[llength $edges] - 1}]]
        incr i
    }
    return $results
}

proc ::dco::read_table {file} {
    set handle [open $file]
    gets $handle names
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        foreach value $row {
            if {![string is double -strict $value]} { close $handle; error "garbled waveform line: $line" }
        }
        lappend rows $row
    }
    close $handle
    if {[llength $names] != 5} { error "waveform columns are not time diff i(vdco) i(vbuf) v(vdd_dco): $names" }
    return $rows
}

# Simulates the dco with its out_buf loads over a list of codes (dicts coarse mid fine dither)
# and returns one dict per code: code period frequency power power_buf cycles
proc ::dco::measure {header netlist folder codes args} {
    set options [dict create start 0.3e-9 window 1.5e-9 settle 0.3e-9 edge 20e-12 enable 50e-12 \
        step 2e-12 resistance 1000 load 10e-15]
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    if {[llength $codes] == 0} { error "no codes to measure" }
    foreach file [list $header $netlist] {
        if {![file readable $file]} { error "cannot read $file" }
    }
    variable osdi
    if {![file readable $osdi]} { error "cannot read $osdi" }

    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nosdi $osdi"
    close $handle
    lassign [deck [file normalize $header] [file normalize $netlist] $codes $options] text stop
    set handle [open [file join $folder dco_sweep.sp] w]
    puts -nonewline $handle $text
    close $handle
    file delete -force [file join $folder wave.txt]

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b dco_sweep.sp >& dco_sweep.log} message]
    cd $here
    set log [file join $folder dco_sweep.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} { error "ngspice failed ($message), see $log" }
    if {[regexp -line {^.*(?:[Ee]rror|aborted|[Tt]imestep too small).*$} $text line]} { error "ngspice: $line (see $log)" }
    if {![regexp {stop_time = (\S+)} $text -> reached] || ![string is double -strict $reached] || $reached < $stop * (1 - 1e-6)} {
        error "ngspice stopped before [format %.4g $stop] s (see $log)"
    }
    set wave [file join $folder wave.txt]
    if {![file exists $wave]} { error "ngspice wrote no waveform (see $log)" }
    return [windows [read_table $wave] $codes $options]
}

# Least-squares fit of T = t0 + tc*coarse + tm*mid + tf*fine + td*dither over measured points
# (dicts with code and period); returns dict t0 tc tm tf td rms
proc ::dco::fit {points} {
    set names {t0 tc tm tf td}
    set n 5
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set a($i,$j) 0.0 }
    }
    if {[llength $points] < $n} { error "fit needs at least $n points, got [llength $points]" }
    foreach point $points {
        if {![dict exists $point period] || ![string is double -strict [dict get $point period]]} {
            error "point has no period: $point"
        }
        set code [dict get $point code]
        levels $code
        set x [list 1.0 [dict get $code coarse] [dict get $code mid] [dict get $code fine] [dict get $code dither]]
        set y [dict get $point period]
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $x $i] * [lindex $x $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + [lindex $x $i] * $y}]
        }
    }

    # normal equations by Gauss-Jordan with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs($a($row,$col)) > abs($a($pivot,$col))} { set pivot $row }
        }
        if {abs($a($pivot,$col)) < 1e-30} {
            error "fit is singular: the points do not vary [lindex $names $col]"
        }
        if {$pivot != $col} {
            for {set j 0} {$j <= $n} {incr j} {
                set swap $a($col,$j); set a($col,$j) $a($pivot,$j); set a($pivot,$j) $swap
            }
        }
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} continue
            set factor [expr {$a($row,$col) / $a($col,$col)}]
            for {set j $col} {$j <= $n} {incr j} {
                set a($row,$j) [expr {$a($row,$j) - $factor * $a($col,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} { dict set result [lindex $names $i] [expr {$a($i,$n) / $a($i,$i)}] }

    set sum 0.0
    foreach point $points {
        set code [dict get $point code]
        set model [expr {[dict get $result t0] + [dict get $result tc] * [dict get $code coarse] \
            + [dict get $result tm] * [dict get $code mid] + [dict get $result tf] * [dict get $code fine] \
            + [dict get $result td] * [dict get $code dither]}]
        set sum [expr {$sum + ($model - [dict get $point period]) ** 2}]
    }
    dict set result rms [expr {sqrt($sum / [llength $points])}]
    return $result
}
