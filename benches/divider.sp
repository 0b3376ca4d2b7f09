divider bench: N = 14 to 18 at N x 250 MHz, restart on c0, division ratio and timing

.include $ROOT/spice/divider.spice

* Clock trapezoids of period p and edges e. Behavioural sources give the same waveform as a PWL source
* without its breakpoints, each of which restarts the time step at a tenth of the distance to the next.
.func clock_level(x, p, e) {u(x)*max(0, min(1, min((x - floor(x/p)*p)/e, (p/2 + e - (x - floor(x/p)*p))/e)))}

* The lane for one N: clock and reference through a source resistor and two inverters, and c0 from a
* flop on a second clock that lags clk by a quarter period, as ph_s lags ph_d in the core.
* fb and fb_b drive the detector's input gates.
.subckt divider_lane restart p4 s0 s1 clk c0 fb fb_b vdd_div vdd vss period=250p
.param edge=10p ref_delay={(floor(0.3n/period) + 1.75)*period}
Bclk clk_src vss V={vdd}*clock_level(time, {period}, {edge})
Rclk clk_src clk_in {200*rscale}
Np1 clk_n clk_in vdd vdd pmos_lvt l=20n nfin=3
Nn1 clk_n clk_in vss vss nmos_lvt l=20n nfin=3
Np2 clk clk_n vdd vdd pmos_lvt l=20n nfin=6
Nn2 clk clk_n vss vss nmos_lvt l=20n nfin=6
Bphs phs_src vss V={vdd}*clock_level(time - {period/4}, {period}, {edge})
Rphs phs_src phs_in {200*rscale}
Np3 phs_n phs_in vdd vdd pmos_lvt l=20n nfin=3
Nn3 phs_n phs_in vss vss nmos_lvt l=20n nfin=3
Np4 ph_s phs_n vdd vdd pmos_lvt l=20n nfin=6
Nn4 ph_s phs_n vss vss nmos_lvt l=20n nfin=6
* The first reference cycle only sets hold, so it is 2 ns long rather than 4.
Vref ref_src vss PWL(0 0 {edge} {vdd} 1n {vdd} {1n + edge} 0 2n 0 {2n + edge} {vdd} 4n {vdd} {4n + edge} 0 6n 0)
+ r=2n td={ref_delay}
Rref ref_src ref_in {200*rscale}
Np5 ref_n ref_in vdd vdd pmos_lvt l=20n nfin=3
Nn5 ref_n ref_in vss vss nmos_lvt l=20n nfin=3
Np6 ref ref_n vdd vdd pmos_lvt l=20n nfin=3
Nn6 ref ref_n vss vss nmos_lvt l=20n nfin=3
Xc0 ref ph_s c0 c0_b vdd vss tspc_dff
Xdut clk c0 restart p4 s0 s1 fb fb_b vdd_div vss divider

* wires and the next stages: c0 feeds the next chain flop, fb and fb_b the StrongARM input pair
Cclk clk vss {(cwire + 0.2f*4)*wire_scale}
Cphs ph_s vss {(cwire + 0.2f*8)*wire_scale}
Cc0 c0 vss {(cwire + 0.2f*12)*wire_scale}
Nn7 vss c0 vss vss nmos_lvt l=20n nfin=2
Np7 vdd c0 vdd vdd pmos_lvt l=20n nfin=3
Cfb fb vss {(cwire + 0.2f*12)*wire_scale}
Cfb_b fb_b vss {(cwire + 0.2f*12)*wire_scale}
Nn8 vss fb vss vss nmos_lvt l=20n nfin=6
Nn9 vss fb_b vss vss nmos_lvt l=20n nfin=6
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}

* restart from a logic gate: high over the first c0 edge, low before the second
Vrestart restart_src 0 PWL(0 {vdd} 2n {vdd} 2.02n 0)
Rrestart restart_src restart_in {1k*rscale}
Np1 restart_n restart_in vdd vdd pmos_lvt l=20n nfin=2
Nn1 restart_n restart_in vss vss nmos_lvt l=20n nfin=2
Np2 restart restart_n vdd vdd pmos_lvt l=20n nfin=3
Nn2 restart restart_n vss vss nmos_lvt l=20n nfin=3

* One lane a run, each N with its (P, S): (3,2) (3,3) (4,0) (4,1) (4,2). Five lanes in one deck would
* each take the short steps of all the others' edges.
.param nratio=16
.param p4_level={nratio >= 16 ? 1 : 0}
.param s_count={nratio - 4*(3 + p4_level)}
.param s1_level={s_count >= 2 ? 1 : 0}
.param s0_level={s_count - 2*s1_level}
Vp4 p4 0 {p4_level*vdd}
Vs0 s0 0 {s0_level*vdd}
Vs1 s1 0 {s1_level*vdd}
Vdiv vdd vdd_div 0
Xlane restart p4 s0 s1 clk c0 fb fbb vdd_div vdd vss divider_lane period={4n/nratio}

.options method=trap
.control
let lanes_ok = 0
let short_runs = 0

* Every figure starts at zero, so a failed measure reads as a failure and not as the last lane's value.
foreach n 14 15 16 17 18
  alterparam nratio = $n
  reset

  * trap at 200 steps a clk period, for t_div and the fb_b skew, to just past the fifth fb edge
  * at 22.7 to 22.9 ns
  let max_step = 4n/$n/200
  tran 1p 23n 0 $&max_step uic
  let reached = time[length(time) - 1]
  if reached < 22.99n
    echo "divider bench stopped early at $&reached for N = $n"
    let short_runs = short_runs + 1
  end

  let period = 0
  let ratio = 0
  let t_div = 0
  let duty = 0
  let restart_ns = 0
  let restart_cycles = 0
  let skew = 0
  let power = 0
  let fb_first = 0
  let fb_b_from = 0
  let ratio_low = 0
  let ratio_high = -1
  let edge1 = 0
  let edge2 = 0
  let edge3 = 0
  let edge4 = 0
  let edge5 = 0
  meas tran tclk_a_$n when v(clk)=v(half) rise=10
  meas tran tclk_b_$n when v(clk)=v(half) rise=60
  let period = (tclk_b_$n - tclk_a_$n)/50
  meas tran trel_$n when v(c0)=v(half) rise=1 td=2.1n
  meas tran tfb1_$n when v(fb)=v(half) rise=1 td=1.5n
  meas tran tfb2_$n when v(fb)=v(half) rise=2 td=1.5n
  meas tran tfb3_$n when v(fb)=v(half) rise=3 td=1.5n
  meas tran tfb4_$n when v(fb)=v(half) rise=4 td=1.5n
  meas tran tfb5_$n when v(fb)=v(half) rise=5 td=1.5n
  let fb_first = tfb1_$n
  let fb_b_from = tfb1_$n - period/2
  meas tran tfbfall_$n when v(fb)=v(half) fall=1 td=$&fb_first
  meas tran tfbb_$n when v(fbb)=v(half) fall=1 td=$&fb_b_from
  let window_start = tfb2_$n
  let window_end = tfb4_$n
  meas tran idiv_$n avg i(vdiv) from=$&window_start to=$&window_end
  meas tran vsupply_$n avg v(vdd) from=$&window_start to=$&window_end

  let edge1 = floor((tfb1_$n - tclk_a_$n)/period)
  let edge2 = floor((tfb2_$n - tclk_a_$n)/period)
  let edge3 = floor((tfb3_$n - tclk_a_$n)/period)
  let edge4 = floor((tfb4_$n - tclk_a_$n)/period)
  let edge5 = floor((tfb5_$n - tclk_a_$n)/period)
  let ratio_low = min(edge2 - edge1, min(edge3 - edge2, min(edge4 - edge3, edge5 - edge4)))
  let ratio_high = max(edge2 - edge1, max(edge3 - edge2, max(edge4 - edge3, edge5 - edge4)))
  if ratio_high = ratio_low
    let ratio = ratio_low
  end
  if ratio = $n
    let lanes_ok = lanes_ok + 1
  end
  let t_div = (tfb1_$n - tclk_a_$n - edge1*period)*1e12
  let duty = 100*(tfbfall_$n - tfb1_$n)/(tfb2_$n - tfb1_$n)
  let restart_ns = (tfb1_$n - trel_$n)*1e9
  let restart_cycles = (tfb1_$n - trel_$n)/period
  let skew = (tfbb_$n - tfb1_$n)*1e12
  let power = idiv_$n*vsupply_$n*1e6
  echo "div_ratio_N$n = $&ratio"
  echo "t_div_ps_N$n = $&t_div"
  echo "fb_duty_pct_N$n = $&duty"
  echo "restart_fb_ns_N$n = $&restart_ns"
  echo "restart_fb_cycles_N$n = $&restart_cycles"
  echo "fb_b_skew_ps_N$n = $&skew"
  echo "power_uw_N$n = $&power"
end
let divide_ok = 0
if lanes_ok = 5 & short_runs = 0
  let divide_ok = 1
end
echo "divide_ok = $&divide_ok"

* CPU time of this run, for the sign-off's time table
shell sh $ROOT/scripts/deck_cpu.sh
.endc
.end
