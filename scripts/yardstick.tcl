# Host yardstick: a fixed deck of kit inverters, whose rate tells how fast a host runs the transistor decks
# whatever the design's own deck holds

namespace eval ::yardstick {
    variable rings 8
    variable stages 101
    variable stop 1e-9
    variable step 2e-12
}

proc ::yardstick::deck {models} {
    variable rings
    variable stages
    variable stop
    variable step
    set lines [list "* host yardstick: $rings rings of $stages kit inverters, [format %g [expr {$step * 1e12}]] ps steps" \
        ".include $models" \
        ".subckt stage a y vdd vss" \
        "Np y a vdd vdd pmos_lvt l=20n nfin=2" \
        "Nn y a vss vss nmos_lvt l=20n nfin=2" \
        "Cw y vss 0.3f" \
        ".ends" \
        "vsupply vdd 0 0.7"]
    set conditions {}
    for {set ring 0} {$ring < $rings} {incr ring} {
        for {set k 0} {$k < $stages} {incr k} {
            lappend lines "x${ring}_$k n${ring}_$k n${ring}_[expr {($k + 1) % $stages}] vdd 0 stage"
            lappend conditions "v(n${ring}_$k)=[expr {($k + $ring) % 2 ? 0.7 : 0}]"
        }
    }
    lappend lines ".ic [join $conditions]" ".options method=trap" ".control" \
        "tran 1p [format %g $stop] 0 [format %g $step] uic" \
        "let stop_short_ps = ([format %g $stop] - time\[length(time) - 1\]) * 1e12" \
        {echo "stop_short_ps = $&stop_short_ps"} ".endc" ".end"
    return "[join $lines \n]\n"
}

# Simulated ns a CPU minute, from the run's CPU seconds; a run that stopped short of its stop time fails
proc ::yardstick::rate {log cpu_seconds} {
    variable stop
    if {![regexp {stop_short_ps = ([-+0-9.eE]+)} $log -> short] || abs($short) > 0.01} {
        error "the yardstick run did not reach its stop time"
    }
    if {![string is double -strict $cpu_seconds] || $cpu_seconds <= 0} {
        error "the yardstick run's CPU time is not positive: $cpu_seconds"
    }
    return [expr {$stop * 1e9 / ($cpu_seconds / 60.0)}]
}
