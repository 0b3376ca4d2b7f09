RSS chain and mux: copy spacing, one rm_clk edge per reference cycle, update margin
.include $ROOT/spice/rss_chain.spice

.param nratio=16 tph={1/(nratio*250e6)} tref=4n ncycles=8
* The last cycle's measures end at the c0 edge after the next reference edge, 0.2 ns past it.
.param tstop={4*tph + ncycles*tref + 1n}

vsupply vdd 0 {vdd}
vground vss 0 0

* DCO phase: source through 300 ohm and a two-inverter buffer
vphase phase_src 0 pulse(0 {vdd} {tph/2} 10p 10p {tph/2-10p} {tph})
rphase phase_src phase_r {300*rscale}
Nphase_p1 phase_i phase_r vdd vdd pmos_lvt l=20n nfin=4
Nphase_n1 phase_i phase_r vss vss nmos_lvt l=20n nfin=4
Nphase_p2 ph_s phase_i vdd vdd pmos_lvt l=20n nfin=8
Nphase_n2 ph_s phase_i vss vss nmos_lvt l=20n nfin=8
Cph_s ph_s vss {(cwire + 0.2f*20)*wire_scale}

* reference: 20 ps edges, rising half a phase period off the DCO edge
vref ref_src 0 pulse(0 {vdd} {4*tph} 20p 20p {tref/2-20p} {tref})
rref ref_src ref_r {300*rscale}
Nref_p1 ref_i ref_r vdd vdd pmos_lvt l=20n nfin=4
Nref_n1 ref_i ref_r vss vss nmos_lvt l=20n nfin=4
Nref_p2 ref ref_i vdd vdd pmos_lvt l=20n nfin=8
Nref_n2 ref ref_i vss vss nmos_lvt l=20n nfin=8
Cref ref vss {(cwire + 0.2f*20)*wire_scale}

Xchain ref ph_s c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vdd vss rss_chain
Xmux c0 c1 c2 c3 c4 c5 c6 c7 c8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rm_clk vdd vss rss_mux

* chain to mux wiring, 8 um each, 12 um on c0
Cw0 c0 vss {(cwire + 0.2f*12)*wire_scale}
Cw1 c1 vss {(cwire + 0.2f*8)*wire_scale}
Cw2 c2 vss {(cwire + 0.2f*8)*wire_scale}
Cw3 c3 vss {(cwire + 0.2f*8)*wire_scale}
Cw4 c4 vss {(cwire + 0.2f*8)*wire_scale}
Cw5 c5 vss {(cwire + 0.2f*8)*wire_scale}
Cw6 c6 vss {(cwire + 0.2f*8)*wire_scale}
Cw7 c7 vss {(cwire + 0.2f*8)*wire_scale}
Cw8 c8 vss {(cwire + 0.2f*8)*wire_scale}

* divider restart flop on c0
vrestart restart vss 0
Xrestart restart c0 restart_q restart_qb vdd vss tspc_dff

* code_reg input inverter on rm_clk
Nload_p rm_load rm_clk vdd vdd pmos_lvt l=20n nfin=6
Nload_n rm_load rm_clk vss vss nmos_lvt l=20n nfin=6
Cw_rm rm_clk vss {(cwire + 0.2f*14)*wire_scale}
Cw_rm_load rm_load vss {cwire*wire_scale}

* upd_clk = c9 into the logic's clock root buffer
Cw_upd c9 vss {(cwire + 0.2f*8)*wire_scale}
Nroot_p1 root_b c9 vdd vdd pmos_lvt l=20n nfin=2
Nroot_n1 root_b c9 vss vss nmos_lvt l=20n nfin=2
Nroot_p2 upd_root root_b vdd vdd pmos_lvt l=20n nfin=8
Nroot_n2 upd_root root_b vss vss nmos_lvt l=20n nfin=8
Croot_b root_b vss {cwire*wire_scale}
Cupd_root upd_root vss {(cwire + 0.2f*10)*wire_scale}

* sel from the logic's output bank, as in the transistor loop deck: the bank's static flops as digital
* flops on the root clock, 50 ps to their outputs, each output through a bridge into a kit inverter,
* the output stage of an x2 cell. The ring steps sel through 0 3 6 1 4 7 2 5.
aupd_bridge [upd_root] [d_upd_clk] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bank_one d_dff clk_delay=49p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1
.model bank_zero d_dff clk_delay=49p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
abank3 logic_sel0 d_upd_clk NULL NULL logic_sel3 NULL bank_zero
abank6 logic_sel3 d_upd_clk NULL NULL logic_sel6 NULL bank_zero
abank1 logic_sel6 d_upd_clk NULL NULL logic_sel1 NULL bank_zero
abank4 logic_sel1 d_upd_clk NULL NULL logic_sel4 NULL bank_zero
abank7 logic_sel4 d_upd_clk NULL NULL logic_sel7 NULL bank_zero
abank2 logic_sel7 d_upd_clk NULL NULL logic_sel2 NULL bank_zero
abank5 logic_sel2 d_upd_clk NULL NULL logic_sel5 NULL bank_zero
abank0 logic_sel5 d_upd_clk NULL NULL logic_sel0 NULL bank_one
asel_bridge [logic_sel0 logic_sel1 logic_sel2 logic_sel3 logic_sel4 logic_sel5 logic_sel6 logic_sel7]
+ [sel0_b sel1_b sel2_b sel3_b sel4_b sel5_b sel6_b sel7_b] to_complement
.model to_complement dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p
Nsel_p0 sel0 sel0_b vdd vdd pmos_lvt l=20n nfin=3
Nsel_n0 sel0 sel0_b vss vss nmos_lvt l=20n nfin=2
Nsel_p1 sel1 sel1_b vdd vdd pmos_lvt l=20n nfin=3
Nsel_n1 sel1 sel1_b vss vss nmos_lvt l=20n nfin=2
Nsel_p2 sel2 sel2_b vdd vdd pmos_lvt l=20n nfin=3
Nsel_n2 sel2 sel2_b vss vss nmos_lvt l=20n nfin=2
Nsel_p3 sel3 sel3_b vdd vdd pmos_lvt l=20n nfin=3
Nsel_n3 sel3 sel3_b vss vss nmos_lvt l=20n nfin=2
Nsel_p4 sel4 sel4_b vdd vdd pmos_lvt l=20n nfin=3
Nsel_n4 sel4 sel4_b vss vss nmos_lvt l=20n nfin=2
Nsel_p5 sel5 sel5_b vdd vdd pmos_lvt l=20n nfin=3
Nsel_n5 sel5 sel5_b vss vss nmos_lvt l=20n nfin=2
Nsel_p6 sel6 sel6_b vdd vdd pmos_lvt l=20n nfin=3
Nsel_n6 sel6 sel6_b vss vss nmos_lvt l=20n nfin=2
Nsel_p7 sel7 sel7_b vdd vdd pmos_lvt l=20n nfin=3
Nsel_n7 sel7 sel7_b vss vss nmos_lvt l=20n nfin=2

* Stage-3 nodes of the flops float at DC, so the operating point holds them here.
.ic v(xchain.c0_b)={vdd} v(xchain.c1_b)={vdd} v(xchain.c2_b)={vdd} v(xchain.c3_b)={vdd} v(xchain.c4_b)={vdd}
.ic v(xchain.c5_b)={vdd} v(xchain.c6_b)={vdd} v(xchain.c7_b)={vdd} v(xchain.c8_b)={vdd} v(xchain.c9_b)={vdd} v(restart_qb)={vdd}

* trap at 200 steps a DCO period, for the copy spacing and the pulse timing
.options method=trap
.tran 1p {tstop} 0 {tph/200}

.control
* 4 GHz through all eight selections, then 3.5 and 4.5 GHz through the first four
let ratios = vector(3)
let ratios[0] = 16
let ratios[1] = 14
let ratios[2] = 18
let cycle_counts = vector(3)
let cycle_counts[0] = 8
let cycle_counts[1] = 4
let cycle_counts[2] = 4
let failures = 0
let spacing_worst = 0
let upd_lag_worst = 0
let width_min = 1
let margin_min = 1
let delay_max = 0
let edges_min = 100
let edges_max = 0
let sample_offset_min = 1
let sample_offset_max = 0
let order = vector(8)
let order[0] = 0
let order[1] = 3
let order[2] = 6
let order[3] = 1
let order[4] = 4
let order[5] = 7
let order[6] = 2
let order[7] = 5
let tref = 4n

let setting = 0
while setting < 3
let ratio = ratios[setting]
let ncycles = cycle_counts[setting]
alterparam nratio = $&ratio
alterparam ncycles = $&ncycles
reset
run
let reached = time[length(time)-1]
let vh = mean(v(vdd))/2

* DCO period from ten ph_s cycles
let t_phase_first = -1
let t_phase_last = -1
meas tran t_phase_first when v(ph_s)=$&vh rise=2
meas tran t_phase_last when v(ph_s)=$&vh rise=12
let period = (t_phase_last - t_phase_first)/10
let tstop = 4*period + ncycles*tref + 1n
if t_phase_first < 0 | t_phase_last < 0 | reached < tstop - 1p
  echo rss failed: run stopped at $&reached
  let failures = failures + 1
end

* rising crossings of rm_clk, sample by sample
let npoints = length(time)
let rm_high = v(rm_clk) gt vh
let rm_rise = rm_high[1,npoints-1] * (1 - rm_high[0,npoints-2])
let rm_time = time[1,npoints-1]

let cycle = 1
while cycle <= ncycles
  let t_ref = -1
  meas tran t_ref when v(ref)=$&vh rise=$&cycle
  let t_next = -1
  let next_cycle = cycle + 1
  meas tran t_next when v(ref)=$&vh rise=$&next_cycle
  if t_ref < 0 | t_next < 0
    let failures = failures + 1
  end

  * copy times after this reference edge
  let copy_times = vector(10)
  let k = 0
  while k < 10
    let t_copy = -1
    meas tran t_copy when v(c$&k)=$&vh rise=1 from=$&t_ref
    if t_copy < 0
      let failures = failures + 1
    end
    let copy_times[k] = t_copy
    if k > 0 & k < 9
      let spacing = abs(copy_times[k] - copy_times[k-1] - period)
      if spacing > spacing_worst
        let spacing_worst = spacing
      end
    end
    if k = 9
      let upd_lag = abs(copy_times[k] - copy_times[k-1] - period)
      if upd_lag > upd_lag_worst
        let upd_lag_worst = upd_lag
      end
    end
    let k = k + 1
  end

  * rm_clk rising edges inside the reference cycle
  let inside = (rm_time ge t_ref) * (rm_time lt t_next)
  let edges = floor(mean(rm_rise*inside)*length(rm_rise) + 0.5)
  if edges < edges_min
    let edges_min = edges
  end
  if edges > edges_max
    let edges_max = edges
  end

  * pulse position and width
  let t_rm_rise = -1
  meas tran t_rm_rise when v(rm_clk)=$&vh rise=1 from=$&t_ref
  let t_rm_fall = -1
  meas tran t_rm_fall when v(rm_clk)=$&vh fall=1 from=$&t_rm_rise
  if t_rm_rise < 0 | t_rm_fall < 0
    let failures = failures + 1
  end
  let width = t_rm_fall - t_rm_rise
  if width < width_min
    let width_min = width
  end
  let selected = order[cycle-1]
  let position = floor((t_rm_rise - copy_times[0])/period + 0.5)
  if position ne selected
    let failures = failures + 1
    echo cycle $&cycle: rm_clk at copy $&position, sel $&selected
  end
  let delay = t_rm_rise - copy_times[selected]
  if delay > delay_max
    let delay_max = delay
  end

  * upd_clk to the next pulse 0
  let t_c0_next = -1
  meas tran t_c0_next when v(c0)=$&vh rise=1 from=$&t_next
  if t_c0_next < 0
    let failures = failures + 1
  end
  let margin = t_c0_next - copy_times[9]
  if margin < margin_min
    let margin_min = margin
  end

  * first flop: data edge to the clock edge that took it
  if cycle = 1
    let t_clock = -1
    meas tran t_clock when v(xchain.ck)=$&vh rise=1 from=$&t_ref
    let sample_offset = t_clock - t_ref
    if sample_offset < sample_offset_min
      let sample_offset_min = sample_offset
    end
    if sample_offset > sample_offset_max
      let sample_offset_max = sample_offset
    end
  end
  let cycle = cycle + 1
end


echo N $&ratio: worst spacing $&spacing_worst s, upd_clk spacing $&upd_lag_worst s, narrowest pulse $&width_min s, least margin $&margin_min s
let setting = setting + 1
end

if failures = 0 & edges_min = 1 & edges_max = 1
  let spacing_error_ps = spacing_worst*1e12
  let upd_clk_spacing_error_ps = upd_lag_worst*1e12
  let rm_clk_edges_per_cycle = edges_max
  let rm_clk_width_min_ps = width_min*1e12
  let rm_clk_delay_ps = delay_max*1e12
  let upd_margin_ns = margin_min*1e9
  let sample_offset_min_ps = sample_offset_min*1e12
  let sample_offset_max_ps = sample_offset_max*1e12
  print spacing_error_ps upd_clk_spacing_error_ps rm_clk_edges_per_cycle rm_clk_width_min_ps rm_clk_delay_ps upd_margin_ns
  print sample_offset_min_ps sample_offset_max_ps
else
  echo rss failed: $&failures missing or misplaced edges, rm_clk edges per cycle $&edges_min to $&edges_max
end

* CPU time of this run, for the sign-off's time table
shell sh $ROOT/scripts/deck_cpu.sh
.endc
.end
