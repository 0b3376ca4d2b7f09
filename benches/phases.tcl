#!/usr/bin/env tclsh
# phases bench: adjacent spacing of the eight DCO phases at 4 GHz under threshold mismatch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts dco.tcl]
source [file join $root scripts bands.tcl]

namespace eval ::phases {
    variable root $::root
    # the twenty mismatch seeds, fixed
    variable seeds {11 23 37 41 53 67 79 83 97 101 113 127 131 149 157 163 173 181 191 199}
    variable target 4e9
    # the setting's nominal frequency may stray this far from the target, as a fraction
    variable tolerance 0.01
    # sigma_vt belongs to a one-fin device of this length
    variable unit_length 20e-9
    # ngspice runs at once
    variable parallel 3
    # ring start, then whole cycles measured at 200 steps a cycle
    variable settle 1.0e-9
    variable measured 1.3e-9
    variable min_cycles 4
    variable fine_step [expr {1.0 / 4e9 / 200}]
    variable coarse_step 4e-12
    variable cpu_seconds 0.0
}

# SPICE number with an optional scale suffix
proc ::phases::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a SPICE number: $text"
    }
    if {$suffix ne ""} { set value [expr {$value * [dict get $scales [string tolower $suffix]]}] }
    return [expr {double($value)}]
}

# Subcircuits of a netlist file and of the files it includes: dict name -> {ports lines}
proc ::phases::read_cells {file {cells {}}} {
    if {![file readable $file]} { error "cannot read netlist $file" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set current ""
    foreach line [split $text \n] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$current eq ""} {
            if {$keyword eq ".include"} {
                set cells [read_cells [string trim [lindex $words 1] {"'}] $cells]
            } elseif {$keyword eq ".subckt"} {
                set current [string tolower [lindex $words 1]]
                if {[dict exists $cells $current]} { error "subcircuit $current is defined twice" }
                set ports [lrange $words 2 end]
                set lines {}
            }
            continue
        }
        if {$keyword eq ".ends"} {
            dict set cells $current [list $ports $lines]
            set current ""
        } elseif {[string index $keyword 0] eq "."} {
            error "$current: unexpected line in a subcircuit: $line"
        } else {
            lappend lines $line
        }
    }
    if {$current ne ""} { error "subcircuit $current has no .ends in $file" }
    return $cells
}

# Devices and other elements of a subcircuit, flattened: a list of {kind name nodes rest}, with the nodes
# of each inner instance prefixed by its path (xstage1.sp_dy0), as ngspice names them
proc ::phases::flatten {cells name {path ""} {map {}}} {
    if {![dict exists $cells $name]} { error "no subcircuit $name" }
    lassign [dict get $cells $name] ports lines
    foreach port $ports {
        if {![dict exists $map $port]} { dict set map $port $port }
    }
    set node_of [list apply {{path map node} {
        if {$node eq "0" || [string tolower $node] eq "gnd"} { return 0 }
        if {[dict exists $map $node]} { return [dict get $map $node] }
        return $path$node
    }} $path $map]
    set result {}
    foreach line $lines {
        set element [lindex [split $line] 0]
        set kind [string tolower [string index $element 0]]
        switch -- $kind {
            n {
                if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> d g s b rest]} {
                    error "$name: short device line: $line"
                }
                set nodes [lmap node [list $d $g $s $b] {{*}$node_of $node}]
                lappend result [list n $path[string tolower $element] $nodes $rest]
            }
            c - r {
                if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> a b rest]} {
                    error "$name: unexpected element line: $line"
                }
                set nodes [lmap node [list $a $b] {{*}$node_of $node}]
                lappend result [list $kind $path[string tolower $element] $nodes $rest]
            }
            x {
                set words [regexp -all -inline {\S+} $line]
                set child [string tolower [lindex $words end]]
                set actual [lrange $words 1 end-1]
                if {[lsearch -glob $actual *=*] >= 0} { error "$name: instance parameters are not handled: $words" }
                if {![dict exists $cells $child]} { error "$name: no subcircuit $child" }
                set child_ports [lindex [dict get $cells $child] 0]
                if {[llength $child_ports] != [llength $actual]} {
                    error "$name: $element gives [llength $actual] nodes to $child, which has [llength $child_ports]"
                }
                set child_map {}
                foreach port $child_ports node $actual { dict set child_map $port [{*}$node_of $node] }
                lappend result {*}[flatten $cells $child $path[string tolower $element]. $child_map]
            }
            default { error "$name: unexpected element $element" }
        }
    }
    return $result
}

# Threshold sigma of one device from its nfin and l
proc ::phases::sigma {rest sigma_vt} {
    set nfin ""
    set length ""
    foreach word [regexp -all -inline {\S+} $rest] {
        if {[regexp -nocase {^nfin=(.+)$} $word -> value]} { set nfin [number $value] }
        if {[regexp -nocase {^l=(.+)$} $word -> value]} { set length [number $value] }
        if {[regexp -nocase {^delvtrand=} $word]} { error "device already has a threshold shift: $rest" }
    }
    if {$nfin eq "" || $length eq "" || $nfin <= 0 || $length <= 0} { error "device has no nfin or l: $rest" }
    variable unit_length
    return [expr {$sigma_vt / sqrt($nfin * $length / $unit_length)}]
}

# Gaussian draw, Box-Muller on Tcl's rand(), which srand(seed) makes repeatable
proc ::phases::gaussian {} {
    set u [expr {rand()}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * $v)}]
}

# Flat subcircuit text with a threshold shift on each device, drawn in netlist order when draw is 1 and
# zero otherwise. Returns {text shifts}, shifts a list of {device sigma shift}.
proc ::phases::subckt {name ports elements draw sigma_vt} {
    set text ".subckt $name [join $ports]\n"
    set shifts {}
    foreach element $elements {
        lassign $element kind device nodes rest
        set line "[string toupper $kind]$device [join $nodes] $rest"
        if {$kind eq "n"} {
            set sigma [sigma $rest $sigma_vt]
            set shift [expr {$draw ? $sigma * [gaussian] : 0.0}]
            append line [format " delvtrand=%.6g" $shift]
            lappend shifts [list $device $sigma $shift]
        }
        append text "$line\n"
    }
    append text ".ends\n"
    return [list $text $shifts]
}

# Waveform of the eight buffer outputs: rows of time and eight voltages
proc ::phases::read_table {file} {
    if {![file readable $file]} { error "no waveform $file" }
    set handle [open $file]
    set header [gets $handle]
    set expected [list time v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)]
    if {[string tolower [regexp -all -inline {\S+} $header]] ne $expected} {
        close $handle
        error "waveform columns are not $expected: $header"
    }
    set rows {}
    set last ""
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 9} { close $handle; error "waveform line has [llength $row] fields: $line" }
        foreach value $row {
            if {![string is double -strict $value]} { close $handle; error "garbled waveform line: $line" }
        }
        if {$last ne "" && [lindex $row 0] < $last} { close $handle; error "time runs backwards at: $line" }
        set last [lindex $row 0]
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 2} { error "waveform $file holds [llength $rows] rows" }
    return $rows
}

# Rising crossings of a level by column k, interpolated, within [from, to]
proc ::phases::crossings {rows column level from to} {
    set result {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {$v0 < $level && $v >= $level} {
                set crossing [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
                if {$crossing >= $from && $crossing <= $to} { lappend result $crossing }
            }
        }
        set previous [list $t $v]
    }
    return $result
}

# Spacing of the eight phases within [from, to]. Cycles run between rising edges of phase 0, and every
# other phase must rise exactly once in each. Returns a dict: period, cycles, errors (mean spacing of
# pair k to k+1, modulo 8, less a period / 8, signed), worst (the largest in magnitude) and worst_pair.
proc ::phases::spacing {rows supply from to min_cycles} {
    if {[llength [lindex $rows 0]] != 9} { error "spacing needs time and eight phases" }
    set level [expr {$supply / 2.0}]
    for {set k 0} {$k < 8} {incr k} {
        set low {}
        set high {}
        foreach row $rows {
            set t [lindex $row 0]
            if {$t < $from || $t > $to} continue
            set v [lindex $row [expr {$k + 1}]]
            if {$low eq "" || $v < $low} { set low $v }
            if {$high eq "" || $v > $high} { set high $v }
        }
        if {$low eq ""} { error "no samples between $from and $to" }
        if {$low > 0.1 * $supply || $high < 0.9 * $supply} {
            error [format "phase %d does not toggle: %.3f to %.3f V" $k $low $high]
        }
        set edges($k) [crossings $rows [expr {$k + 1}] $level $from $to]
    }
    set cycles [expr {[llength $edges(0)] - 1}]
    if {$cycles < $min_cycles} { error "[llength $edges(0)] edges of phase 0, $min_cycles whole cycles are needed" }
    set first [lindex $edges(0) 0]
    set last [lindex $edges(0) end]
    set period [expr {($last - $first) / $cycles}]
    if {$period < 1.0 / 4.5e9 || $period > 1.0 / 3.5e9} {
        error [format "period %.2f ps is outside 3.5 to 4.5 GHz" [expr {$period * 1e12}]]
    }
    set sums [lrepeat 8 0.0]
    for {set i 0} {$i < $cycles} {incr i} {
        set start [lindex $edges(0) $i]
        set stop [lindex $edges(0) [expr {$i + 1}]]
        set times [list $start]
        for {set k 1} {$k < 8} {incr k} {
            set inside [lmap t $edges($k) {expr {$t > $start && $t < $stop ? $t : [continue]}}]
            if {[llength $inside] != 1} {
                error [format "phase %d rises %d times in cycle %d (%.2f to %.2f ps)" $k [llength $inside] $i \
                    [expr {$start * 1e12}] [expr {$stop * 1e12}]]
            }
            lappend times [lindex $inside 0]
        }
        lappend times $stop
        for {set k 0} {$k < 8} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + [lindex $times [expr {$k + 1}]] - [lindex $times $k]}]
        }
    }
    set errors [lmap sum $sums {expr {$sum / $cycles - $period / 8.0}}]
    set worst_pair 0
    for {set k 1} {$k < 8} {incr k} {
        if {abs([lindex $errors $k]) > abs([lindex $errors $worst_pair])} { set worst_pair $k }
    }
    return [dict create period $period cycles $cycles errors $errors worst [lindex $errors $worst_pair] \
        worst_pair $worst_pair]
}

# The result with the largest worst spacing error in magnitude, from a dict by seed of spacing results
proc ::phases::worst_seed {results} {
    if {[dict size $results] == 0} { error "no results to pick from" }
    set best ""
    dict for {seed result} $results {
        if {$best eq "" || abs([dict get $result worst]) > abs([dict get $results $best worst])} { set best $seed }
    }
    return $best
}

# Frequency of a measured period, refused when it strays more than tolerance (a fraction) from target
proc ::phases::on_target {period target tolerance} {
    if {![string is double -strict $period] || $period <= 0} { error "no period to check the frequency of: $period" }
    set frequency [expr {1.0 / $period}]
    set offset [expr {$frequency / $target - 1.0}]
    if {abs($offset) > $tolerance} {
        error [format "the setting runs at %.4f GHz, %+.2f%% from %.4g GHz, more than the %.3g%% allowed" \
            [expr {$frequency * 1e-9}] [expr {100 * $offset}] [expr {$target * 1e-9}] [expr {100 * $tolerance}]]
    }
    return $frequency
}

# The deck of scripts/dco.tcl for one code, with the flat mismatch core in place of the dco and the buffers
proc ::phases::deck {header netlist core code supply} {
    variable root
    variable settle
    variable measured
    variable fine_step
    variable coarse_step
    set stop [expr {0.3e-9 + $settle + $measured}]
    # the step is bounded to 200 a cycle over the measured part alone
    set extra ".model pacing step_pacer tfirst=[format %.6g [expr {0.3e-9 + $settle}]] period=1 offset=0\
        before=0 after=[format %.6g [expr {$measured + 0.1e-9}]] step_in=[format %.6g $fine_step]\
        step_out=[format %.6g $coarse_step]\nNpace pace pacing\n"
    set probes "phases.txt [join [lmap k {0 1 2 3 4 5 6 7} {format v(out%d) $k}]]"
    set options [dict create start 0.3e-9 window [expr {$settle + $measured}] settle $settle edge 20e-12 \
        enable 50e-12 step $coarse_step resistance 1000 load 10e-15 extra $extra probes $probes]
    lassign [dco::deck $header $netlist [list $code] $options] text deck_stop
    if {abs($deck_stop - $stop) > 1e-15} { error "deck stops at $deck_stop, not $stop" }

    set include ".include [file join $root spice dco.spice]\n"
    if {[string first $include $text] < 0} { error "the dco deck no longer includes spice/dco.spice" }
    set text [string map [list $include ".include $core\n"] $text]
    if {[regsub -line {^(Xdco .*) dco$} $text {\1 dco_mismatch} text] != 1} { error "the dco deck has no Xdco line" }
    if {[regsub -all -line {^(Xbuf([0-7]) ph[0-7] out[0-7] vdd_buf 0) out_buf$} $text {\1 out_buf_mismatch\2} text] != 8} {
        error "the dco deck does not have eight Xbuf lines"
    }
    return [list $text $stop]
}

# Starts one run in its own folder; finish waits for it and returns the waveform's rows
proc ::phases::start {folder text stop} {
    file mkdir $folder
    set pacer [file join $::phases::root build model step_pacer.osdi]
    foreach file [list $::dco::osdi $pacer] {
        if {![file readable $file]} { error "cannot read $file" }
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nosdi $::dco::osdi\nosdi $pacer"
    close $handle
    set handle [open [file join $folder phases.sp] w]
    puts -nonewline $handle $text
    close $handle
    foreach file {phases.txt wave.txt cpu.txt status.txt status.tmp} { file delete -force [file join $folder $file] }
    set script "cd [list $folder] && /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b phases.sp > phases.log 2>&1;\
        echo \$? > status.tmp && mv status.tmp status.txt"
    exec bash -c $script &
    return [dict create folder $folder stop $stop]
}

proc ::phases::done {run} { file exists [file join [dict get $run folder] status.txt] }

proc ::phases::finish {run} {
    variable cpu_seconds
    set folder [dict get $run folder]
    while {![done $run]} { after 200 }
    set handle [open [file join $folder status.txt]]
    set status [string trim [read $handle]]
    close $handle
    set log [file join $folder phases.log]
    set cpu_seconds [expr {$cpu_seconds + [::dco::run_check $folder $status $log [dict get $run stop]]}]
    return [read_table [file join $folder phases.txt]]
}

# CPU seconds of this process so far, from the user and system ticks (1/100 s) in /proc
proc ::phases::own_cpu {} {
    set handle [open /proc/[pid]/stat]
    set fields [split [lindex [split [read $handle] )] end]]
    close $handle
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
}

proc ::phases::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc ::phases::figure {name value} { puts [format "%s = %.6g" $name $value] }

proc ::phases::main {} {
    variable root
    variable seeds
    variable target
    variable tolerance
    variable parallel
    variable settle
    variable measured
    variable min_cycles
    variable cpu_seconds
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [file join [setting SIGNOFF_DIR] phases]
    set corner [setting SIGNOFF_CORNER]
    set supply [number [setting SIGNOFF_VDD]]
    set sigma_vt [number [setting SIGNOFF_SIGMA_VT]]

    # the flat core: the dco and one copy of the buffer for each phase
    set cells [read_cells $netlist]
    set cells [read_cells [file join $root spice dco.spice] $cells]
    set dco_ports [lindex [dict get $cells dco] 0]
    set dco_elements [flatten $cells dco]
    set buffer_ports [lindex [dict get $cells out_buf] 0]
    set buffer_elements [flatten $cells out_buf]

    # code for 4 GHz: both ends of the coarse range at every setting, three runs at once, and then the
    # calibration's choice of setting, band, mid and fine code. Each window holds two periods at slow.
    set lengths {0 {1.55e-9 0.95e-9} 1 {1.55e-9 0.95e-9} 2 {1.15e-9 0.75e-9} 3 {1.15e-9 0.75e-9}
        4 {0.85e-9 0.75e-9} 5 {0.85e-9 0.75e-9} 6 {0.85e-9 0.75e-9} 7 {0.85e-9 0.75e-9}}
    set searches {}
    foreach group {{0 1} {2 3 4} {5 6 7}} {
        set codes {}
        set windows {}
        foreach pvt $group {
            lappend codes [dict create pvt $pvt coarse 15 mid 7 fine 64 dither 0] \
                [dict create pvt $pvt coarse 0 mid 0 fine 0 dither 0]
            lappend windows {*}[dict get $lengths $pvt]
        }
        set settles [dco::settles $codes]
        lappend searches $group [dco::start $header $netlist [file join $folder code_[join $group _]] $codes \
            -step 4e-12 -window [lmap settle_time $settles length $windows {expr {$settle_time + $length}}] \
            -settle $settles]
    }
    set ends {}
    foreach {group search} $searches {
        foreach {low high} [dco::finish $search] pvt $group {
            dict set ends $pvt [dict create f_low [dict get $low frequency] f_high [dict get $high frequency]]
        }
    }
    set cpu_seconds [expr {$cpu_seconds + $dco::cpu_seconds}]
    lassign [bands::nearest_setting $ends $target] pvt position
    set code [dict merge [dict create pvt $pvt dither 0] [bands::code_for [dict get $ends $pvt] $target]]
    puts [format "# corner %s, code for 4 GHz: setting %d (%.0f%% of its coarse range), coarse %d, mid %d, fine %d" \
        $corner $pvt [expr {100 * $position}] [dict get $code coarse] [dict get $code mid] [dict get $code fine]]

    # nominal first, then the seeds, a few runs at once
    set jobs [concat [list nominal] $seeds]
    set running {}
    set results {}
    set devices 0
    while {[llength $jobs] > 0 || [llength $running] > 0} {
        while {[llength $jobs] > 0 && [llength $running] < $parallel} {
            set jobs [lassign $jobs job]
            set run_folder [file join $folder $job]
            file mkdir $run_folder
            set draw [expr {$job ne "nominal"}]
            if {$draw} { expr {srand($job)} }
            lassign [subckt dco_mismatch $dco_ports $dco_elements $draw $sigma_vt] text shifts
            set all $shifts
            for {set k 0} {$k < 8} {incr k} {
                lassign [subckt out_buf_mismatch$k $buffer_ports $buffer_elements $draw $sigma_vt] buffer shifts
                append text $buffer
                lappend all {*}[lmap shift $shifts {lset shift 0 xbuf$k.[lindex $shift 0]}]
            }
            set devices [llength $all]
            set core [file join $run_folder core.spice]
            set handle [open $core w]
            puts $handle "* flat dco and buffers with threshold shifts, $job, written by benches/phases.tcl"
            puts -nonewline $handle $text
            close $handle
            set handle [open [file join $run_folder shifts.txt] w]
            foreach shift $all { puts $handle [join $shift] }
            close $handle
            lassign [deck $header $netlist $core $code $supply] deck_text stop
            lappend running [list $job [start $run_folder $deck_text $stop]]
        }
        set still {}
        foreach item $running {
            lassign $item job run
            if {[done $run]} {
                # a run that fails, or a nominal run off the target frequency, ends the bench once the runs
                # beside it have stopped writing
                if {[catch {
                    set result [spacing [finish $run] $supply [expr {0.3e-9 + $settle}] \
                        [expr {0.3e-9 + $settle + $measured}] $min_cycles]
                    if {$job eq "nominal"} {
                        set frequency [on_target [dict get $result period] $target $tolerance]
                        puts [format "# nominal run at %.4f GHz, %+.2f%% from the target" [expr {$frequency * 1e-9}] \
                            [expr {100 * ($frequency / $target - 1.0)}]]
                    }
                    set result
                } result]} {
                    foreach other $running { while {![done [lindex $other 1]]} { after 200 } }
                    error "run $job: $result"
                }
                dict set results $job $result
                puts [format "# %-7s period %.2f ps, %d cycles, worst pair %d: %+.3f ps, errors %s" $job \
                    [expr {[dict get $result period] * 1e12}] [dict get $result cycles] [dict get $result worst_pair] \
                    [expr {[dict get $result worst] * 1e12}] \
                    [join [lmap e [dict get $result errors] {format %+.3f [expr {$e * 1e12}]}]]]
            } else {
                lappend still $item
            }
        }
        if {[llength $still] == [llength $running]} { after 500 }
        set running $still
    }

    set nominal [dict get $results nominal]
    set mismatch [dict remove $results nominal]
    if {[dict size $mismatch] != [llength $seeds]} { error "[dict size $mismatch] of [llength $seeds] seeds measured" }
    set worst [worst_seed $mismatch]
    set cpu [expr {($cpu_seconds + [own_cpu]) / 60.0}]
    puts "# $devices devices with a threshold shift each"
    figure spacing_error_ps [expr {abs([dict get $mismatch $worst worst]) * 1e12}]
    figure worst_seed $worst
    figure worst_pair [dict get $mismatch $worst worst_pair]
    figure nominal_spacing_error_ps [expr {abs([dict get $nominal worst]) * 1e12}]
    figure period_ps [expr {[dict get $nominal period] * 1e12}]
    figure frequency_ghz [expr {1e-9 / [dict get $nominal period]}]
    figure bench_minutes $cpu
}

if {[info exists argv0] && [file tail $argv0] eq "phases.tcl"} {
    if {[catch ::phases::main message]} {
        puts stderr "phases bench failed: $message"
        exit 1
    }
}
