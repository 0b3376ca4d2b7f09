# CPU minutes of each run of a sign-off, at the reference host's transistor rate, and the runs that a
# configuration makes

package require json

namespace eval ::cpu_table {
    # budgets a corner, CPU minutes at 1.4 simulated ns of the whole transistor deck a CPU minute; the block
    # benches share one budget
    variable reference_rate 1.4
    variable budgets {dco 8 phases 15 model 40 loop 75 step 88 blocks 15 logic 5 flow 20}
    variable total_budget 720
    # each fault's rerun, a corner
    variable fault_budget 10
    # the whole of CI, wall minutes at the reference rate
    variable ci_budget 100
    variable blocks {divider rss bbpd code_reg prescale tspc_window}
    # The paced transistor decks of these benches measure the host. The model bench's calibration runs at a
    # 1 ps step throughout and the detector bench's deck is small, so their rates are left out.
    variable paced {loop step}
    variable rate_names {rate_ns_per_cpu_min calibration_rate_ns_per_cpu_min}
    # The reference rate is that of the whole transistor deck of commit 26cb008, 1,467 devices. A transistor run
    # costs by the device, so a core of other size runs at the reference host at 1.4 times 1,467 over its count.
    variable reference_devices 1467
    # files that signoff writes into a run folder before the run starts
    variable start_files {cells.spice header.spice command.log.cmd run.log.cmd}
}

# Configuration reading

proc ::cpu_table::slurp {file} {
    if {![file readable $file]} { error "cannot read $file" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Tables of a TOML file, in order: a list of {header dict}, where the header is "" for the top level, the
# table's name or [[name]] for an entry of an array of tables. Python's tomllib reads the file, so a line that
# is not TOML fails.
proc ::cpu_table::tables {file} {
    if {![file readable $file]} { error "cannot read $file" }
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set reader {
import json, sys, tomllib
try:
    with open(sys.argv[1], "rb") as handle:
        data = tomllib.load(handle)
except tomllib.TOMLDecodeError as error:
    print(error)
    sys.exit(1)
def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(entry, dict) for entry in value)
tables = [["", {key: value for key, value in data.items()
                if not isinstance(value, dict) and not is_table_array(value)}]]
for key, value in data.items():
    if isinstance(value, dict):
        tables.append([key, value])
    elif is_table_array(value):
        tables.extend(["[[" + key + "]]", entry] for entry in value)
print(json.dumps(tables))
}
    if {[catch {exec $python -c $reader $file} text]} {
        error "$file is not TOML: [lindex [split [string trim $text] \n] 0]"
    }
    return [::json::json2dict $text]
}

# Tables of a configuration and of the files that it includes, paths taken from the project's root
proc ::cpu_table::configuration {config root} {
    set all {}
    set queue [list $config]
    set seen {}
    while {$queue ne ""} {
        set queue [lassign $queue file]
        set path [file normalize [file join $root $file]]
        if {$path in $seen} continue
        lappend seen $path
        set tables [tables $path]
        lappend all {*}$tables
        set top [lindex $tables 0 1]
        if {[dict exists $top include]} { lappend queue {*}[dict get $top include] }
    }
    return $all
}

# Runs that a sign-off of the configuration makes, as signoff plans them: every [[spec]] row whose figure
# names a [[bench]] runs that bench at each of the row's corners (all corners where it names none), once
# for each combination of its conditions and each sample. Rows of one bench share their runs.
proc ::cpu_table::runs {config {root .}} {
    set corners {}
    set benches {}
    set rows {}
    foreach entry [configuration $config $root] {
        lassign $entry header table
        switch -- $header {
            {[[corner]]} -
            {[[bench]]} {
                if {![dict exists $table name] || [dict get $table name] eq ""} { error "a $header entry has no name" }
                if {$header eq {[[corner]]}} {
                    lappend corners [dict get $table name]
                } else {
                    lappend benches [dict get $table name]
                }
            }
            {[[spec]]} { lappend rows $table }
        }
    }
    if {$corners eq ""} { error "$config has no corner" }
    if {$benches eq ""} { error "$config has no bench" }
    set runs {}
    foreach row $rows {
        set name [expr {[dict exists $row name] ? [dict get $row name] : "?"}]
        if {![dict exists $row figure]} continue
        if {![regexp {^(\w+)\.\w+$} [dict get $row figure] -> bench]} {
            error "the row $name has the figure '[dict get $row figure]', not BENCH.NAME"
        }
        if {$bench ni $benches} continue
        set where $corners
        if {[dict exists $row corners]} {
            set where [dict get $row corners]
            foreach corner $where {
                if {$corner ni $corners} { error "the row $name names the corner '$corner', which is not one of $corners" }
            }
        }
        set combinations {{}}
        if {[dict exists $row at]} {
            dict for {condition values} [dict get $row at] {
                set combinations [concat {*}[lmap combination $combinations {
                    lmap item $values {concat $combination [list $condition $item]}
                }]]
            }
        }
        set samples 1
        if {[dict exists $row samples]} {
            set samples [dict get $row samples]
            if {![string is integer -strict $samples] || $samples < 1} { error "the row $name has samples = '$samples'" }
        }
        foreach corner $where {
            foreach combination $combinations {
                for {set sample 1} {$sample <= $samples} {incr sample} {
                    dict set runs [list $bench $corner [lsort -stride 2 $combination] $sample] 1
                }
            }
        }
    }
    if {[dict size $runs] == 0} { error "$config makes no bench run" }
    return [lmap run [dict keys $runs] {lrange $run 0 1}]
}

# Jobs for signoff run, one a run, so that every run starts at once
proc ::cpu_table::jobs {config {root .}} {
    return [llength [runs $config $root]]
}

# Run folders

proc ::cpu_table::read_log {folder} {
    foreach name {command.log run.log} {
        set log [file join $folder $name]
        if {[file exists $log]} { return [slurp $log] }
    }
    return ""
}

# Figure printed as "name = value"; an empty string when the log lacks it, an error when it is garbled
proc ::cpu_table::printed {text name} {
    if {![regexp -line "^$name = (.*)\$" $text -> value]} { return "" }
    set value [string trim $value]
    if {![string is double -strict $value] || $value <= 0} { error "$name reads '$value'" }
    return $value
}

# Regular files of a folder and its subfolders; links are left out, since they carry their target's time
proc ::cpu_table::files {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file type $path] eq "link"} continue
        if {[file isdirectory $path]} {
            lappend found {*}[files $path]
        } elseif {[file isfile $path]} {
            lappend found $path
        }
    }
    return $found
}

# Seconds at which a run started and ended: the first file that signoff writes into the run folder, and the
# last file written there. A file copied in keeps its source's time, so the start is read from signoff's
# own files alone.
proc ::cpu_table::times {folder} {
    variable start_files
    set starts {}
    foreach name $start_files {
        set path [file join $folder $name]
        if {[file isfile $path]} { lappend starts [file mtime $path] }
    }
    if {$starts eq ""} { error "$folder holds none of [join $start_files {, }], so its start is unknown" }
    set start [tcl::mathfunc::min {*}$starts]
    set end [tcl::mathfunc::max {*}[lmap file [files $folder] {file mtime $file}]]
    return [list $start $end]
}

# CPU minutes that a run printed itself, or else its wall minutes
proc ::cpu_table::run_minutes {folder start end} {
    set text [read_log $folder]
    foreach name {bench_cpu_min bench_minutes} {
        set minutes [printed $text $name]
        if {$minutes ne ""} { return [list $minutes cpu] }
    }
    return [list [expr {($end - $start) / 60.0}] wall]
}

# Both rates of the whole transistor deck that a paced run printed; a rate it lacks fails
proc ::cpu_table::deck_rates {folder} {
    variable rate_names
    set text [read_log $folder]
    set rates {}
    foreach name $rate_names {
        set rate [printed $text $name]
        if {$rate eq ""} {
            error "[file tail [file dirname $folder]] [file tail $folder] printed no $name, so the host's rate is unknown"
        }
        lappend rates $rate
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

# Transistor-deck seconds that a run printed: the calibration in place and the loop's own run
proc ::cpu_table::deck_seconds {folder} {
    set text [read_log $folder]
    set seconds 0.0
    foreach name {calibration_cpu_s transistor_cpu_s} {
        set value [printed $text $name]
        if {$value ne ""} { set seconds [expr {$seconds + $value}] }
    }
    return $seconds
}

# Runs of a spec folder (BENCH/CORNER below it), each a dict; fault names the fault that made them, if any
proc ::cpu_table::spec_runs {spec_dir {fault ""}} {
    set runs {}
    foreach bench_folder [lsort [glob -nocomplain -directory $spec_dir -type d *]] {
        set bench [file tail $bench_folder]
        foreach corner_folder [lsort [glob -nocomplain -directory $bench_folder -type d *]] {
            lassign [times $corner_folder] start end
            lassign [run_minutes $corner_folder $start $end] minutes kind
            lappend runs [dict create bench $bench corner [file tail $corner_folder] minutes $minutes kind $kind \
                start $start end $end folder $corner_folder fault $fault deck_s [deck_seconds $corner_folder]]
        }
    }
    return $runs
}

# Reruns of the faults: FAULT/run/spec/BENCH/CORNER below the faults folder. A fault that left no run
# folder (a build that failed, or a check that needs none) is listed with no runs.
proc ::cpu_table::fault_runs {faults_dir} {
    if {![file isdirectory $faults_dir]} { error "no faults folder $faults_dir" }
    set runs {}
    set names {}
    foreach fault_folder [lsort [glob -nocomplain -directory $faults_dir -type d *]] {
        set name [file tail $fault_folder]
        lappend names $name
        lappend runs {*}[spec_runs [file join $fault_folder run spec] $name]
    }
    if {$names eq ""} { error "no fault folders in $faults_dir" }
    return [list $runs $names]
}

# Table of a sign-off's spec folder, and of its faults' reruns when a faults folder is given. Every run
# converts by one host factor, the median of the rates that the paced runs printed over the reference host's
# rate for a core of the given devices. Runs are timed from the start of the first.
proc ::cpu_table::report {spec_dir {faults_dir ""} {devices ""}} {
    variable reference_rate
    variable reference_devices
    variable budgets
    variable total_budget
    variable fault_budget
    variable blocks
    variable paced

    set runs [spec_runs $spec_dir]
    if {$runs eq ""} { error "no run folders in $spec_dir" }
    if {$devices eq ""} { set devices $reference_devices }
    if {![string is integer -strict $devices] || $devices <= 0} { error "the core's device count is not positive: $devices" }
    set rates {}
    foreach run $runs {
        if {[dict get $run bench] in $paced} { lappend rates {*}[deck_rates [dict get $run folder]] }
    }
    set faulted {}
    set fault_names {}
    if {$faults_dir ne ""} { lassign [fault_runs $faults_dir] faulted fault_names }
    if {$rates eq ""} { error "no [join $paced { or }] run in $spec_dir, so the host's rate is unknown" }
    set host_rate [median $rates]
    set host_reference [expr {$reference_rate * $reference_devices / double($devices)}]
    set factor [expr {$host_rate / $host_reference}]

    set first [tcl::mathfunc::min {*}[lmap run [concat $runs $faulted] {dict get $run start}]]
    set last [tcl::mathfunc::max {*}[lmap run $runs {dict get $run end}]]
    set total 0.0
    set total_reference 0.0
    set longest {0.0 {}}
    set ended_last {}
    set sums {}
    set lines [list [format "  %-36s %8s %8s %7s %7s  %s" run "CPU min" "at $reference_rate" start end budget]]
    foreach run $runs {
        dict with run {
            set reference [expr {$minutes * $factor}]
            set total [expr {$total + $minutes}]
            set total_reference [expr {$total_reference + $reference}]
            if {$reference > [lindex $longest 0]} { set longest [list $reference "$bench $corner"] }
            if {$end == $last && $ended_last eq ""} { set ended_last "$bench $corner" }
            set group [expr {$bench in $blocks ? "blocks" : $bench}]
            dict lappend sums "$group $corner" $reference
            if {$group eq "blocks"} {
                set budget "with the blocks"
            } elseif {[dict exists $budgets $group]} {
                set budget [dict get $budgets $group]
                if {$reference > $budget} { append budget ", over" }
            } else {
                set budget "none"
            }
            lappend lines [format "  %-36s %7.1f%s %8.1f %7.1f %7.1f  %s" "$bench $corner" $minutes \
                [expr {$kind eq "wall" ? "w" : " "}] $reference [expr {($start - $first) / 60.0}] \
                [expr {($end - $first) / 60.0}] $budget]
        }
    }
    foreach key [lsort [dict keys $sums "blocks *"]] {
        set sum [tcl::mathop::+ {*}[dict get $sums $key]]
        set budget [dict get $budgets blocks]
        lappend lines [format "  %-36s %8s %8.1f %7s %7s  %s%s" "$key together" "" $sum "" "" $budget \
            [expr {$sum > $budget ? ", over" : ""}]]
    }
    set deck_reference [expr {[tcl::mathop::+ 0.0 {*}[lmap run $runs {dict get $run deck_s}]] / 60.0 * $factor}]

    # faults, each rerun against its own budget
    set fault_total 0.0
    set fault_reference 0.0
    set fault_last $last
    if {$faults_dir ne ""} {
        lappend lines "  faults, each rerun:"
        foreach name $fault_names {
            set these [lmap run $faulted {expr {[dict get $run fault] eq $name ? $run : [continue]}}]
            if {$these eq ""} {
                lappend lines [format "  %-36s %s" $name "no bench rerun"]
                continue
            }
            foreach run $these {
                dict with run {
                    set reference [expr {$minutes * $factor}]
                    set fault_total [expr {$fault_total + $minutes}]
                    set fault_reference [expr {$fault_reference + $reference}]
                    set fault_last [expr {max($fault_last, $end)}]
                    lappend lines [format "  %-36s %7.1f%s %8.1f %7.1f %7.1f  %s%s" "$name: $bench $corner" $minutes \
                        [expr {$kind eq "wall" ? "w" : " "}] $reference [expr {($start - $first) / 60.0}] \
                        [expr {($end - $first) / 60.0}] $fault_budget [expr {$reference > $fault_budget ? ", over" : ""}]]
                }
            }
        }
    }

    set span [expr {($last - $first) / 60.0}]
    lappend lines [format "  host: the whole transistor deck of %d devices ran at %.2f ns a CPU minute (median of the loop\
        and step runs' rates), %.2f times the %.2f it runs at on the reference host, where the %d devices of\
        26cb008 ran at %.1f" $devices $host_rate $factor $host_reference $reference_devices $reference_rate]
    lappend lines [format "  all runs: %.0f CPU minutes, %.0f at %.1f ns a CPU minute (budget %d%s); longest run %s, %.1f" \
        $total $total_reference $reference_rate $total_budget [expr {$total_reference > $total_budget ? ", over" : ""}] \
        [lindex $longest 1] [lindex $longest 0]]
    lappend lines [format "  runs: %.1f wall minutes from the first start to the end of %s, about %.0f at %.1f ns a CPU minute" \
        $span $ended_last [expr {$span * $factor}] $reference_rate]
    set fault_span [expr {($fault_last - $last) / 60.0}]
    if {$faults_dir ne ""} {
        lappend lines [format "  faults: %.0f CPU minutes, %.0f at %.1f; %.1f wall minutes after the runs, about %.0f at %.1f" \
            $fault_total $fault_reference $reference_rate $fault_span [expr {$fault_span * $factor}] $reference_rate]
    }
    return [dict create lines $lines host_rate $host_rate host_reference $host_reference factor $factor total $total total_reference $total_reference \
        longest $longest span $span ended_last $ended_last runs $runs first $first faults $faulted \
        fault_total $fault_total fault_reference $fault_reference fault_span $fault_span deck_reference $deck_reference]
}

# Devices (instances named N or M) of a subcircuit and everything it instantiates, from the SPICE files
# given; a subcircuit that is instantiated and defined nowhere fails
proc ::cpu_table::devices {top files} {
    set bodies {}
    foreach file $files {
        set current ""
        foreach line [split [slurp $file] \n] {
            set tokens [regexp -all -inline {\S+} [string tolower $line]]
            if {$tokens eq "" || [string index [lindex $tokens 0] 0] in {* +}} continue
            switch -glob -- [lindex $tokens 0] {
                .subckt { set current [lindex $tokens 1]; dict set bodies $current {devices 0 cells {}} }
                .ends { set current "" }
                n* - m* { if {$current ne ""} { dict with bodies $current { incr devices } } }
                x* {
                    if {$current eq ""} continue
                    set cell [lindex [lmap token [lrange $tokens 1 end] {expr {[string match *=* $token] ? [continue] : $token}}] end]
                    dict with bodies $current { lappend cells $cell }
                }
            }
        }
    }
    return [count_devices $bodies [string tolower $top] {}]
}

proc ::cpu_table::count_devices {bodies cell path} {
    if {![dict exists $bodies $cell]} { error "no subcircuit $cell below [join $path { > }]" }
    if {$cell in $path} { error "subcircuit $cell instantiates itself" }
    set total [dict get $bodies $cell devices]
    foreach child [dict get $bodies $cell cells] {
        incr total [count_devices $bodies $child [concat $path $cell]]
    }
    return $total
}

# tclsh scripts/cpu_table.tcl jobs CONFIG prints the jobs that signoff run needs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "jobs"} {
        puts stderr "usage: tclsh scripts/cpu_table.tcl jobs CONFIG"
        exit 2
    }
    if {[catch {::cpu_table::jobs [lindex $argv 1]} count]} {
        puts stderr "the runs of [lindex $argv 1] cannot be counted: $count"
        exit 1
    }
    puts $count
}
