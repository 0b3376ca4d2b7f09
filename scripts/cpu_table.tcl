# CPU minutes of each bench of a sign-off run, and the same at the reference host's transistor rate

namespace eval ::cpu_table {
    # budgets a corner, CPU minutes at 1.4 simulated ns of the whole transistor deck a CPU minute; the block
    # benches share one budget
    variable reference_rate 1.4
    variable budgets {dco 8 phases 15 model 40 loop 75 step 90 blocks 15 logic 5 flow 20}
    variable blocks {divider rss bbpd code_reg prescale tspc_window}
}

proc ::cpu_table::read_log {folder} {
    set log [file join $folder command.log]
    if {![file exists $log]} { return "" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# Figure printed as "name = value"; an empty string when the log lacks it, an error when it is garbled
proc ::cpu_table::printed {text name} {
    if {![regexp -line "^$name = (.*)\$" $text -> value]} { return "" }
    set value [string trim $value]
    if {![string is double -strict $value] || $value <= 0} { error "$name reads '$value'" }
    return $value
}

# CPU minutes a bench prints itself, or else the minutes between its run folder's first and last file
proc ::cpu_table::bench_minutes {folder} {
    set text [read_log $folder]
    foreach name {bench_cpu_min bench_minutes} {
        set minutes [printed $text $name]
        if {$minutes ne ""} { return [list $minutes cpu] }
    }
    set files [glob -nocomplain -directory $folder -type f *]
    if {$files eq ""} { return "" }
    set first [tcl::mathfunc::min {*}[lmap file $files {file mtime $file}]]
    set last $first
    foreach file [glob -nocomplain -directory $folder -type f *.log] {
        set last [expr {max($last, [file mtime $file])}]
    }
    return [list [expr {($last - $first) / 60.0}] wall]
}

# Rates of the whole transistor deck that a bench printed: the loop run's and the calibration's. The detector
# bench prints a rate too, of its own small deck, which says nothing of the whole one.
proc ::cpu_table::deck_rates {folder} {
    set text [read_log $folder]
    set rates {}
    foreach name {rate_ns_per_cpu_min calibration_rate_ns_per_cpu_min} {
        if {$name eq "rate_ns_per_cpu_min" && [file tail [file dirname $folder]] ni {loop step}} continue
        set rate [printed $text $name]
        if {$rate ne ""} { lappend rates $rate }
    }
    return $rates
}

proc ::cpu_table::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Table of a sign-off's spec folder. Each bench's minutes convert by its own whole-deck rate, or else by the
# median of the rates printed in the run; a run that printed none cannot be converted and fails.
proc ::cpu_table::report {spec_dir} {
    variable reference_rate
    variable budgets
    variable blocks
    set rows {}
    set all_rates {}
    foreach bench_folder [lsort [glob -nocomplain -directory $spec_dir -type d *]] {
        foreach corner_folder [lsort [glob -nocomplain -directory $bench_folder -type d *]] {
            set measured [bench_minutes $corner_folder]
            if {$measured eq ""} continue
            set rates [deck_rates $corner_folder]
            lappend all_rates {*}$rates
            lappend rows [list [file tail $bench_folder] [file tail $corner_folder] {*}$measured $rates]
        }
    }
    if {$rows eq ""} { error "no bench folders in $spec_dir" }
    if {$all_rates eq ""} { error "no bench printed the whole transistor deck's rate, so the minutes cannot be converted" }
    set host_rate [median $all_rates]

    set lines {}
    set total 0.0
    set total_reference 0.0
    set longest {0.0 {}}
    set groups {}
    foreach row $rows {
        lassign $row bench corner minutes kind rates
        set rate [expr {$rates eq "" ? $host_rate : [median $rates]}]
        set reference [expr {$minutes * $rate / $reference_rate}]
        set total [expr {$total + $minutes}]
        set total_reference [expr {$total_reference + $reference}]
        if {$reference > [lindex $longest 0]} { set longest [list $reference "$bench $corner"] }
        set group [expr {$bench in $blocks ? "blocks" : $bench}]
        dict lappend groups "$group $corner" $reference
        dict lappend groups "$group cells" [format "%s %s %.1f%s (%.1f)" $bench $corner $minutes \
            [expr {$kind eq "wall" ? "w" : ""}] $reference]
    }
    foreach group [lsort -unique [lmap row $rows {
        set bench [lindex $row 0]
        expr {$bench in $blocks ? "blocks" : $bench}
    }]] {
        set budget [expr {[dict exists $budgets $group] ? [dict get $budgets $group] : ""}]
        set over {}
        foreach corner [lsort -unique [lmap row $rows {lindex $row 1}]] {
            if {![dict exists $groups "$group $corner"] || $budget eq ""} continue
            set sum [tcl::mathop::+ {*}[dict get $groups "$group $corner"]]
            if {$sum > $budget} { lappend over [format "%s %.1f" $corner $sum] }
        }
        set status [expr {$budget eq "" ? "no budget" : ($over eq "" ? "budget $budget" : "budget $budget, over at [join $over {, }]")}]
        lappend lines [format "  %-8s %s; %s" $group [join [dict get $groups "$group cells"] ", "] $status]
    }
    return [dict create lines $lines host_rate $host_rate total $total total_reference $total_reference \
        longest $longest]
}
