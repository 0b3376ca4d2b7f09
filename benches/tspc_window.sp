TSPC flop sampling window: setup and hold of tspc_dff
.param tclk=250p offset=100p rising=1
.param tedge={2.5*tclk}
.param tstop={tedge + tclk}
.csparam tclk={tclk} tedge={tedge} tstop={tstop}

vsupply vdd 0 {vdd}
vground vss 0 0

* clock through 300 ohm and a two-inverter buffer, rising edge at tedge plus the buffer delay
vclock clock_src 0 pulse(0 {vdd} {tclk/2} 10p 10p {tclk/2-10p} {tclk})
rclock clock_src clock_r {300*rscale}
Nclock_p1 clock_i clock_r vdd vdd pmos_lvt l=20n nfin=4
Nclock_n1 clock_i clock_r vss vss nmos_lvt l=20n nfin=4
Nclock_p2 clk clock_i vdd vdd pmos_lvt l=20n nfin=8
Nclock_n2 clk clock_i vss vss nmos_lvt l=20n nfin=8
Cclk clk vss {(cwire + 0.2f*10)*wire_scale}

* data through the same buffer, one step offset before the edge (negative after it)
vdata data_src 0 pwl(0 {(1-rising)*vdd} {tedge-offset-10p} {(1-rising)*vdd} {tedge-offset+10p} {rising*vdd})
rdata data_src data_r {300*rscale}
Ndata_p1 data_i data_r vdd vdd pmos_lvt l=20n nfin=4
Ndata_n1 data_i data_r vss vss nmos_lvt l=20n nfin=4
Ndata_p2 d data_i vdd vdd pmos_lvt l=20n nfin=8
Ndata_n2 d data_i vss vss nmos_lvt l=20n nfin=8
Cd d vss {(cwire + 0.2f*10)*wire_scale}

Xflop d clk q qb vdd vss tspc_dff
Xload1 q clk load1 load1_b vdd vss tspc_dff
Xload2 q clk load2 load2_b vdd vss tspc_dff
Xload3 q clk load3 load3_b vdd vss tspc_dff
Xload4 q clk load4 load4_b vdd vss tspc_dff
Cq q vss {(cwire + 0.2f*5)*wire_scale}
.ic v(qb)={vdd} v(load1_b)={vdd} v(load2_b)={vdd} v(load3_b)={vdd} v(load4_b)={vdd}

* trap at 200 steps a clock period
.options method=trap
.tran 0.5p {tstop} 0 {tclk/200}

.control
* Setup: the new value reaches q within 60 ps of the edge. Hold: q keeps the old value, with no
* crossing, until just before the next edge.
let failures = 0
let edge_count = 3
let results = vector(4)
let case = 0
while case < 4
  let rising_data = 1 - (case % 2)
  let hold_case = floor(case/2)
  let low = -60e-12
  let high = 80e-12
  let pin_low = 0
  let pin_high = 0
  let step = 0
  while step < 11
    let middle = (low + high)/2
    alterparam offset = $&middle
    alterparam rising = $&rising_data
    reset
    run
    let vh = mean(v(vdd))/2
    let t_clock = -1
    let t_data = -1
    meas tran t_clock when v(clk)=$&vh rise=$&edge_count
    meas tran t_data when v(d)=$&vh cross=1
    let t_check = t_clock + 60p
    let t_hold_end = t_clock + 0.8*tclk
    let q_level = -1
    let q_max = -1
    let q_min = -1
    meas tran q_level find v(q) at=$&t_check
    meas tran q_max max v(q) from=$&t_clock to=$&t_hold_end
    meas tran q_min min v(q) from=$&t_clock to=$&t_hold_end
    if t_clock < 0 | t_data < 0 | q_level < 0 | q_max < 0
      let failures = failures + 1
    end

    * the pin-to-pin offset of each bracket end, from the run that set it
    if hold_case = 0
      let new_value = rising_data*(q_level gt vh) + (1 - rising_data)*(q_level lt vh)
      if new_value
        let high = middle
        let pin_high = t_clock - t_data
      else
        let low = middle
        let pin_low = t_clock - t_data
      end
    else
      let old_value = rising_data*(q_max lt vh) + (1 - rising_data)*(q_min gt vh)
      if old_value
        let low = middle
        let pin_low = t_clock - t_data
      else
        let high = middle
        let pin_high = t_clock - t_data
      end
    end
    let step = step + 1
  end
  if low < -59e-12 | high > 79e-12
    echo tspc_window failed: boundary of case $&case outside the search range
    let failures = failures + 1
  end

  * pin-to-pin offset at the boundary
  let results[case] = pin_low
  if hold_case = 0
    let results[case] = pin_high
  end
  let case = case + 1
end

if failures = 0
  let setup_rise_ps = results[0]*1e12
  let setup_fall_ps = results[1]*1e12
  let hold_rise_ps = -results[2]*1e12
  let hold_fall_ps = -results[3]*1e12
  let window_ps = max(setup_rise_ps, setup_fall_ps) + max(hold_rise_ps, hold_fall_ps)
  print setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps window_ps
else
  echo tspc_window failed: $&failures missing measures
end

* CPU time of this run, for the sign-off's time table
shell sh $ROOT/scripts/deck_cpu.sh
.endc
.end
