#!/usr/bin/env tclsh
# bbpd bench: decision, latency and offset of the detector against the fb to reference time error

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bbpd_measure.tcl]

# corner
array set corners {
    tt   {TT 0.70 25 1.0 1.0}
    slow {SS 0.665 125 1.15 1.10}
    fast {FF 0.735 -40 0.85 0.90}
}
set corner tt
set offset_only 0
if {[info exists env(SIGNOFF_CORNER)]} { set corner $env(SIGNOFF_CORNER) }
foreach {option value} $argv {
    switch -- $option {
        --corner { set corner $value }
        --offset-only { set offset_only $value }
        default { error "unknown option $option" }
    }
}
if {[info exists corners($corner)]} {
    lassign $corners($corner) model vdd temp rscale cscale
} elseif {![info exists env(SIGNOFF_HEADER)] || ![info exists env(SIGNOFF_VDD)]} {
    error "unknown corner $corner"
}
set wire_scale 1
if {[info exists env(SIGNOFF_WIRE_SCALE)]} { set wire_scale $env(SIGNOFF_WIRE_SCALE) }
if {[info exists env(SIGNOFF_VDD)]} { set vdd $env(SIGNOFF_VDD) }

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build bbpd $corner]
}
file mkdir $work

# timing of the sweep
set period 4000.0
set high 2000.0
set edge 20.0
set first 300.0
set dco_period 250.0
set data_lead 150.0
set setup 100e-12
set magnitudes {0.05 0.1 0.3 1 3 10 30 50}

proc header {} {
    global env root model vdd temp rscale cscale wire_scale work
    set pdk /opt/pdk
    if {[info exists env(PDK_ROOT)]} { set pdk $env(PDK_ROOT) }
    set osdi [file join $pdk asap7 models osdi bsimcmg.osdi]
    if {![file readable $osdi]} { error "cannot read $osdi" }
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1\nosdi $osdi"
    close $handle
    if {[info exists env(SIGNOFF_HEADER)]} {
        return ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    }
    set text ".include [file join $pdk asap7 models ngspice 7nm_$model.pm]\n.temp $temp\n"
    append text ".param vdd=$vdd rscale=$rscale cscale=$cscale cwire=1.5e-16 wire_scale=$wire_scale sigma_vt=0.03\n"
    foreach cell {strongarm sr_latch bbpd_in_buf bbpd_clk_inv tspc_dff ref_buf} {
        set path [file join $root build netlist $cell.spice]
        if {![file exists $path]} { error "no netlist $path: run scripts/netlist.tcl first" }
        append text ".include $path\n"
    }
    return $text
}

# PWL of a clock that rises at each of starts and falls high ps later
proc clock_pwl {starts invert} {
    global high edge vdd
    set low [expr {$invert ? $vdd : 0}]
    set top [expr {$invert ? 0 : $vdd}]
    set points [list 0 $low]
    foreach start $starts {
        foreach {t v} [list $start $low [expr {$start + $edge}] $top \
                [expr {$start + $high}] $top [expr {$start + $high + $edge}] $low] {
            lappend points [format %.4fp $t] $v
        }
    }
    return "PWL([join $points { }])"
}

# PWL of the divider's clock: DCO periods, each reference cycle's run of edges aligned to its
# launching edge. The runs join 1 ns before each reference edge, away from both edges of fb, where
# one period stretches or shrinks by the change of skew.
proc divider_clock_pwl {starts launches stop} {
    global period dco_period edge vdd
    set points [list 0 0]
    set last_rise -1e9
    set k 0
    foreach start $starts launch $launches {
        set from [expr {$start - $period / 4.0}]
        set to [expr {$k == [llength $starts] - 1 ? $stop : $start + 3.0 * $period / 4.0}]
        set t [expr {$launch - floor(($launch - $from) / $dco_period) * $dco_period}]
        for {} {$t < $to} {set t [expr {$t + $dco_period}]} {
            if {$t < 50.0 || $t < $last_rise + 0.6 * $dco_period} continue
            foreach {time level} [list $t 0 [expr {$t + $edge}] $vdd \
                    [expr {$t + $dco_period / 2.0}] $vdd [expr {$t + $dco_period / 2.0 + $edge}] 0] {
                lappend points [format %.4fp $time] $level
            }
            set last_rise $t
        }
        incr k
    }
    return "PWL([join $points { }])"
}

# Deck with one reference edge per cycle; skews are the offsets in ps of the divider clock edge
# that launches fb
proc write_deck {name skews stop} {
    global root work period first rscale data_lead
    set ref_starts {}
    set launches {}
    set data_starts {}
    set k 0
    foreach skew $skews {
        set start [expr {$first + $k * $period}]
        lappend ref_starts $start
        lappend launches [expr {$start + $skew}]
        lappend data_starts [expr {$start + $skew - $data_lead}]
        incr k
    }
    set deck "bbpd bench $name\n[header]"
    append deck ".include [file join $root spice bbpd.spice]\n"
    append deck {
.subckt bench_inv a y vdd vss fins=3
N1 y a vdd vdd pmos_lvt l=20n nfin={fins}
N2 y a vss vss nmos_lvt l=20n nfin={fins}
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference pad: source resistance and kit x1, x4 inverters into ref_buf
Rref ref_src ref_r {200*rscale}
Xref1 ref_r ref_a vdd vss bench_inv fins=3
Xref2 ref_a ref_in vdd vss bench_inv fins=12
Cw_ref_in ref_in vss {(cwire + 0.2f*10)*wire_scale}
Xbuf ref_in ref vdd vss ref_buf
Cw_ref ref vss {(cwire + 0.2f*18)*wire_scale}

* other loads on the reference: RSS first flop data, logic clock input.
* The flop clock is held high because a TSPC flop with its clock low has no operating point.
Xrss_load ref ph_s rss_q rss_qb vdd vss tspc_dff
Vph_s ph_s vss {vdd}
Xclk_load ref clk_ref_b vdd vss bench_inv fins=6

* feedback: the divider's output, counter bit a and its complement retimed on the DCO phase by two
* flops, so that the skew between fb and fb_b comes from the flops themselves
Rclk clk_src clk_r {200*rscale}
Xclk1 clk_r clk_a vdd vss bench_inv fins=3
Xclk2 clk_a clk vdd vss bench_inv fins=16
Cw_clk clk vss {(cwire + 0.2f*4)*wire_scale}
Rbit bit_src bit_r {200*rscale}
Xbit1 bit_r bit_a vdd vss bench_inv fins=2
Xbit2 bit_a a vdd vss bench_inv fins=3
Xbit_b a a_b vdd vss bench_inv fins=2
Ca a vss {(cwire + 0.2f*2)*wire_scale}
Ca_b a_b vss {(cwire + 0.2f*2)*wire_scale}
Xretime a clk fb retime_qb vdd vss tspc_dff
Xretime_b a_b clk fb_b retime_b_qb vdd vss tspc_dff
Cw_fb fb vss {(cwire + 0.2f*12)*wire_scale}
Cw_fbb fb_b vss {(cwire + 0.2f*12)*wire_scale}

Xdut ref fb fb_b early_q vdd vss bbpd

* logic input on early_q
Cw_early early_q vss {(cwire + 0.2f*4)*wire_scale}
Xq_load early_q early_q_b vdd vss bench_inv fins=3

* start with the SR latch holding late. With their clocks high and d low, the first node of both
* flops is held by off devices only, so it is given its level.
.nodeset v(xdut.early)=0 v(xdut.early_b)={vdd}
.ic v(xdut.xff.a)={vdd} v(xrss_load.a)={vdd}

* fb starts low and fb_b high
.ic v(retime_qb)={vdd} v(retime_b_qb)=0
}
    append deck "Vref_src ref_src 0 [clock_pwl $ref_starts 0]\n"
    append deck "Vclk_src clk_src 0 [divider_clock_pwl $ref_starts $launches $stop]\n"
    append deck "Vbit_src bit_src 0 [clock_pwl $data_starts 0]\n"
    append deck ".options method=trap reltol=1e-4\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran 0.2p [format %.4fp $stop] 0 1p\n"
    append deck "wrdata $name.txt v(ref) v(fb) v(fb_b) v(xdut.sa_p) v(xdut.sa_n) v(early_q)\n"
    append deck "quit\n.endc\n.end\n"
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $deck
    close $handle
}

# Runs a deck and returns its waveform; a run that fails or stops short is an error
set cpu_seconds 0.0
set simulated_ns 0.0
proc run_deck {name stop} {
    global work cpu_seconds simulated_ns
    file delete -force [file join $work $name.txt]
    # CPU time from the shell's times builtin, its children's user and system
    set status [catch {exec bash -c "cd [list $work] && ngspice -b $name.sp > $name.log 2>&1; echo status=\$?; times"} message]
    set log [file join $work $name.log]
    if {$status || ![regexp {status=(\d+)} $message -> code] || $code != 0} {
        error "ngspice failed on $name: $message (see $log)"
    }
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$} $message -> um us sm ss]} {
        error "no CPU time for $name in '$message'"
    }
    set cpu_seconds [expr {$cpu_seconds + 60 * $um + $us + 60 * $sm + $ss}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {timestep too small|aborted|singular matrix|error on line|could not find} $text line]} {
        error "ngspice run $name: $line (see $log)"
    }
    set data [bbpd::read_wrdata [file join $work $name.txt] {ref fb fb_b sa_p sa_n early_q}]
    set last [lindex [dict get $data time] end]
    if {$last < $stop * 1e-12 * (1 - 1e-6)} { error "run $name stopped at $last s, before [expr {$stop * 1e-12}] s" }
    set simulated_ns [expr {$simulated_ns + $stop / 1000.0}]
    return $data
}

# Two-cycle run: a far preset cycle, then the test edge with the given launching-edge skew
proc probe {name preset skew} {
    global first period vdd
    set stop [expr {$first + $period + 400}]
    write_deck $name [list $preset $skew] $stop
    set cycles [bbpd::cycle_figures [run_deck $name $stop] $vdd]
    set cycle [lindex $cycles 1]
    foreach key {error decision resolve} {
        if {![dict exists $cycle $key]} { error "run $name has no $key at the test edge" }
    }
    return $cycle
}

# Calibration: the port time error that a zero launching-edge skew gives
set calibration [probe calibrate 50 0]
set port_offset [expr {[dict get $calibration error] * 1e12}]
puts [format "source_to_port_ps = %.3f" $port_offset]

# Offset: bisection on the launching-edge skew, from both starting decisions. The bracket is the first
# of spans (ps either side of center) whose ends decide both ways, so a narrow first span saves probes
# and a wider one still finds an offset outside it. The bisection stops when the bracket is narrower
# than resolution (ps); it returns the flip point and the probe nearest to it.
proc bisect {preset center spans resolution} {
    global port_offset
    foreach span $spans {
        set low [expr {$center - $span - $port_offset}]
        set high [expr {$center + $span - $port_offset}]
        set low_cycle [probe bisect_low $preset $low]
        set high_cycle [probe bisect_high $preset $high]
        if {[dict get $low_cycle decision] == 1 && [dict get $high_cycle decision] == 0} break
        if {$span == [lindex $spans end]} {
            error "offset is outside $center +- $span ps: decisions [dict get $low_cycle decision] and [dict get $high_cycle decision]"
        }
    }
    set step 0
    while {[dict get $high_cycle error] - [dict get $low_cycle error] > $resolution * 1e-12} {
        set middle [expr {($low + $high) / 2.0}]
        set cycle [probe bisect_[incr step] $preset $middle]
        if {[dict get $cycle decision]} {
            set low $middle
            set low_cycle $cycle
        } else {
            set high $middle
            set high_cycle $cycle
        }
        if {$step > 20} { error "bisection did not converge" }
    }
    set offset [expr {([dict get $low_cycle error] + [dict get $high_cycle error]) / 2.0}]
    return [dict create offset [expr {$offset * 1e12}] cycle $high_cycle]
}

# Offset alone, for the loop benches' model. The hysteresis is under 0.02 ps at every corner, so one
# bisection after a late decision, to a bracket of 0.08 ps, puts the offset within 0.05 ps in 8 probes
# against the 17 of both.
if {$offset_only} {
    set found [bisect 50 0 {1 16} 0.08]
    puts [format "offset_ps = %.3f" [dict get $found offset]]
    puts [format "fb_skew_ps = %.2f" [expr {[dict get $found cycle fb_skew] * 1e12}]]
    exit 0
}

set offset_after_late [dict get [bisect 50 0 {2 16} 0.02] offset]
set offset_after_early [dict get [bisect -50 $offset_after_late {0.15 1} 0.02] offset]
set offset [expr {($offset_after_late + $offset_after_early) / 2.0}]
puts [format "offset_ps = %.3f" $offset]
puts [format "hysteresis_ps = %.3f" [expr {$offset_after_late - $offset_after_early}]]

# Sweep: alternating signs so that early_q toggles every cycle. The first cycle sets the starting
# state and a last far-late cycle gives the read edge of the final point.
set targets {}
foreach magnitude $magnitudes { lappend targets $magnitude [expr {-$magnitude}] }
set skews [list -50]
foreach target $targets { lappend skews [expr {$target - $port_offset}] }
lappend skews 50
set stop [expr {$first + ([llength $skews] - 1) * $period + 100}]
write_deck sweep $skews $stop
set cycles [lrange [bbpd::cycle_figures [run_deck sweep $stop] $vdd] 0 end-1]
if {[llength $cycles] != [llength $targets] + 1} { error "sweep shows [llength $cycles] reference cycles, expected [expr {[llength $targets] + 1}]" }
set verdict [bbpd::judge $cycles $vdd $setup]

puts [format "%8s %10s %9s %9s %5s %5s %11s %9s" target_ps error_ps skew_ps resolve_ps early read flop_ps slack_ps]
set k 0
foreach cycle $cycles {
    if {$k > 0} {
        set row [format %8s [lindex $targets [expr {$k - 1}]]]
        foreach {key scale form} {error 1e12 %10.3f fb_skew 1e12 %9.2f resolve 1e12 %9.2f decision 1 %5d read 1 %5d flop_delay 1e12 %11.2f slack 1e12 %9.1f} {
            if {[dict exists $cycle $key]} {
                append row " " [format $form [expr {[dict get $cycle $key] * $scale}]]
            } else {
                append row " " [format [regsub {\.\d+f|d} $form s] -]
            }
        }
        puts $row
    }
    incr k
}
foreach problem [dict get $verdict problems] { puts "problem: $problem" }

# figures
set resolve_small ""
foreach cycle [lrange $cycles 1 2] {
    set value [expr {[dict get $cycle resolve] * 1e12}]
    if {$resolve_small eq "" || $value > $resolve_small} { set resolve_small $value }
}
# latency_cycles needs right decisions as well; read_latency_cycles only that each decision is read once, one edge later
set fixed [dict get $verdict fixed]
set wrong [dict get $verdict wrong]
puts "latency_cycles = [expr {$fixed && $wrong == 0 ? 1 : -1}]"
puts "read_latency_cycles = [expr {$fixed ? 1 : -1}]"
puts "wrong_decisions = $wrong"

# least swept magnitude decided right in both signs, with every larger one
set min_resolved -1
foreach magnitude [lreverse $magnitudes] {
    set right 1
    foreach target [list $magnitude [expr {-$magnitude}]] {
        set cycle [lindex $cycles [expr {[lsearch -exact -real $targets $target] + 1}]]
        if {![dict exists $cycle decision] || [dict get $cycle decision] != ([dict get $cycle error] < 0)} { set right 0 }
    }
    if {!$right} break
    set min_resolved $magnitude
}
puts "min_resolved_ps = $min_resolved"
puts [format "resolve_small_ps = %.2f" $resolve_small]
puts [format "flop_delay_ps = %.2f" [expr {[dict get $verdict worst_flop_delay] * 1e12}]]
puts [format "read_slack_ns = %.3f" [expr {[dict get $verdict worst_slack] * 1e9}]]
puts [format "fb_skew_ps = %.2f" [expr {[dict get [lindex $cycles 1] fb_skew] * 1e12}]]
puts [format "rate_ns_per_cpu_min = %.2f" [expr {$simulated_ns / ($cpu_seconds / 60.0)}]]
puts [format "bench_cpu_min = %.3f" [expr {$cpu_seconds / 60.0}]]
