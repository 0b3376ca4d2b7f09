#!/usr/bin/env tclsh
# flow bench: sear_ctrl through the stock OpenROAD flow on asap7, then timed with each library set alone

namespace eval ::flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cpu_seconds 0.0

    # Power is taken in lock at N = 16, with clk_cnt at a quarter of 4 GHz, and the data inputs toggling
    # once in ten reference cycles; the registers' activity is propagated from there.
    variable activity 0.1
    variable lock_cnt_ps 1000
}

proc ::flow::figure {name value {format %.4g}} { puts "$name = [format $format $value]" }

proc ::flow::read_text {file} {
    if {![file isfile $file]} { error "missing file: $file" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Last value of a pattern with one number in a text; a text without it is an error
proc ::flow::last_number {text pattern what} {
    set values [regexp -all -inline -line $pattern $text]
    if {$values eq ""} { error "no $what" }
    set value [lindex $values end]
    if {![string is double -strict $value]} { error "$what reads '$value'" }
    return $value
}

# Violations left by detailed routing and by its antenna check, from the route step's log
proc ::flow::route_figures {text} {
    dict create \
        drc [last_number $text {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.} "violation count of detailed routing"] \
        antenna [last_number $text {\[INFO ANT-0002\] Found (\S+) net violations} "antenna check after routing"]
}

# Registers without a clock and endpoints without a constraint, from the lines that check_setup prints
# between the markers of scripts/flow_sta.tcl; it prints a count only where it is not zero
proc ::flow::constraint_figures {text} {
    set lines [split $text \n]
    set begin [lsearch -exact $lines "check_setup begin"]
    set done [lsearch -exact $lines "check_setup done"]
    if {$begin < 0 || $done < $begin} { error "the log has no check_setup result" }
    set figures [dict create unclocked 0 unconstrained 0]
    foreach line [lrange $lines $begin+1 $done-1] {
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^Warning: There (?:is|are) (\S+) unclocked register/latch pins?\.$} $line -> count]} {
            set key unclocked
        } elseif {[regexp {^Warning: There (?:is|are) (\S+) unconstrained endpoints?\.$} $line -> count]} {
            set key unconstrained
        } else {
            error "unparsed line in the check_setup result: $line"
        }
        if {![string is digit -strict $count]} { error "count of $key endpoints reads '$count'" }
        dict set figures $key [scan $count %d]
    }
    return $figures
}

# Slack in ps, area and the constraint check, from a timing log of scripts/flow_sta.tcl
proc ::flow::timing_figures {text} {
    dict merge [constraint_figures $text] [dict create \
        setup [last_number $text {^worst slack max (\S+)$} "setup slack"] \
        hold [last_number $text {^worst slack min (\S+)$} "hold slack"] \
        area [last_number $text {^Design area (\S+) um\^2} "design area"] \
        utilization [last_number $text {^Design area \S+ um\^2 (\S+)% utilization} "utilization"]]
}

# Total power in W from report_power
proc ::flow::power_figure {text} {
    last_number $text {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$} "total power"
}

# The slack rows from the slow and fast timing: the worst of the two, or none when a register is unclocked
# or an endpoint unconstrained at either, since those paths are then missing from the slack
proc ::flow::slack_rows {slow fast} {
    foreach corner {slow fast} {
        set figures [set $corner]
        if {[dict get $figures unclocked] > 0 || [dict get $figures unconstrained] > 0} {
            return {}
        }
    }
    dict create \
        setup_slack_ns [expr {min([dict get $slow setup], [dict get $fast setup]) / 1000.0}] \
        hold_slack_ns [expr {min([dict get $slow hold], [dict get $fast hold]) / 1000.0}]
}

# Runs a command under /usr/bin/time and adds its CPU seconds, its children's included; returns its exit
# status
proc ::flow::timed {log args} {
    variable cpu_seconds
    set times $log.cpu
    file delete -force $times
    set status [catch {exec /usr/bin/time -f {%U %S} -o $times {*}$args >& $log}]
    set used [string trim [read_text $times]]
    if {[llength $used] != 2 || ![string is double -strict [lindex $used 0]] || ![string is double -strict [lindex $used 1]]} {
        error "no CPU time in $times: $used"
    }
    set cpu_seconds [expr {$cpu_seconds + [lindex $used 0] + [lindex $used 1]}]
    return $status
}

proc ::flow::make_args {work} {
    variable root
    list -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root scripts flow.mk] SEAR_ROOT=$root WORK_HOME=$work
}

# One target of the flow's makefile, with its log in the work folder
proc ::flow::flow_step {work target} {
    set log [file join $work flow_$target.log]
    if {[timed $log make {*}[make_args $work] NUM_CORES=1 $target]} {
        set tail [lrange [split [string trim [read_text $log]] \n] end-15 end]
        error "the flow failed at $target, see $log:\n[join $tail \n]"
    }
}

# A variable of the flow's makefiles, the platform's included
proc ::flow::platform_value {work name} {
    set text [exec make -s {*}[make_args $work] print-$name]
    if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
        error "the flow's makefile gives no $name"
    }
    return [string trim $value]
}

# One run of scripts/flow_sta.tcl in openroad with one library set
proc ::flow::sta {work mode libs name odb} {
    variable root
    variable activity
    variable lock_cnt_ps
    array set ::env [list FLOW_ODB $odb FLOW_SDC [file join $root scripts flow.sdc] FLOW_LIBS $libs \
        FLOW_RCX [platform_value $work RCX_RULES] FLOW_MODE $mode FLOW_ACTIVITY $activity FLOW_CNT_PS $lock_cnt_ps]
    set log [file join $work sta_$name.log]
    if {[timed $log openroad -exit -no_splash [file join $root scripts flow_sta.tcl]]} {
        error "openroad failed on the $name run, see $log"
    }
    return [read_text $log]
}

proc ::flow::main {argv} {
    variable root
    variable cpu_seconds
    variable activity
    set work ""
    set image ""
    foreach {option value} $argv {
        switch -- $option {
            --work { set work [file normalize $value] }
            --image { set image [file normalize $value] }
            default { error "usage: flow.tcl ?--work DIR? ?--image FILE.png?" }
        }
    }
    if {$work eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
        } else {
            set work [file join $root build flow]
        }
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { error "$name is not set to a folder" }
    }
    foreach tool {make openroad /usr/bin/time} {
        if {[auto_execok $tool] eq ""} { error "missing tool: $tool" }
    }
    set results [file join $work results asap7 sear_ctrl base]
    set logs [file join $work logs asap7 sear_ctrl base]

    # synthesis
    file delete -force $work
    file mkdir $work
    set slow_libs [platform_value $work WC_NLDM_LIB_FILES]
    flow_step $work synth
    set synth [read_text [file join $work reports asap7 sear_ctrl base synth_stat.txt]]
    figure synth_cells [last_number $synth {^\s*(\d+)\s+[\d.]+\s+cells\s*$} "cell count in synth_stat.txt"] %d

    # constraints against the netlist
    set check [constraint_figures [sta $work check $slow_libs synth [file join $results 1_synth.odb]]]
    foreach key {unclocked unconstrained} {
        figure ${key}_synth [dict get $check $key] %d
    }
    if {[dict get $check unclocked] > 0 || [dict get $check unconstrained] > 0} {
        puts "# setup_slack_ns and hold_slack_ns are withheld and the layout is not run, since the SDC leaves\
            [dict get $check unclocked] register pins unclocked and [dict get $check unconstrained] endpoints\
            unconstrained in the synthesized netlist"
        figure bench_cpu_min [expr {$cpu_seconds / 60.0}] %.2f
        return
    }

    # placement, routing and the final report
    flow_step $work finish
    set odb [file join $results 6_final.odb]
    if {![file isfile $odb]} { error "the flow left no $odb" }
    figure flow_cpu_min [expr {$cpu_seconds / 60.0}] %.2f

    # routing
    set route [route_figures [read_text [file join $logs 5_2_route.log]]]
    figure drc_violations [dict get $route drc] %d
    figure antenna_violations [dict get $route antenna] %d
    figure route_violations [expr {[dict get $route drc] + [dict get $route antenna]}] %d

    # timing at each library set alone, with the wires extracted from the routed layout
    foreach {corner variable} {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES} {
        set timing($corner) [timing_figures [sta $work timing [platform_value $work $variable] $corner $odb]]
        foreach key {unclocked unconstrained} {
            figure ${key}_${corner} [dict get $timing($corner) $key] %d
        }
        figure setup_slack_${corner}_ns [expr {[dict get $timing($corner) setup] / 1000.0}] %.4f
        figure hold_slack_${corner}_ns [expr {[dict get $timing($corner) hold] / 1000.0}] %.4f
    }
    figure cell_area_um2 [dict get $timing(slow) area] %.1f
    figure utilization_pct [dict get $timing(slow) utilization] %.1f
    set rows [slack_rows $timing(slow) $timing(fast)]
    if {$rows eq ""} {
        puts "# setup_slack_ns and hold_slack_ns are not printed: registers are unclocked or endpoints unconstrained"
    }
    dict for {name value} $rows { figure $name $value %.4f }

    # power at the typical library
    set total [power_figure [sta $work power [platform_value $work TC_NLDM_LIB_FILES] typical $odb]]
    figure power_mw [expr {$total * 1e3}] %.4f
    figure power_activity $activity %.3g

    if {$image ne ""} {
        set python python3
        if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
        set log [file join $work image.log]
        if {[timed $log $python [file join $root scripts flow_image.py] [file join $results 6_final.gds] \
                [file join $::env(FLOW_HOME) platforms asap7 KLayout asap7.lyp] $image] || ![file isfile $image]} {
            error "no image written, see $log"
        }
    }
    figure bench_cpu_min [expr {$cpu_seconds / 60.0}] %.2f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::flow::main $argv
}
