# Random noise of the transistor DCO at one code: impulse sensitivity from charge kicks on ph0, the
# current noise at ph0 from .noise at bias points over one cycle, and the period jitter they give
package provide dco_noise 1.0

namespace eval ::dco_noise {
    # ring nodes that share the sensitivity and noise of ph0, shifted in phase
    variable nodes 8
    # kick pulse: 1 ps ramps around a 1 ps top, so the charge is twice the top current times 1 ps
    variable ramp 1e-12
}

# Kick times at the given phases (cycles past t0), each at least spacing after the one before
proc ::dco_noise::schedule {t0 period phases spacing} {
    set times {}
    set last ""
    foreach phase $phases {
        if {$phase < 0 || $phase >= 1} { error "kick phase $phase is outside 0 to 1" }
        set cycle 0
        if {$last ne ""} { set cycle [expr {int(ceil(($last + $spacing - $t0) / $period - $phase - 1e-9))}] }
        set time [expr {$t0 + ($cycle + $phase) * $period}]
        lappend times $time
        set last $time
    }
    return $times
}

# Kicks of charge q at count phases spread over the cycle, in an order that steps the phase by about
# half a cycle so that consecutive kicks sit 1.5 periods apart. A kick of 2q follows the kick at each
# of the check phases, at the same phase, to show that the shift grows in proportion to the charge.
proc ::dco_noise::kicks {t0 period count charge checks spacing} {
    set step [expr {$count / 2 + 1}]
    while {[gcd $step $count] != 1} { incr step }
    set phases {}
    set charges {}
    for {set j 0} {$j < $count} {incr j} {
        set phase [expr {double(($j * $step) % $count) / $count}]
        lappend phases $phase
        lappend charges $charge
        if {[lsearch -real $checks $phase] >= 0} {
            lappend phases $phase
            lappend charges [expr {2 * $charge}]
        }
    }
    set times [schedule $t0 $period $phases $spacing]
    return [lmap time $times charge $charges phase $phases {dict create time $time charge $charge nominal $phase}]
}

proc ::dco_noise::gcd {a b} {
    while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

# Current source text that pushes each kick's charge into the node
proc ::dco_noise::kick_source {kicks node} {
    variable ramp
    set points {0 0}
    foreach kick $kicks {
        set t [dict get $kick time]
        set top [expr {[dict get $kick charge] / (2 * $ramp)}]
        lappend points [format %.6g $t] 0 [format %.6g [expr {$t + $ramp}]] [format %.6g $top] \
            [format %.6g [expr {$t + 2 * $ramp}]] [format %.6g $top] [format %.6g [expr {$t + 3 * $ramp}]] 0
    }
    return "Ikick 0 $node PWL($points)\n"
}

# Zero crossings of ph0 - ph4 in both directions, in time order, as pairs {time rise}
proc ::dco_noise::crossings {times values} {
    set rises [::measure::crossings_of $times $values 0.0 rise]
    set falls [::measure::crossings_of $times $values 0.0 fall]
    set edges [lsort -real -index 0 [concat [lmap t $rises {list $t 1}] [lmap t $falls {list $t 0}]]]
    for {set i 1} {$i < [llength $edges]} {incr i} {
        if {[lindex $edges $i 1] == [lindex $edges [expr {$i - 1}] 1]} {
            error "ph0 - ph4 crosses twice the same way at [format %.4g [lindex $edges $i 0]] s"
        }
    }
    return $edges
}

# Reference clock from the crossings in [from, to]: crossing i is at a(direction) + half * i. Returns
# dict half, rise and fall (the intercepts) and origin, the time of a rising crossing.
proc ::dco_noise::reference {edges from to} {
    set picked {}
    set i 0
    foreach edge $edges {
        lassign $edge t direction
        if {$t >= $from && $t <= $to} { lappend picked [list $i $t $direction] }
        incr i
    }
    foreach direction {0 1} {
        set count($direction) 0
        set index_sum($direction) 0.0
        set time_sum($direction) 0.0
    }
    foreach item $picked {
        lassign $item i t direction
        incr count($direction)
        set index_sum($direction) [expr {$index_sum($direction) + $i}]
        set time_sum($direction) [expr {$time_sum($direction) + $t}]
    }
    foreach direction {0 1} {
        if {$count($direction) < 3} { error "fewer than three reference crossings each way" }
        set index_mean($direction) [expr {$index_sum($direction) / $count($direction)}]
        set time_mean($direction) [expr {$time_sum($direction) / $count($direction)}]
    }
    set numerator 0.0
    set denominator 0.0
    foreach item $picked {
        lassign $item i t direction
        set numerator [expr {$numerator + ($i - $index_mean($direction)) * ($t - $time_mean($direction))}]
        set denominator [expr {$denominator + ($i - $index_mean($direction)) ** 2}]
    }
    set half [expr {$numerator / $denominator}]
    set rise [expr {$time_mean(1) - $half * $index_mean(1)}]
    set first_rise [lindex [lsearch -inline -index 2 $picked 1] 0]
    return [dict create half $half fall [expr {$time_mean(0) - $half * $index_mean(0)}] rise $rise \
        origin [expr {$rise + $half * $first_rise}]]
}

# Shift of each crossing against the reference clock, as pairs {time shift}
proc ::dco_noise::shifts {edges reference} {
    set half [dict get $reference half]
    set i 0
    set result {}
    foreach edge $edges {
        lassign $edge t direction
        set origin [dict get $reference [expr {$direction ? "rise" : "fall"}]]
        lappend result [list $t [expr {$t - $origin - $half * $i}]]
        incr i
    }
    return $result
}

# Mean shift of the crossings in [from, to)
proc ::dco_noise::mean_shift {shifts from to} {
    set sum 0.0
    set count 0
    foreach item $shifts {
        lassign $item t shift
        if {$t >= $from && $t < $to} {
            set sum [expr {$sum + $shift}]
            incr count
        }
    }
    if {$count == 0} {
        error "no crossing between [format %.4g $from] and [format %.4g $to] s to read a kick's shift from"
    }
    return [expr {$sum / $count}]
}

# Sensitivity of the edge time to charge at each kick: a list of dicts phase (cycles past a rising
# crossing of ph0 - ph4), charge, shift (s, positive when the edges come later) and gain (s/C). A kick's
# shift is read from the crossings from settle after it to the next kick, against those before it.
proc ::dco_noise::sensitivity {edges reference kicks settle stop} {
    set shifts [shifts $edges $reference]
    set period [expr {2 * [dict get $reference half]}]
    set origin [dict get $reference origin]
    variable ramp
    set before 0.0
    set result {}
    for {set k 0} {$k < [llength $kicks]} {incr k} {
        set kick [lindex $kicks $k]
        set t [dict get $kick time]
        set next [expr {$k + 1 < [llength $kicks] ? [dict get [lindex $kicks [expr {$k + 1}]] time] : $stop}]
        set after [mean_shift $shifts [expr {$t + $settle}] $next]
        set phase [expr {($t + 1.5 * $ramp - $before - $origin) / $period}]
        set phase [expr {$phase - floor($phase)}]
        set shift [expr {$after - $before}]
        lappend result [dict create phase $phase charge [dict get $kick charge] shift $shift \
            gain [expr {$shift / [dict get $kick charge]}]]
        set before $after
    }
    return $result
}

# Kicks of 2q against the kick of q just before them at the same phase: the largest gain difference
# as a share of the largest gain of the q kicks
proc ::dco_noise::nonlinearity {points} {
    set charges [lsort -real -unique [lmap point $points {dict get $point charge}]]
    if {[llength $charges] != 2} { error "kicks of two sizes are needed for the linearity check" }
    lassign $charges small large
    if {abs($large / $small - 2) > 1e-6} { error "the check kicks are not twice the others" }
    set largest 0.0
    foreach point $points {
        if {[dict get $point charge] == $small} { set largest [expr {max($largest, abs(double([dict get $point gain])))}] }
    }
    if {$largest <= 0} { error "the kicks moved no edge" }
    set worst 0.0
    set checked 0
    for {set k 0} {$k < [llength $points]} {incr k} {
        set point [lindex $points $k]
        if {[dict get $point charge] != $large} continue
        if {$k == 0 || [dict get [lindex $points [expr {$k - 1}]] charge] != $small} {
            error "a check kick does not follow a kick of q"
        }
        set previous [lindex $points [expr {$k - 1}]]
        set worst [expr {max($worst, abs([dict get $point gain] - [dict get $previous gain]) / $largest)}]
        incr checked
    }
    if {$checked == 0} { error "no check kick" }
    return $worst
}

# Node voltages of ph0 to ph7 at a time, interpolated in a table of rows {time v0 .. v7}
proc ::dco_noise::voltages_at {rows time} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            if {$previous eq ""} { error "no waveform before [format %.4g $time] s" }
            set t0 [lindex $previous 0]
            set weight [expr {($time - $t0) / ([lindex $row 0] - $t0)}]
            return [lmap a [lrange $previous 1 8] b [lrange $row 1 8] {expr {$a + ($b - $a) * $weight}}]
        }
        set previous $row
    }
    error "no waveform after [format %.4g $time] s"
}

proc ::dco_noise::read_rows {file columns} {
    if {![file exists $file]} { error "no file $file" }
    set handle [open $file]
    gets $handle
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} { close $handle; error "$file: row of [llength $row] columns, not $columns" }
        foreach value $row {
            if {![string is double -strict $value]} { close $handle; error "$file: garbled line: $line" }
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 2} { error "$file holds no waveform" }
    return $rows
}

# DC deck of the ring with its eight nodes held at each snapshot's voltages, and a .noise of the
# current into the held ph0 at every snapshot. The buffers are left out: they only load the held
# nodes, and their high-gain points slow the operating point.
proc ::dco_noise::noise_deck {header netlist code snapshots resistance} {
    set levels [::dco::levels $code]
    set text "* dco noise at held bias points\n"
    append text ".include $header\n.include $netlist\n.include [file join $::dco::root spice dco.spice]\n\n"
    append text "Vdco vdd_dco 0 {vdd} AC 1\n"
    append text "Xdco [join $::dco::code_lines] dco_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_dco 0 dco\n"
    foreach line $::dco::code_lines {
        append text "V_$line ${line}_src 0 {[dict get $levels $line]*vdd}\nR_$line ${line}_src $line {$resistance*rscale}\n"
    }
    append text "V_dco_en dco_en_src 0 {vdd}\nR_dco_en dco_en_src dco_en {$resistance*rscale}\n"
    foreach k {0 1 2 3 4 5 6 7} value [lindex $snapshots 0] {
        append text "Vhold$k ph$k 0 [format %.6g $value]\n"
    }
    append text "Hsense sense 0 Vhold0 1\n"
    # The default tolerances reach these held points only through source stepping, at about three
    # times the CPU; the looser ones give the same noise to 1e-7.
    append text ".options abstol=1e-9 vntol=1e-4 reltol=1e-3\n"
    append text ".control\nset filetype=ascii\n"
    set index 0
    foreach snapshot $snapshots {
        foreach k {0 1 2 3 4 5 6 7} value $snapshot { append text "alter vhold$k dc = [format %.6g $value]\n" }
        append text "noise v(sense) vdco dec 1 1e5 1e7 1\n"
        append text "write noise$index.raw noise[expr {2 * $index + 1}].all\n"
        incr index
    }
    append text "echo \"noise_points = $index\"\nquit\n.endc\n.end\n"
    return $text
}

# ASCII raw file of one noise analysis: dict frequencies and values (a dict by vector name)
proc ::dco_noise::read_raw {file} {
    if {![file exists $file]} { error "no noise file $file" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        error "$file is not a raw file"
    }
    set start [string first "Variables:\n" $text [string first "No. Points" $text]]
    set middle [string first "Values:\n" $text]
    if {$start < 0 || $middle < 0} { error "$file has no variables or values" }
    set names {}
    foreach line [split [string trim [string range $text [expr {$start + 11}] [expr {$middle - 1}]]] \n] {
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count} { error "$file lists [llength $names] of $count variables" }
    set numbers [regexp -all -inline {\S+} [string range $text [expr {$middle + 8}] end]]
    if {[llength $numbers] != $points * ($count + 1)} { error "$file holds [llength $numbers] numbers, not [expr {$points * ($count + 1)}]" }
    set columns {}
    for {set p 0} {$p < $points} {incr p} {
        set base [expr {$p * ($count + 1)}]
        if {[lindex $numbers $base] != $p} { error "$file: point $p is out of order" }
        for {set v 0} {$v < $count} {incr v} {
            set value [lindex $numbers [expr {$base + 1 + $v}]]
            if {![string is double -strict $value]} { error "$file: garbled value $value" }
            dict lappend columns [lindex $names $v] $value
        }
    }
    if {![dict exists $columns frequency] || ![dict exists $columns onoise_spectrum]} {
        error "$file has no frequency or onoise_spectrum"
    }
    return [dict create frequencies [dict get $columns frequency] values $columns]
}

# White and flicker current noise at the held node from one noise analysis. White is the total less the
# flicker terms at the highest frequency (A^2/Hz). Flicker is a dict by device of {psd exponent}, with
# the psd at the lowest frequency and the exponent of its fall to the next.
proc ::dco_noise::node_noise {raw} {
    set frequencies [dict get $raw frequencies]
    set values [dict get $raw values]
    set last [expr {[llength $frequencies] - 1}]
    if {$last < 2} { error "noise analysis of fewer than three frequencies" }
    lassign $frequencies f1 f2
    set total [expr {[lindex [dict get $values onoise_spectrum] $last] ** 2}]
    set flicker_high 0.0
    set flicker {}
    dict for {name column} $values {
        if {![string match onoise_*_1overf $name]} continue
        set low [expr {[lindex $column 0] ** 2}]
        set next [expr {[lindex $column 1] ** 2}]
        set flicker_high [expr {$flicker_high + [lindex $column $last] ** 2}]
        if {$low <= 0} continue
        set exponent [expr {$next > 0 ? log10($low / $next) / log10($f2 / $f1) : 1.0}]
        dict set flicker [string range $name 7 end-7] [list $low $exponent]
    }
    if {[dict size $flicker] == 0} { error "the noise analysis lists no flicker terms" }
    return [dict create white [expr {$total - $flicker_high}] flicker $flicker frequency $f1]
}

# Periodic linear interpolation of points {phase value} (phases in [0, 1)) at a phase
proc ::dco_noise::periodic {points phase} {
    set points [lsort -real -index 0 $points]
    set n [llength $points]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $points $i 0] > $phase} break
    }
    set a [lindex $points [expr {($i - 1 + $n) % $n}]]
    set b [lindex $points [expr {$i % $n}]]
    lassign $a xa ya
    lassign $b xb yb
    if {$xa > $phase} { set xa [expr {$xa - 1}] }
    if {$xb < $phase} { set xb [expr {$xb + 1}] }
    if {$xb - $xa <= 0} { return $ya }
    return [expr {$ya + ($yb - $ya) * ($phase - $xa) / ($xb - $xa)}]
}

# Period jitter and phase noise from the sensitivity (points of phase and gain in s/C) and the node
# noise at evenly spaced snapshot phases. With every ring node alike, a white current of one-sided
# density W(x) at one node walks the edge time by the integral of gain^2 W/2 over a period, and a
# device's flicker of density P(x) f1/f gives a slow frequency error of mean(gain sqrt P) in it.
# Returns dict sigma (s), white (one-sided density of the rate of edge time error, 1/Hz), flicker
# (its flicker terms {coefficient exponent} at frequency), corner (Hz, where flicker equals white).
proc ::dco_noise::combine {points noise period {grid 720}} {
    variable nodes
    set count [llength $noise]
    set gains [lmap point $points {list [dict get $point phase] [dict get $point gain]}]
    set whites {}
    set index 0
    foreach item $noise {
        lappend whites [list [expr {double($index) / $count}] [dict get $item white]]
        incr index
    }
    set frequency [dict get [lindex $noise 0] frequency]
    set devices [dict keys [dict get [lindex $noise 0] flicker]]
    foreach item $noise {
        foreach device [dict keys [dict get $item flicker]] {
            if {$device ni $devices} { lappend devices $device }
        }
    }

    # gain and the sources on a fine grid of phase
    set sum 0.0
    set gain_at {}
    for {set g 0} {$g < $grid} {incr g} {
        set x [expr {($g + 0.5) / $grid}]
        set gain [periodic $gains $x]
        set white [periodic $whites $x]
        set sum [expr {$sum + $gain * $gain * $white}]
        lappend gain_at $gain
    }
    set white_rate [expr {$nodes * $sum / $grid}]
    set flicker {}
    foreach device $devices {
        set samples {}
        set exponent 1.0
        set index 0
        foreach item $noise {
            set psd 0.0
            if {[dict exists $item flicker $device]} {
                lassign [dict get $item flicker $device] psd exponent
            }
            lappend samples [list [expr {double($index) / $count}] [expr {sqrt($psd)}]]
            incr index
        }
        set mean 0.0
        for {set g 0} {$g < $grid} {incr g} {
            set x [expr {($g + 0.5) / $grid}]
            set mean [expr {$mean + [lindex $gain_at $g] * [periodic $samples $x]}]
        }
        set mean [expr {$mean / $grid}]
        dict set flicker $device [list [expr {$nodes * $mean * $mean}] $exponent]
    }
    set sigma [expr {sqrt($white_rate * $period / 2.0)}]
    set result [dict create sigma $sigma white $white_rate flicker $flicker frequency $frequency \
        period $period]
    dict set result corner [corner $result]
    return $result
}

# Density of the rate of edge time error at offset f: white plus the flicker terms
proc ::dco_noise::rate {result f} {
    set total [dict get $result white]
    set reference [dict get $result frequency]
    foreach {device term} [dict get $result flicker] {
        lassign $term coefficient exponent
        set total [expr {$total + $coefficient * ($reference / $f) ** $exponent}]
    }
    return $total
}

# Offset where the flicker terms equal the white term, by bisection in log frequency between 1 Hz and
# 10 GHz; 0 when flicker stays below white down to 1 Hz
proc ::dco_noise::corner {result} {
    set white [dict get $result white]
    set low 0.0
    set high 10.0
    if {[rate $result 1.0] < 2 * $white} { return 0.0 }
    if {[rate $result 1e10] > 2 * $white} { error "flicker is above white noise at 10 GHz" }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[rate $result [expr {10 ** $middle}]] > 2 * $white} { set low $middle } else { set high $middle }
    }
    return [expr {10 ** $low}]
}

# Single-sideband phase noise in dBc/Hz at offset f from a carrier at f0
proc ::dco_noise::phase_noise {result f0 f} {
    return [expr {10 * log10($f0 * $f0 * [rate $result $f] / (2.0 * $f * $f))}]
}

# Runs one deck in its folder with one thread; adds the CPU time to the DCO runs' total
proc ::dco_noise::run {folder deck} {
    set here [pwd]
    cd $folder
    file delete -force cpu.txt
    set status [catch {exec /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b $deck >& [file rootname $deck].log} message]
    cd $here
    set log [file join $folder [file rootname $deck].log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} { error "ngspice failed ($message), see $log" }
    set handle [open [file join $folder cpu.txt]]
    set times [string trim [read $handle]]
    close $handle
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]] || ![string is double -strict [lindex $times 1]]} {
        error "no CPU time for $deck: $times"
    }
    set ::dco::cpu_seconds [expr {$::dco::cpu_seconds + [lindex $times 0] + [lindex $times 1]}]
    if {[regexp -line {^.*(?:[Ee]rror|aborted|[Tt]imestep too small).*$} $text line]} {
        error "ngspice: $line (see $log)"
    }
    return $text
}

# Whole measurement at one code. Options: period (expected, s), kicks (count), charge (C), checks
# (phases of the 2q kicks), snapshots (count), step, load, resistance. Returns dict sigma white
# flicker frequency corner period points (sensitivity) nonlinearity noise (per snapshot).
proc ::dco_noise::measure {header netlist folder code args} {
    set options [dict create period 250e-12 kicks 20 charge 0.5e-15 checks {0.0 0.5} \
        snapshots 16 step 2e-12 load 10e-15 resistance 1000 first 1.75e-9 fit_from 1.0e-9]
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    dict with options {}
    foreach file [list $header $netlist] {
        if {![file readable $file]} { error "cannot read $file" }
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nosdi $::dco::osdi"
    close $handle

    # kicked transient: the ring runs unkicked from 1 ns to the first kick for the reference clock
    set spacing [expr {1.5 * $period}]
    set kick_list [kicks $first $period $kicks $charge $checks $spacing]
    set stop [expr {[dict get [lindex $kick_list end] time] + 1.6 * $period}]
    set deck_options [dict create start 0.3e-9 window [expr {$stop - 0.3e-9}] settle 0.3e-9 edge 20e-12 \
        enable 50e-12 step $step resistance $resistance load $load \
        extra "\n* charge kicks\n[kick_source $kick_list ph0]" \
        probes "phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)"]
    lassign [::dco::deck $header $netlist [list $code] $deck_options] text
    set handle [open [file join $folder kicks.sp] w]
    puts -nonewline $handle $text
    close $handle
    foreach file {wave.txt phases.txt} { file delete -force [file join $folder $file] }
    set log [run $folder kicks.sp]
    if {![regexp {stop_short_ps = (\S+)} $log -> short] || ![string is double -strict $short] || $short > 0.01} {
        error "the kicked run stopped before [format %.4g $stop] s"
    }

    set wave [::measure::column [file join $folder wave.txt] 1]
    set edges [crossings [dict get $wave times] [dict get $wave values]]
    set reference [reference $edges $fit_from [expr {$first - 0.05 * $period}]]
    set measured [expr {2 * [dict get $reference half]}]
    if {abs($measured / $period - 1) > 0.05} {
        error "the ring runs at [format %.2f [expr {$measured * 1e12}]] ps, not near [format %.2f [expr {$period * 1e12}]] ps"
    }
    set points [sensitivity $edges $reference $kick_list $period $stop]
    set nonlinearity [nonlinearity $points]
    set small [lmap point $points { if {[dict get $point charge] != $charge} continue; set point }]

    # bias points over the last whole period before the first kick, from a rising crossing of ph0 - ph4
    set rows [read_rows [file join $folder phases.txt] 9]
    set rise [dict get $reference origin]
    set cycles [expr {floor(($first - $rise) / $measured) - 1}]
    set origin [expr {$rise + $cycles * $measured}]
    set snapshot_list {}
    for {set m 0} {$m < $snapshots} {incr m} {
        lappend snapshot_list [voltages_at $rows [expr {$origin + $m * $measured / $snapshots}]]
    }
    foreach file [glob -nocomplain -directory $folder noise*.raw] { file delete $file }
    set handle [open [file join $folder noise.sp] w]
    puts -nonewline $handle [noise_deck $header $netlist $code $snapshot_list $resistance]
    close $handle
    set log [run $folder noise.sp]
    if {![regexp {noise_points = (\d+)} $log -> done] || $done != $snapshots} {
        error "the noise run did not finish its $snapshots bias points"
    }
    set noise {}
    for {set m 0} {$m < $snapshots} {incr m} {
        lappend noise [node_noise [read_raw [file join $folder noise$m.raw]]]
    }

    set result [combine $small $noise $measured]
    dict set result points $points
    dict set result nonlinearity $nonlinearity
    dict set result charge $charge
    dict set result noise $noise
    dict set result measured_period $measured
    return $result
}

# Variance of the edge time error accumulated over k cycles, from the rising edges of a free-running
# clock: each edge's departure from the least-squares line, differenced k edges apart
proc ::dco_noise::accumulated {edges k} {
    set n [llength $edges]
    if {![string is integer -strict $k] || $k < 1} { error "k must be a positive whole number of cycles" }
    if {$n < $k + 10} { error "$n edges are too few for the error over $k cycles" }
    set i 0
    foreach t $edges {
        if {![string is double -strict $t]} { error "edge time $t is not a number" }
        if {$i > 0 && $t <= $previous} { error "edge times do not rise at edge $i" }
        set previous $t
        incr i
    }
    set line [::measure::fit_line $edges]
    set period [dict get $line slope]
    set mean_i [dict get $line mean_index]
    set mean_t [dict get $line mean_value]
    set errors {}
    set i 0
    foreach t $edges {
        lappend errors [expr {$t - $mean_t - $period * ($i - $mean_i)}]
        incr i
    }
    set sum 0.0
    set square 0.0
    set count [expr {$n - $k}]
    for {set i 0} {$i < $count} {incr i} {
        set step [expr {[lindex $errors [expr {$i + $k}]] - [lindex $errors $i]}]
        set sum [expr {$sum + $step}]
        set square [expr {$square + $step * $step}]
    }
    return [expr {$square / $count - ($sum / $count) ** 2}]
}
