Prescaler: clk_cnt = clk/4
.include $ROOT/spice/prescale.spice

.param fclk=4e9 tclk={1/fclk} ncycles=24
.param tstop={(ncycles+1)*tclk}
.csparam tclk={tclk} tstop={tstop}

vsupply vdd 0 {vdd}
vground vss 0 0

* DCO phase through 300 ohm and a two-inverter buffer
vphase phase_src 0 pulse(0 {vdd} {tclk/2} 10p 10p {tclk/2-10p} {tclk})
rphase phase_src phase_r {300*rscale}
Nphase_p1 phase_i phase_r vdd vdd pmos_lvt l=20n nfin=4
Nphase_n1 phase_i phase_r vss vss nmos_lvt l=20n nfin=4
Nphase_p2 clk phase_i vdd vdd pmos_lvt l=20n nfin=8
Nphase_n2 clk phase_i vss vss nmos_lvt l=20n nfin=8
Cclk clk vss {(cwire + 0.2f*20)*wire_scale}

Xprescale clk clk_cnt vdd vss prescale

* clock root buffer of the frequency counter
Ncount_p count_b clk_cnt vdd vdd pmos_lvt l=20n nfin=2
Ncount_n count_b clk_cnt vss vss nmos_lvt l=20n nfin=2
Cclk_cnt clk_cnt vss {(cwire + 0.2f*20)*wire_scale}
Ccount_b count_b vss {cwire*wire_scale}

* Stage-3 nodes of the flops float at DC, so the operating point holds them here.
.ic v(xprescale.first_b)={vdd} v(xprescale.second_b)={vdd}

.options method=trap
.tran 1p {tstop}

.control
run
let reached = time[length(time)-1]
let vh = mean(v(vdd))/2
let failures = 0
if reached < tstop - 1p
  echo prescale failed: run stopped at $&reached
  let failures = failures + 1
end

* clk and clk_cnt edges after the first two output cycles
let t_start = 8*tclk
let t_clk_first = -1
let t_clk_last = -1
meas tran t_clk_first when v(clk)=$&vh rise=1 from=$&t_start
meas tran t_clk_last when v(clk)=$&vh rise=13 from=$&t_start
let t_cnt_first = -1
let t_cnt_last = -1
let t_cnt_fall = -1
meas tran t_cnt_first when v(clk_cnt)=$&vh rise=1 from=$&t_start
meas tran t_cnt_fall when v(clk_cnt)=$&vh fall=1 from=$&t_cnt_first
meas tran t_cnt_last when v(clk_cnt)=$&vh rise=4 from=$&t_start
if t_clk_first < 0 | t_clk_last < 0 | t_cnt_first < 0 | t_cnt_last < 0 | t_cnt_fall < 0
  let failures = failures + 1
end

* rising edges counted sample by sample over the window
let npoints = length(time)
let high = v(clk_cnt) gt vh
let rising = high[1,npoints-1] * (1 - high[0,npoints-2])
let window = (time[1,npoints-1] ge t_start) * (time[1,npoints-1] lt t_start + 16*tclk)
let edges = floor(mean(rising*window)*length(rising) + 0.5)

let ratio = ((t_cnt_last - t_cnt_first)/3) / ((t_clk_last - t_clk_first)/12)
if failures = 0 & edges = 4 & abs(ratio - 4) < 0.01
  let divide_ratio = ratio
  let clk_cnt_edges_per_16 = edges
  let clk_cnt_duty_pct = 100*(t_cnt_fall - t_cnt_first)/(4*tclk)
  print divide_ratio clk_cnt_edges_per_16 clk_cnt_duty_pct
else
  echo prescale failed: $&edges edges in 16 clk cycles, ratio $&ratio
end
.endc
.end
