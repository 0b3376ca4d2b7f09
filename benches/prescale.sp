Prescaler: clk_cnt = clk/4 from 3.5 GHz up to the fastest search probe of the corner
.include $ROOT/spice/prescale.spice

* The PVT and band searches visit the highest DCO frequencies, up to about 7 GHz at tt, 6 at slow and
* 9 at fast, so each corner is judged up to its own top. The corner is known here by its capacitor spread.
.param fclk=3.5e9 ncycles=24 tstop={(ncycles+1)/fclk}
.csparam vdd_level={vdd} corner_cscale={cscale}

vsupply vdd 0 {vdd}
vground vss 0 0

* the prescaler on a DCO phase through 300 ohm and a two-inverter buffer, one frequency a run
.subckt phase_buffer src clk vdd vss
rphase src phase_r {300*rscale}
Nphase_p1 phase_i phase_r vdd vdd pmos_lvt l=20n nfin=4
Nphase_n1 phase_i phase_r vss vss nmos_lvt l=20n nfin=4
Nphase_p2 clk phase_i vdd vdd pmos_lvt l=20n nfin=8
Nphase_n2 clk phase_i vss vss nmos_lvt l=20n nfin=8
Cclk clk vss {(cwire + 0.2f*20)*wire_scale}
.ends

* clock root buffer of the frequency counter
.subckt count_load clk_cnt vdd vss
Ncount_p count_b clk_cnt vdd vdd pmos_lvt l=20n nfin=2
Ncount_n count_b clk_cnt vss vss nmos_lvt l=20n nfin=2
Cclk_cnt clk_cnt vss {(cwire + 0.2f*20)*wire_scale}
Ccount_b count_b vss {cwire*wire_scale}
.ends

vphase phase 0 pulse(0 {vdd} {0.5/fclk} 10p 10p {0.5/fclk-10p} {1/fclk})
Xbuffer phase clk vdd vss phase_buffer
Xprescale clk clk_cnt vdd vss prescale
Xload clk_cnt vdd vss count_load

* Stage-3 nodes of the flops float at DC, so the operating point holds them here.
.ic v(xprescale.first_b)={vdd} v(xprescale.second_b)={vdd}

* trap at 2 ps, over 50 steps a clk period up to 9 GHz and 200 a clk_cnt period for its duty cycle.
* A 5.7 ps ceiling, 50 steps a period at 3.5 GHz, left the stiff 300 ohm input node ringing and
* stopped the run.
.options method=trap
.tran 1p {tstop} 0 2p

.control
let failures = 0
let frequencies = vector(7)
let frequencies[0] = 3.5e9
let frequencies[1] = 4.5e9
let frequencies[2] = 5.5e9
let frequencies[3] = 6e9
let frequencies[4] = 7e9
let frequencies[5] = 8e9
let frequencies[6] = 9e9
let f_top = 7e9
if corner_cscale > 1.05
  let f_top = 6e9
end
if corner_cscale < 0.95
  let f_top = 9e9
end

let tested = 0
let f_max_ok = 0
let all_right = 1
let index = 0
while index < length(frequencies)
  let frequency = frequencies[index]
  alterparam fclk = $&frequency
  reset
  run

  * figures of this run made after it, so that they print without a plot name
  let fclk = frequency
  let f_ghz = fclk/1e9
  let tclk = 1/fclk
  let right = 1
  let reached = time[length(time)-1]
  let vh = vdd_level/2
  if reached < 25*tclk - 1p
    echo prescale failed at $&f_ghz GHz: run stopped at $&reached
    let right = 0
  end
  let npoints = length(time)

  * clk and clk_cnt edges after the first two output cycles
  let t_start = 8*tclk
  let t_end = t_start + 16*tclk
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
    let right = 0
  end

  * rising edges counted sample by sample over 16 clk cycles, and the full swing over them
  let high = v(clk_cnt) gt vh
  let rising = high[1,npoints-1] * (1 - high[0,npoints-2])
  let window = (time[1,npoints-1] ge t_start) * (time[1,npoints-1] lt t_end)
  let edges = floor(mean(rising*window)*length(rising) + 0.5)
  let cnt_max = -1
  let cnt_min = -1
  meas tran cnt_max max v(clk_cnt) from=$&t_start to=$&t_end
  meas tran cnt_min min v(clk_cnt) from=$&t_start to=$&t_end
  if cnt_max < 0.9*vdd_level | cnt_min > 0.1*vdd_level
    let right = 0
  end
  let ratio = ((t_cnt_last - t_cnt_first)/3) / ((t_clk_last - t_clk_first)/12)
  if edges ne 4 | abs(ratio - 4) > 0.01
    let right = 0
  end

  if right = 0
    let all_right = 0
  end
  if all_right = 1
    let f_max_ok = fclk
  end

  * judged up to the corner's top, reported beyond it
  if fclk < f_top + 1e6
    let tested = tested + 1
    if right = 1
      let clk_cnt_edges_per_16 = edges
      let divide_ratio = ratio
      let clk_cnt_duty_pct = 100*(t_cnt_fall - t_cnt_first)/(4*tclk)
      print f_ghz clk_cnt_edges_per_16 divide_ratio clk_cnt_duty_pct
    else
      echo prescale failed at $&f_ghz GHz: $&edges edges in 16 clk cycles, ratio $&ratio, swing $&cnt_min to $&cnt_max V
      let clk_cnt_edges_per_16 = -1
      print f_ghz clk_cnt_edges_per_16
      let failures = failures + 1
    end
  else
    echo above the searches of this corner at $&f_ghz GHz: $&edges edges in 16 clk cycles, ratio $&ratio
  end
  let index = index + 1
end

if failures = 0 & tested > 3
  let f_top_ghz = f_top/1e9
  let f_max_ok_ghz = f_max_ok/1e9
  print f_top_ghz f_max_ok_ghz
else
  echo prescale failed: $&failures of $&tested frequencies counted wrong
end

* CPU time of this run, for the sign-off's time table
shell sh $ROOT/scripts/deck_cpu.sh
.endc
.end
