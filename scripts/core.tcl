# Transistor loop deck: the analog core on transistors, the logic as RTL under d_cosim.

namespace eval ::core {
    variable blocks {dco divider prescale bbpd rss_chain code_reg sear_analog}
    variable code_lines {pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2
        row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither}
}

# Instances of tspc_dff, code_dff or code_latch in a block file: list of {instance qb_net cell}
proc ::core::flops {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $tokens 0] 0] ne "x"} continue
        set cell [lindex $tokens end]
        switch -- $cell {
            tspc_dff - code_dff { lappend found [list [lindex $tokens 0] [lindex $tokens 4] $cell] }
            code_latch { lappend found [list [lindex $tokens 0] [lindex $tokens 5] $cell] }
        }
    }
    return $found
}

# Nets of a leaf cell as netlisted into build/netlist, for the start conditions' node names
proc ::core::cell_nets {root cell} {
    set file [file join $root build netlist $cell.spice]
    if {![file exists $file]} { error "no netlist of $cell in build/netlist; run make netlist" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set nets {}
    foreach line [split [string tolower $text] \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {$tokens eq "" || [string match {[*.]*} [lindex $tokens 0]]} continue
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] < 0} { lappend nets $token }
        }
    }
    return [lsort -unique $nets]
}

# Initial conditions for every flop of the core. A TSPC flop has no DC solution while its clock
# is low, so each starts with b precharged and its state on qb, and the run uses uic. A code latch
# starts with store at its bit and qb at the complement, which its feedback then holds.
proc ::core::flop_conditions {root code_bits level} {
    variable code_lines
    if {[llength $code_bits] != [llength $code_lines]} {
        error "[llength $code_bits] code bits for [llength $code_lines] code lines"
    }
    set instances {divider xdiv prescale xpre bbpd xpd rss_chain xrss code_reg xreg}
    set inner {tspc_dff {b a} code_dff {b qk} code_latch {store}}
    dict for {cell nodes} $inner {
        set nets [cell_nets $root $cell]
        foreach node $nodes {
            if {$node ni $nets} { error "$cell has no node $node to start from" }
        }
    }
    set conditions {}
    foreach {block instance} $instances {
        set flops [flops [file join $root spice $block.spice]]
        if {$flops eq ""} { error "no flop found in spice/$block.spice" }
        set bits_found {}
        foreach flop $flops {
            lassign $flop name qb cell
            set value 0
            if {$block eq "code_reg"} {
                if {![regexp {^q_b(\d+)$} $qb -> bit] || $bit >= [llength $code_bits]} {
                    error "code_reg flop $name has qb on $qb"
                }
                if {$bit in $bits_found} { error "code_reg holds bit $bit twice" }
                lappend bits_found $bit
                set value [lindex $code_bits $bit]
            }
            set qb_level [expr {$value ? 0 : $level}]
            if {$cell eq "code_latch"} {
                lappend conditions "v(xcore.$instance.$name.store)=[expr {$level - $qb_level}] v(xcore.$instance.$qb)=$qb_level"
                continue
            }
            set condition "v(xcore.$instance.$name.b)=$level v(xcore.$instance.$qb)=$qb_level"
            # the code flops' keeper inverter must agree with qb, or the keeper fights the state
            if {$cell eq "code_dff"} { append condition " v(xcore.$instance.$name.qk)=[expr {$level - $qb_level}]" }
            # the detector's flop runs on the inverted reference, high at the start, where a floats
            if {$block eq "bbpd"} { append condition " v(xcore.$instance.$name.a)=$level" }
            lappend conditions $condition
        }
        if {$block eq "code_reg" && [llength $bits_found] != [llength $code_bits]} {
            error "spice/code_reg.spice holds [llength $bits_found] of the [llength $code_bits] code bits in flops or latches it knows"
        }
    }
    return $conditions
}

# settings: header netlist root vdd tstop tstep maxstep tref ref_delay dco_en_at release_at n
#           vvp preset_file state_file wave_file held_stop held_file start_file ?ref_step ref_step_edge?
#           ?probes? ?flips?; probes are more core nodes to write, and each of flips, {line from to at},
#           drives one code line from the bench instead of the logic, moving it from bit from to bit to at
#           time at; phase is held or run
proc ::core::deck {settings {phase run}} {
    variable blocks
    variable code_lines
    dict with settings {}
    set level [expr {$vdd}]
    set lines {}
    lappend lines "SEAR transistor loop, N = $n"
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    foreach block $blocks {
        lappend lines ".include $root/spice/$block.spice"
    }
    lappend lines ""
    lappend lines "* stimulus buffer, kit devices, about 20 ps edges"
    lappend lines ".subckt bench_buf in out vdd vss"
    lappend lines "Np1 mid in vdd vdd pmos_rvt l=20n nfin=4"
    lappend lines "Nn1 mid in vss vss nmos_rvt l=20n nfin=3"
    lappend lines "Np2 out mid vdd vdd pmos_rvt l=20n nfin=8"
    lappend lines "Nn2 out mid vss vss nmos_rvt l=20n nfin=6"
    lappend lines ".ends bench_buf"
    lappend lines ""
    lappend lines "* supplies: the core alone on vdd, so its current is the analog power"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vbench vbench 0 {vdd}"
    lappend lines ""
    lappend lines "* reference through a source resistance and a buffer"
    # A behavioural source with smooth edges. A source corner is a breakpoint, after which ngspice restarts
    # with first-order steps of a tenth of a ps, and runs at 2 and 4 ps stopped right there at every corner.
    set high [expr {$tref / 2.0}]
    set step_params ""
    if {[info exists ref_step] && $ref_step != 0} {
        # edges from number ref_step_edge on come ref_step later, through a 1 ns raised-cosine ramp that
        # starts 0.6 of a period after the edge before, so no edge falls inside it
        set step_at [expr {$ref_delay + ($ref_step_edge - 0.4) * $tref}]
        set step_params " step_size=[format %.6g $ref_step] step_at=[format %.12g $step_at] step_ramp=1n"
    }
    lappend lines ".model reference refclk fref=[format %.12g [expr {1.0 / $tref}]]\
        tfirst=[format %.12g [expr {$ref_delay + 7.5e-12}]] trise=12p step_before=1p step_past=1p$step_params"
    lappend lines "Nref ref_src vbench 0 reference"
    lappend lines "rref ref_src ref_drive 200"
    # The input wire's 10 fF. Without it the 200 ohm node's time constant is 20 fs, and trap integration
    # leaves it ringing at 4 ps steps until Newton fails there.
    lappend lines "cref ref_drive 0 10f"
    lappend lines "xrefdrv ref_drive ref_in vbench 0 bench_buf"
    lappend lines ""
    lappend lines "* oscillator start"
    lappend lines "ven en_src 0 pwl(0 0 $dco_en_at 0 [format %.6g [expr {$dco_en_at + 15e-12}]] {vdd})"
    lappend lines "ren en_src en_drive 200"
    lappend lines "cen en_drive 0 10f"
    lappend lines "xendrv en_drive dco_en vbench 0 bench_buf"
    lappend lines ""
    lappend lines "* logic: reset released, start file written while preset is high"
    lappend lines "vrst rst_src 0 {vdd}"
    lappend lines "vpreset preset_src 0 pwl(0 {vdd} [format %.12g $release_at] {vdd} [format %.12g [expr {$release_at + 20e-12}]] 0)"
    lappend lines "abridge_in \[clk_ref rst_src upd_clk early_q clk_cnt preset_src boot_src\]"
    lappend lines "+ \[d_ref d_rst_n d_upd_clk d_early_q d_clk_cnt d_preset d_boot\] to_digital"
    lappend lines ".model to_digital adc_bridge in_low=[expr {$level / 2}] in_high=[expr {$level / 2}] rise_delay=1p fall_delay=1p"
    # The register writes of the start file take nine clk_ref edges. Twelve boot pulses give them
    # before the first reference edge, so the run needs no reference cycles spent on them.
    lappend lines "vboot boot_src 0 pwl([::model::pulse_train 12 20 30 12])"
    lappend lines ".model merge d_or rise_delay=1p fall_delay=1p"
    lappend lines "aclock \[d_ref d_boot\] d_clk_ref merge"
    set driven [concat $code_lines {sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7} {restart p4 s0 s1}]
    set digital_out [lmap line $driven {string cat logic_ $line}]
    lappend lines "alogic \[d_clk_ref d_rst_n d_upd_clk d_early_q d_clk_cnt d_preset\]"
    lappend lines "+ \[[lrange $digital_out 0 33] logic_dco_en [lrange $digital_out 34 end] logic_lock logic_cal_fail\]"
    lappend lines "+ sear_logic"
    lappend lines ".model sear_logic d_cosim simulation=\"ivlng\" delay=50e-12"
    lappend lines "+ sim_args=\[\"$vvp\" \"+preset_file+$preset_file\" \"+state_file+$state_file\"\]"
    lappend lines ""
    # The bridges drive the complement into one kit inverter each, the output stage of an x2 cell,
    # so the core sees a cell's source impedance and edges.
    lappend lines "* logic outputs through cell output stages, logic inputs loading cell input pins"
    lappend lines ".subckt cell_out in out vdd vss"
    lappend lines "Np out in vdd vdd pmos_lvt l=20n nfin=3"
    lappend lines "Nn out in vss vss nmos_lvt l=20n nfin=2"
    lappend lines ".ends cell_out"
    lappend lines ".subckt cell_in in vdd vss"
    lappend lines "Np out in vdd vdd pmos_lvt l=20n nfin=2"
    lappend lines "Nn out in vss vss nmos_lvt l=20n nfin=2"
    lappend lines "Cout out vss 1f"
    lappend lines ".ends cell_in"
    lappend lines "abridge_out \[$digital_out\]"
    lappend lines "+ \[[lmap line $driven {string cat $line _b}]\] to_complement"
    lappend lines ".model to_complement dac_bridge out_low=$level out_high=0 out_undef=[expr {$level / 2}] input_load=1f t_rise=15p t_fall=15p"
    set flipped {}
    if {![info exists flips]} { set flips {} }
    foreach flip $flips {
        lassign $flip line from to at
        if {$line ni $code_lines} { error "core: no code line $line to flip" }
        if {$line in $flipped} { error "core: code line $line flipped twice" }
        lappend flipped $line
        set before [expr {$from ? 0 : $level}]
        set after [expr {$to ? 0 : $level}]
        lappend lines "vflip_$line flip_$line 0 pwl(0 $before [format %.12g $at] $before            [format %.12g [expr {$at + 15e-12}]] $after)"
        # the logic's own drive of the line, left without its cell, keeps a cell input's load
        lappend lines "cflip_logic_$line ${line}_b 0 1f"
    }
    foreach line $driven {
        set net [expr {$line in $code_lines ? "d_$line" : $line}]
        set input [expr {$line in $flipped ? "flip_$line" : "${line}_b"}]
        lappend lines "xdrive_$line $input $net vbench 0 cell_out"
    }
    foreach net {clk_ref upd_clk early_q clk_cnt} {
        lappend lines "xload_$net $net vbench 0 cell_in"
    }
    lappend lines ""
    lappend lines "* analog core"
    set code_inputs [lmap line $code_lines {string cat d_ $line}]
    lappend lines "xcore ref_in dco_en restart p4 s0 s1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 $code_inputs"
    lappend lines "+ clk_ref early_q upd_clk clk_cnt clk_out0 clk_out1 clk_out2 clk_out3 fb c0 vdd 0 sear_analog"
    lappend lines ""
    # The held run powers up from the set flop states with gear, which damps the first picoseconds of a
    # thousand devices switching on at once; trap stops there at the fast corner. The main run starts
    # from the held run's core node voltages.
    if {$phase eq "held"} {
        lappend lines "* every TSPC flop starts precharged and holding; the code registers hold the handed-over code"
        foreach condition [flop_conditions $root $code_bits $level] { lappend lines ".ic $condition" }
        # The RSS mux's NAND and the code registers' clock tree start idle, and the code lines at their
        # bits. From 0 V the NAND output rises first, and at the slow corner that pulse clocked the code
        # flops while the logic's lines were still low, so the DCO ran at code 0 for the first 4 ns.
        lappend lines ".ic v(xcore.xmux.low_b)=$level v(xcore.xmux.high_b)=$level v(xcore.rm_clk)=0"
        lappend lines ".ic v(xcore.xreg.clock_b)=$level [join [lmap k {0 1 2 3} {format v(xcore.xreg.clock%d)=0 $k}]]"
        foreach line $code_lines bit $code_bits {
            lappend lines ".ic v(xcore.$line)=[expr {$bit ? $level : 0}]"
        }
        lappend lines ""
        lappend lines ".options method=gear"
        lappend lines ".control"
        lappend lines "tran $tstep $held_stop 0 $maxstep uic"
        lappend lines "let stop_time = time\[length(time) - 1\]"
        lappend lines "let stop_short_ps = ($held_stop - stop_time) * 1e12"
        lappend lines "echo \"stop_short_ps = \$&stop_short_ps\""
        lappend lines "wrnodev $held_file"
        lappend lines ".endc"
        lappend lines ".end"
        return [join $lines \n]\n
    }
    lappend lines "* the core as the held run left it"
    lappend lines ".include $start_file"
    lappend lines ""
    # The detector's devices have no voltage limiting, and ngspice restarts a failed step of an OSDI device
    # from the failed iterate, so one Newton step that diverges through the StrongARM's regeneration stops
    # the run. Steps of 1 ps from 20 ps ahead of each reference edge to 400 ps past it, through the
    # regeneration and the precharge, avoid that. The code updates at the first RSS copies fall in the
    # window past the rising edge too, and shorter windows moved the step bench's figure
    # (doc/notes/loop-update-step.md).
    lappend lines "* time steps around the reference edges"
    lappend lines ".model pacing step_pacer tfirst=$ref_delay period=$tref offset=[format %.6g $high]\
        before=20p after=400p step_in=1p step_out=$maxstep"
    lappend lines "Npace pace pacing"
    lappend lines ""
    lappend lines ".options method=trap"
    set extra [lmap node [expr {[info exists probes] ? $probes : {}}] {format v(%s) $node}]
    lappend lines ".save v(clk_out0) v(fb) v(clk_ref) v(early_q) v(upd_clk) i(vdd) v(xcore.xrss.ck) [join $extra]"
    lappend lines ".control"
    lappend lines "tran $tstep $tstop 0 $maxstep uic"
    lappend lines "let stop_time = time\[length(time) - 1\]"
    lappend lines "let stop_short_ps = ($tstop - stop_time) * 1e12"
    lappend lines "echo \"stop_short_ps = \$&stop_short_ps\""
    lappend lines "wrdata $wave_file v(clk_out0) v(fb) v(clk_ref) i(vdd) v(xcore.xrss.ck) [join $extra]"
    lappend lines "rusage time"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Initial conditions for the main run from the held run's node voltages. Only the core's nodes are
# kept; the bench's sources, bridges and stand-ins start from their own drive.
proc ::core::start_conditions {held_file start_file} {
    set handle [open $held_file]
    set text [read $handle]
    close $handle
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\.ic v\((xcore\.[^)]+)\) = (\S+)$} $line -> node value]} {
            if {![string is double -strict $value]} { error "held run: garbled node voltage '$line'" }
            lappend kept ".ic v($node)=$value"
        }
    }
    if {[llength $kept] < 100} { error "held run: only [llength $kept] core node voltages in $held_file" }
    set handle [open $start_file w]
    puts $handle [join $kept \n]
    close $handle
    return [llength $kept]
}
