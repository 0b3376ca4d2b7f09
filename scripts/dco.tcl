# Transistor DCO measurements: one ngspice run steps the code, window by window
package provide dco 1.0

namespace eval ::dco {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
    if {[info exists ::env(PDK_ROOT)]} {
        variable osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    }
    # CPU and wall-clock seconds of every ngspice run so far
    variable cpu_seconds 0.0
    variable run_seconds 0.0
    variable code_lines {pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2
        row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither}
    # Ends of each setting's coarse range at the slow corner, coarse 15 mid 7 fine 64 and coarse 0 mid 0
    # fine 0 (dco bench, slow, commit c8e4820). Slow is the slowest corner and crossing, so the windows
    # sized from it hold at every corner.
    variable slow_ranges {
        0 {f_low 1.3661e9 f_high 2.1914e9} 1 {f_low 1.6439e9 f_high 2.6444e9}
        2 {f_low 1.9214e9 f_high 3.0989e9} 3 {f_low 2.2040e9 f_high 3.5596e9}
        4 {f_low 2.4818e9 f_high 4.0182e9} 5 {f_low 2.7665e9 f_high 4.4842e9}
        6 {f_low 3.0510e9 f_high 4.9514e9} 7 {f_low 3.3385e9 f_high 5.4196e9}
    }
    # The same ends at the typical and fast corners (dco bench, commit e90204d), so that a bench that runs at
    # one of them can size its windows for it; any other corner or crossing takes the slow corner's
    # (::dco::corner_ranges)
    variable corner_ranges [dict create slow $slow_ranges tt {
        0 {f_low 1.8478e9 f_high 3.0605e9} 1 {f_low 2.2182e9 f_high 3.6800e9}
        2 {f_low 2.5884e9 f_high 4.3005e9} 3 {f_low 2.9625e9 f_high 4.9258e9}
        4 {f_low 3.3331e9 f_high 5.5487e9} 5 {f_low 3.7100e9 f_high 6.1766e9}
        6 {f_low 4.0846e9 f_high 6.8051e9} 7 {f_low 4.4627e9 f_high 7.4333e9}
    } fast {
        0 {f_low 2.3334e9 f_high 4.1129e9} 1 {f_low 2.7908e9 f_high 4.9231e9}
        2 {f_low 3.2470e9 f_high 5.7326e9} 3 {f_low 3.7073e9 f_high 6.5457e9}
        4 {f_low 4.1629e9 f_high 7.3554e9} 5 {f_low 4.6264e9 f_high 8.1702e9}
        6 {f_low 5.0851e9 f_high 8.9893e9} 7 {f_low 5.5483e9 f_high 9.7944e9}
    }]
    variable window_periods 2.5
    variable frequency_margin 0.05
}

# Ends of each setting's coarse range stored for a corner: the typical and fast corners' own, and the slow
# corner's for any other corner or crossing
proc ::dco::corner_ranges {corner} {
    variable corner_ranges
    if {[dict exists $corner_ranges $corner]} { return [dict get $corner_ranges $corner] }
    return [dict get $corner_ranges slow]
}

# Code to line levels
proc ::dco::levels {code} {
    foreach key {pvt coarse mid fine dither} {
        if {![dict exists $code $key]} { error "code has no $key: $code" }
        set value [dict get $code $key]
        if {![string is integer -strict $value]} { error "code $key is not an integer: $value" }
        set $key $value
    }
    if {$pvt < 0 || $pvt > 7} { error "pvt out of range: $pvt" }
    if {$coarse < 0 || $coarse > 15} { error "coarse out of range: $coarse" }
    if {$mid < 0 || $mid > 7} { error "mid out of range: $mid" }
    if {$fine < 0 || $fine > 64} { error "fine out of range: $fine" }
    if {$dither ni {0 1}} { error "dither out of range: $dither" }

    set rows [expr {$fine / 8}]
    set columns [expr {$fine % 8}]
    set result {}
    foreach bit {0 1 2} { dict set result pvt$bit [expr {($pvt >> $bit) & 1}] }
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

# An option given once or once per code, as a list of one value per code
proc ::dco::per_code {codes options key} {
    set values [dict get $options $key]
    if {[llength $values] == 1} {
        return [lrepeat [llength $codes] $values]
    } elseif {[llength $values] != [llength $codes]} {
        error "[llength $values] values of $key for [llength $codes] codes"
    }
    return $values
}

# Wire scale of the run, 1 when SIGNOFF_WIRE_SCALE is unset
proc ::dco::wire_scale {} {
    if {![info exists ::env(SIGNOFF_WIRE_SCALE)] || $::env(SIGNOFF_WIRE_SCALE) eq ""} { return 1.0 }
    set scale $::env(SIGNOFF_WIRE_SCALE)
    if {![string is double -strict $scale] || !($scale > 0 && $scale < 1e3)} {
        error "SIGNOFF_WIRE_SCALE is not a positive number: $scale"
    }
    return $scale
}

# Slowest frequency expected at a code: the period is linear in the fine units switched on (184 a band, 32 a
# mid step, 3048 at coarse 15 mid 7 fine 64) between the ends of the setting's coarse range, taken from
# ranges (setting to f_low and f_high) or else from the slow corner, less the margin (the namespace's 5% unless
# given, as a share)
proc ::dco::expected_frequency {code {ranges {}} {margin {}}} {
    variable slow_ranges
    variable frequency_margin
    levels $code
    if {$ranges eq ""} { set ranges $slow_ranges }
    if {$margin eq ""} { set margin $frequency_margin }
    if {![string is double -strict $margin] || !($margin >= 0 && $margin < 0.5)} {
        error "frequency margin is not a share from 0 to 0.5: $margin"
    }
    set pvt [dict get $code pvt]
    if {![dict exists $ranges $pvt]} { error "no coarse range for setting $pvt" }
    foreach key {f_low f_high} {
        if {![dict exists $ranges $pvt $key]} { error "the range of setting $pvt has no $key" }
        set $key [dict get $ranges $pvt $key]
        if {![string is double -strict [set $key]] || !([set $key] > 0 && [set $key] < 1e15)} {
            error "the range of setting $pvt has no positive $key: [set $key]"
        }
    }
    if {$f_low >= $f_high} { error "the range of setting $pvt has f_low $f_low not below f_high $f_high" }
    set units [expr {184 * [dict get $code coarse] + 32 * [dict get $code mid] + [dict get $code fine] \
        + [dict get $code dither]}]
    set period [expr {1.0 / $f_high + (1.0 / $f_low - 1.0 / $f_high) * $units / 3048.0}]
    return [expr {(1 - $margin) / $period}]
}

# Measured length of a window: 2.5 periods of the slowest frequency expected in it, times the wire scale,
# rounded up to a whole ps so that the deck's stop time prints exactly. Lighter wires speed the ring by
# less than their scale, so a scale under 1 keeps the lengths of 1.
proc ::dco::window_length {frequency {scale {}}} {
    variable window_periods
    if {$scale eq ""} { set scale [wire_scale] }
    if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < 1e15)} {
        error "expected frequency is not positive: $frequency"
    }
    if {![string is double -strict $scale] || !($scale > 0)} { error "wire scale is not positive: $scale" }
    set length [expr {$window_periods * max(1.0, $scale) / $frequency}]
    return [expr {ceil($length / 1e-12 - 1e-6) * 1e-12}]
}

# Window bounds: the lead-in, then one window per code, each of its own length when window is a list. A
# code that carries the frequency expected at it (expected, Hz) must leave a window of the rule's length
# after its settling time.
proc ::dco::schedule {codes options} {
    set window [per_code $codes $options window]
    set settles [expr {[dict exists $options settle] ? [per_code $codes $options settle] : [lrepeat [llength $codes] 0]}]
    set t [dict get $options start]
    set bounds {}
    set i 0
    foreach length $window code $codes settle $settles {
        if {![string is double -strict $length] || $length <= 0} { error "window length is not positive: $length" }
        if {[dict exists $code expected]} {
            set expected [dict get $code expected]
            set needed [window_length $expected]
            set measured [expr {$length - $settle}]
            if {$measured < $needed * (1 - 1e-9)} {
                error [format "window %d (%s): %.3f ns after settling holds %.2f periods of the %.4f GHz expected\
                    there, under the %.3f ns of %g periods at wire scale %g" $i [dict remove $code expected] \
                    [expr {$measured * 1e9}] [expr {$measured * $expected}] [expr {$expected / 1e9}] \
                    [expr {$needed * 1e9}] [expr {$needed * $expected}] [wire_scale]]
            }
        }
        lappend bounds [list $t [expr {$t + $length}]]
        set t [expr {$t + $length}]
        incr i
    }
    return $bounds
}

# Enable of each window: a code may carry enable 0 to hold the ring for its window
proc ::dco::enables {codes} {
    lmap code $codes {
        set enable [expr {[dict exists $code enable] ? [dict get $code enable] : 1}]
        if {$enable ni {0 1}} { error "enable out of range: $enable" }
        set enable
    }
}

# Deck text
proc ::dco::deck {header netlist codes options} {
    variable root
    variable code_lines
    set edge [dict get $options edge]
    set bounds [schedule $codes $options]
    set stop [lindex $bounds end 1]
    set levels [lmap code $codes {levels $code}]
    set enables [enables $codes]
    set supply [expr {[dict exists $options supply] ? [dict get $options supply] : "vdd"}]
    if {$supply ne "vdd" && (![string is double -strict $supply] || $supply <= 0)} {
        error "supply is neither vdd nor a positive voltage: $supply"
    }
    # a code may carry a supply of its own (V) for its window; the others run at the deck's
    set supplies [lmap code $codes {
        if {![dict exists $code supply]} { set supply } else {
            set own [dict get $code supply]
            if {![string is double -strict $own] || !($own > 0 && $own < 10)} {
                error "supply of code [dict remove $code expected] is not a positive voltage: $own"
            }
            set own
        }
    }]

    set text "* dco code sweep\n"
    append text ".include $header\n.include $netlist\n.include [file join $root spice dco.spice]\n\n"

    append text "* supplies: the ring and its banks apart from the buffers\n"
    if {[llength [lsort -unique $supplies]] == 1} {
        set source "{[lindex $supplies 0]}"
    } else {
        # every supply steps together at the window that changes it, with the code lines' edge
        set source "PWL( 0 {[lindex $supplies 0]}"
        for {set i 1} {$i < [llength $supplies]} {incr i} {
            set previous [lindex $supplies [expr {$i - 1}]]
            if {[lindex $supplies $i] ne $previous} {
                set t [lindex $bounds $i 0]
                append source " [format %.6g $t] {$previous} [format %.6g [expr {$t + $edge}]] {[lindex $supplies $i]}"
            }
        }
        append source ")"
    }
    append text "Vdco vdd_dco 0 $source\nVbuf vdd_buf 0 $source\nVcode vdd_code 0 $source\n\n"
    set supply [lindex $supplies 0]

    append text "Xdco [join $code_lines] dco_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_dco 0 dco\n"
    foreach k {0 1 2 3 4 5 6 7} {
        append text "Xbuf$k ph$k out$k vdd_buf 0 out_buf\n"
        append text "Cload$k out$k 0 {[dict get $options load]*cscale}\n"
    }

    append text "\n* code lines: PWL edges through the register's output resistance\n"
    foreach line [concat $code_lines dco_en] {
        # points of time, level and supply; a line high follows its window's supply
        if {$line ne "dco_en"} {
            set steps [lmap window $levels {dict get $window $line}]
            set level [lindex $steps 0]
            set points [list 0 $level $supply]
        } else {
            # held from time zero, and released in the lead-in when the first window runs
            set steps $enables
            set level 0
            set points [list 0 0 $supply]
            if {[lindex $steps 0]} {
                set t [dict get $options enable]
                lappend points $t 0 $supply [expr {$t + $edge}] 1 $supply
                set level 1
            }
        }
        set on $supply
        for {set i 1} {$i < [llength $steps]} {incr i} {
            set next [lindex $steps $i]
            set next_on [lindex $supplies $i]
            if {$next != $level || ($next && $next_on ne $on)} {
                set t [lindex $bounds $i 0]
                lappend points $t $level $on [expr {$t + $edge}] $next $next_on
                set level $next
            }
            set on $next_on
        }
        set pwl {}
        foreach {t v on} $points { append pwl " [format %.6g $t] {[expr {$v}]*$on}" }
        append text "V_$line ${line}_src 0 PWL($pwl)\n"
        append text "R_$line ${line}_src $line {[dict get $options resistance]*rscale}\n"
    }

    # Newton from zero does not reliably find the held ring's state at the fast corner, so the run
    # starts from the held levels (uic) with the code lines at their first values.
    append text "\n.ic v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)={$supply} v(ph5)={$supply} v(ph6)={$supply} v(ph7)={$supply}\n"
    foreach k {0 1 2 3} {
        append text ".ic v(xbuf$k.n1)={$supply} v(xbuf$k.n2)=0 v(xbuf$k.n3)={$supply} v(out$k)=0\n"
    }
    foreach k {4 5 6 7} {
        append text ".ic v(xbuf$k.n1)=0 v(xbuf$k.n2)={$supply} v(xbuf$k.n3)=0 v(out$k)={$supply}\n"
    }
    append text ".ic"
    foreach line $code_lines {
        append text " v($line)={[dict get [lindex $levels 0] $line]*$supply}"
    }
    append text " v(dco_en)=0\n"
    # further elements (a test source) and vectors to write, when a caller gives them
    if {[dict exists $options extra]} { append text [dict get $options extra] }
    append text ".options method=trap klu\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran [format %.4g [dict get $options step]] [format %.6g $stop] 0 [format %.4g [dict get $options step]] uic\n"
    append text "let diff = v(ph0) - v(ph4)\n"
    append text "wrdata wave.txt diff i(vdco) i(vbuf) v(vdd_dco)\n"
    if {[dict exists $options probes]} { append text "wrdata [dict get $options probes]\n" }
    # echo prints five digits, so the run reports how far short of its stop time it ended
    append text "let stop_short = ([format %.12g $stop] - time\[length(time) - 1\]) * 1e12\n"
    append text "echo \"stop_short_ps = \$&stop_short\"\n"
    append text "quit\n.endc\n.end\n"
    return [list $text $stop]
}

# Settling time of each window. The PVT lines and coarse3 are the heaviest code lines (the switch
# gates of all four stages, and 1,472 capacitor fins) and take about 0.3 ns to settle through 1 kOhm,
# so a window that changes either waits longer before it measures. When light is given, a running window
# that keeps the setting, the coarse code and the enable of the running window before it (so that only the
# mid, fine and dither lines or the supply change) waits light instead. When rising is given, a running
# window that changes the setting or turns coarse3 on waits rising instead: the ring's period still
# moves by tenths of a ps 0.45 ns after such a change, and by hundredths after 0.7 ns.
proc ::dco::settles {codes {light {}} {rising {}}} {
    if {$light ne "" && (![string is double -strict $light] || !($light > 0 && $light < 0.25e-9))} {
        error "light settling time is not between 0 and 0.25 ns: $light"
    }
    if {$rising ne "" && (![string is double -strict $rising] || !($rising >= 0.45e-9 && $rising < 5e-9))} {
        error "rising settling time is not between 0.45 and 5 ns: $rising"
    }
    set previous {}
    set kept {}
    set running 0
    lmap code $codes {
        set heavy [list [dict get $code pvt] [expr {[dict get $code coarse] >> 3}]]
        set enable [expr {[dict exists $code enable] ? [dict get $code enable] : 1}]
        set keep [list [dict get $code pvt] [dict get $code coarse] $enable]
        if {$light ne "" && $enable == 1 && $keep eq $kept} {
            set settle $light
        } elseif {$rising ne "" && $enable == 1 && $running && $previous ne ""
                && ([lindex $heavy 0] != [lindex $previous 0] || [lindex $heavy 1] > [lindex $previous 1])} {
            set settle $rising
        } else {
            set settle [expr {$previous ne "" && $heavy ne $previous ? 0.45e-9 : 0.25e-9}]
        }
        set previous $heavy
        set kept $keep
        set running $enable
        set settle
    }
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

# Peak-to-peak of column 1 between two times
proc ::dco::swing {rows from to} {
    set low {}
    set high {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $from} continue
        if {$t > $to} break
        set v [lindex $row 1]
        if {$low eq "" || $v < $low} { set low $v }
        if {$high eq "" || $v > $high} { set high $v }
    }
    if {$low eq ""} { error "no samples between $from and $to" }
    return [expr {$high - $low}]
}

# Start from dco_en at time t_enable: periods until the end of the first cycle of full swing
# (at least 90% of twice the supply in ph0 - ph4), or -1 when no such cycle comes
proc ::dco::start_periods {rows t_enable to period supply} {
    set edges [crossings $rows $t_enable $to]
    for {set i 1} {$i < [llength $edges]} {incr i} {
        set a [lindex $edges [expr {$i - 1}]]
        set b [lindex $edges $i]
        if {[swing $rows $a $b] >= 0.9 * 2 * $supply} {
            return [expr {($b - $t_enable) / $period}]
        }
    }
    return -1
}

# Period, frequency and supply power of each window, measured after its settling time (settle, once
# or per code). A held window (enable 0) gives held 1, the number of rising edges after its settling,
# and the swing of ph0 - ph4 there as a share of twice the supply; a window that releases the ring
# also gives start_periods. A window whose code carries the frequency expected at it was sized by the
# rule, and it must hold the rule's periods at the frequency measured there too, or the run fails.
proc ::dco::windows {rows codes options} {
    variable window_periods
    set bounds [schedule $codes $options]
    set enables [enables $codes]
    set results {}
    set i 0
    # each window reads only its own rows and one either side; the rows are in time order
    set count [llength $rows]
    set first 0
    foreach code $codes bound $bounds enable $enables settle [per_code $codes $options settle] {
        lassign $bound begin end
        set from [expr {$begin + $settle}]
        set lead [expr {$i == 0 ? 0.0 : $begin}]
        while {$first < $count - 1 && [lindex $rows $first+1 0] <= $lead} { incr first }
        set last $first
        while {$last < $count - 1 && [lindex $rows $last 0] <= $end} { incr last }
        set part [lrange $rows $first $last]
        set edges [crossings $part $from $end]
        if {!$enable} {
            set supply [mean $part 4 $from $end]
            lappend results [dict create code $code held 1 edges [llength $edges] \
                swing [expr {[swing $part $from $end] / (2 * $supply)}]]
            incr i
            continue
        }
        if {[llength $edges] < 2} {
            set supply [mean $part 4 $from $end]
            set swing [swing $part $from $end]
            set expected [expr {[dict exists $code expected]
                ? [format ", %.4f GHz expected" [expr {[dict get $code expected] / 1e9}]] : ""}]
            error [format "window %d (%s%s): %d rising edges of ph0 - ph4 from %.4f to %.4f ns%s, swing %.3f V\
                (%.0f%% of twice the supply), the period is not measured" $i [dict remove $code expected] \
                $expected [llength $edges] \
                [expr {$from * 1e9}] [expr {$end * 1e9}] \
                [expr {[llength $edges] ? " at [join [lmap t $edges {format %.4f [expr {$t * 1e9}]}] {, }] ns" : ""}] \
                $swing [expr {100 * $swing / (2 * $supply)}]]
        }
        set first_edge [lindex $edges 0]
        set last_edge [lindex $edges end]
        set period [expr {($last_edge - $first_edge) / ([llength $edges] - 1)}]
        if {[dict exists $code expected] && ($end - $from) / $period < $window_periods * (1 - 1e-9)} {
            error [format "window %d (%s): %.3f ns after settling holds %.2f periods of the %.4f GHz measured there,\
                under the rule's %g (%.4f GHz was expected)" $i [dict remove $code expected] \
                [expr {($end - $from) * 1e9}] [expr {($end - $from) / $period}] [expr {1e-9 / $period}] \
                $window_periods [expr {[dict get $code expected] / 1e9}]]
        }
        set supply [mean $part 4 $first_edge $last_edge]
        set power [expr {-[mean $part 2 $first_edge $last_edge] * $supply}]
        set power_buf [expr {-[mean $part 3 $first_edge $last_edge] * $supply}]
        set result [dict create code $code held 0 period $period frequency [expr {1.0 / $period}] \
            power $power power_buf $power_buf cycles [expr {[llength $edges] - 1}]]
        if {$i == 0 || ![lindex $enables [expr {$i - 1}]]} {
            set t_enable [expr {$i == 0 ? [dict get $options enable] : $begin}]
            dict set result start_periods [start_periods $part $t_enable $end $period $supply]
        }
        lappend results $result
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
    return [finish [start $header $netlist $folder $codes {*}$args]]
}

# The two halves of measure: start writes the deck and starts ngspice in the background, finish waits
# for it and reads the windows, so that several sweeps can run at once in folders of their own.
proc ::dco::start {header netlist folder codes args} {
    set options [dict create start 0.3e-9 window 1.5e-9 settle 0.3e-9 edge 20e-12 enable 50e-12 \
        step 2e-12 resistance 1000 load 10e-15 supply vdd]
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

    set folder [file normalize $folder]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nosdi $osdi"
    close $handle
    lassign [deck [file normalize $header] [file normalize $netlist] $codes $options] text stop
    set handle [open [file join $folder dco_sweep.sp] w]
    puts -nonewline $handle $text
    close $handle
    foreach file {wave.txt cpu.txt status.txt status.tmp} { file delete -force [file join $folder $file] }
    set script "cd [list $folder] && /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b dco_sweep.sp > dco_sweep.log 2>&1;\
        echo \$? > status.tmp && mv status.tmp status.txt"
    exec bash -c $script &
    return [dict create folder $folder codes $codes options $options stop $stop began [clock milliseconds]]
}

proc ::dco::finish {run} {
    dict with run {}
    set done [file join $folder status.txt]
    while {![file exists $done]} { after 200 }
    variable run_seconds
    set run_seconds [expr {$run_seconds + ([clock milliseconds] - $began) / 1000.0}]
    set handle [open $done]
    set status [string trim [read $handle]]
    close $handle
    set log [file join $folder dco_sweep.log]
    variable cpu_seconds
    set cpu_seconds [expr {$cpu_seconds + [run_check $folder $status $log $stop]}]
    set wave [file join $folder wave.txt]
    if {![file exists $wave]} { error "ngspice wrote no waveform (see $log)" }
    return [windows [read_table $wave] $codes $options]
}

# Checks a finished ngspice run of a folder (its exit status, its log, the CPU times that /usr/bin/time wrote
# to cpu.txt, and the stop_short_ps line against the stop time) and returns its CPU seconds
proc ::dco::run_check {folder status log stop} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder cpu.txt]]
    set times [string trim [read $handle]]
    close $handle
    if {$status ne "0"} { error "ngspice failed (exit status $status), see $log" }
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]] || ![string is double -strict [lindex $times 1]]} {
        error "no CPU time for the run in $folder: $times"
    }
    if {[regexp -line {^.*(?:[Ee]rror|aborted|[Tt]imestep too small).*$} $text line]} { error "ngspice: $line (see $log)" }
    if {![regexp {stop_short_ps = (\S+)} $text -> short] || ![string is double -strict $short] || $short > 0.01} {
        error "ngspice stopped before [format %.4g $stop] s (see $log)"
    }
    return [expr {[lindex $times 0] + [lindex $times 1]}]
}

# Least-squares fit of T = t0 + tc*coarse + tm*mid + tf*fine + td*dither over measured points
# (dicts with code and period) that share one PVT setting; returns dict pvt t0 tc tm tf td rms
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
        if {![info exists pvt]} { set pvt [dict get $code pvt] }
        if {[dict get $code pvt] != $pvt} {
            error "fit points mix PVT settings $pvt and [dict get $code pvt]: fit one setting at a time"
        }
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
    set result [dict create pvt $pvt]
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

# Standard uncertainty of the fine gain tf from points at fine codes 16, 32 and 48, dither off, of the code
# that the point at fine 16 has otherwise: half the difference of the two one-sided slopes, 16 to 32 and 32
# to 48, whose mean is tf. A fine array whose units differ across the range shows here.
proc ::dco::fine_gain_uncertainty {points} {
    set bases {}
    foreach point $points {
        set code [dict get $point code]
        levels $code
        if {![dict get $code dither] && [dict get $code fine] == 16} { lappend bases [dict remove $code fine] }
    }
    if {[llength $bases] != 1} { error "[llength $bases] points at fine code 16: the fine gain's spread needs one" }
    set base [lindex $bases 0]
    set periods {}
    foreach point $points {
        set code [dict get $point code]
        if {[dict remove $code fine] ne $base || [dict get $code fine] ni {16 32 48}} continue
        if {![dict exists $point period] || ![string is double -strict [dict get $point period]]} {
            error "point has no period: $point"
        }
        if {[dict exists $periods [dict get $code fine]]} { error "fine code [dict get $code fine] measured twice" }
        dict set periods [dict get $code fine] [dict get $point period]
    }
    foreach fine {32 48} {
        if {![dict exists $periods $fine]} { error "no point at fine code $fine beside the one at 16" }
    }
    set low [expr {([dict get $periods 32] - [dict get $periods 16]) / 16.0}]
    set high [expr {([dict get $periods 48] - [dict get $periods 32]) / 16.0}]
    return [expr {abs($high - $low) / 2.0}]
}

# Period scale of each PVT setting against a reference setting, from points measured at the same
# codes in every setting. Returns a dict by setting of {scale S spread D}: S is the geometric mean of
# the period ratios and D the largest relative departure of one code's ratio from S, which stays
# small while the legs change drive and not load.
proc ::dco::pvt_scale {points reference} {
    set periods {}
    foreach point $points {
        if {![dict exists $point period] || ![string is double -strict [dict get $point period]]
                || [dict get $point period] <= 0} {
            error "point has no period: $point"
        }
        set code [dict get $point code]
        levels $code
        set key [list [dict get $code coarse] [dict get $code mid] [dict get $code fine] [dict get $code dither]]
        dict set periods [dict get $code pvt] $key [dict get $point period]
    }
    if {![dict exists $periods $reference]} { error "no points at the reference setting $reference" }
    set codes [lsort [dict keys [dict get $periods $reference]]]
    set result {}
    foreach setting [lsort -integer [dict keys $periods]] {
        set these [dict get $periods $setting]
        if {[lsort [dict keys $these]] ne $codes} {
            error "setting $setting is not measured at the codes of the reference setting"
        }
        set ratios [lmap key $codes {expr {[dict get $these $key] / [dict get $periods $reference $key]}}]
        set sum 0.0
        foreach ratio $ratios { set sum [expr {$sum + log($ratio)}] }
        set scale [expr {exp($sum / [llength $ratios])}]
        set spread 0.0
        foreach ratio $ratios { set spread [expr {max($spread, abs($ratio / $scale - 1))}] }
        dict set result $setting [dict create scale $scale spread $spread]
    }
    return $result
}

# Frequency sensitivity to the supply (Hz per volt) from two runs of one code, each a dict of its supply
# (V) and frequency (Hz), in either order
proc ::dco::supply_sensitivity {first second} {
    foreach run [list $first $second] {
        foreach key {supply frequency} {
            if {![dict exists $run $key] || ![string is double -strict [dict get $run $key]]
                    || !([dict get $run $key] > 0 && [dict get $run $key] < 1e15)} {
                error "supply run has no positive $key: $run"
            }
        }
    }
    set step [expr {[dict get $second supply] - [dict get $first supply]}]
    if {abs($step) < 1e-6} { error "the two supply runs are at the same supply" }
    return [expr {([dict get $second frequency] - [dict get $first frequency]) / $step}]
}

# Amplitude (V) of a supply ripple at fm (Hz) that puts the sidebands at spur (dBc), for a frequency
# sensitivity K (Hz per volt). Narrow-band FM: the ripple A deviates the frequency by K*A, the modulation
# index is beta = K*A/fm and each sideband is 20 log10(beta/2) dBc, so A = 2 * 10^(spur/20) * fm / K. It
# holds while beta is small, so spurs above -20 dBc (beta 0.2) are refused.
proc ::dco::ripple_for_spur {sensitivity fm spur} {
    foreach {name value} [list sensitivity $sensitivity "ripple frequency" $fm spur $spur] {
        if {![string is double -strict $value] || !(abs($value) < 1e15)} { error "$name is not a number: $value" }
    }
    if {$sensitivity <= 0} { error "supply sensitivity is not positive: $sensitivity" }
    if {$fm <= 0} { error "ripple frequency is not positive: $fm" }
    if {$spur > -20} { error "spur of $spur dBc is beyond narrow-band FM" }
    return [expr {2 * 10 ** ($spur / 20.0) * $fm / $sensitivity}]
}
