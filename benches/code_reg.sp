Code registers: clk-to-q and load of all 23 bits on rm_clk
.include $ROOT/spice/code_reg.spice

.param tref=4n tfirst=1n twidth=250p
.param tstop={tfirst + 4*tref}
.csparam tref={tref} tfirst={tfirst} tstop={tstop}

vsupply vdd 0 {vdd}
vground vss 0 0

* rm_clk: one pulse a reference cycle, driven like the mux output
vclock clock_src 0 pulse(0 {vdd} {tfirst-30p} 20p 20p {twidth-20p} {tref})
rclock clock_src clock_r {300*rscale}
Nclock_p1 clock_i clock_r vdd vdd pmos_lvt l=20n nfin=2
Nclock_n1 clock_i clock_r vss vss nmos_lvt l=20n nfin=2
Nclock_p2 rm_clk clock_i vdd vdd pmos_lvt l=20n nfin=6
Nclock_n2 rm_clk clock_i vss vss nmos_lvt l=20n nfin=3
Crm_clk rm_clk vss {(cwire + 0.2f*10)*wire_scale}

* data halfway between clock edges: even bits 1 0 1 0, odd bits 0 1 1 0
vdata_even even_src 0 pwl(0 0 {tfirst-2n} 0 {tfirst-2n+20p} {vdd} {tfirst+tref/2} {vdd} {tfirst+tref/2+20p} 0
+ {tfirst+3*tref/2} 0 {tfirst+3*tref/2+20p} {vdd} {tfirst+5*tref/2} {vdd} {tfirst+5*tref/2+20p} 0)
vdata_odd odd_src 0 pwl(0 0 {tfirst+tref/2} 0 {tfirst+tref/2+20p} {vdd} {tfirst+5*tref/2} {vdd} {tfirst+5*tref/2+20p} 0)
reven even_src even_r {300*rscale}
rodd odd_src odd_r {300*rscale}
Neven_p1 even_i even_r vdd vdd pmos_lvt l=20n nfin=2
Neven_n1 even_i even_r vss vss nmos_lvt l=20n nfin=2
Neven_p2 even even_i vdd vdd pmos_lvt l=20n nfin=8
Neven_n2 even even_i vss vss nmos_lvt l=20n nfin=8
Nodd_p1 odd_i odd_r vdd vdd pmos_lvt l=20n nfin=2
Nodd_n1 odd_i odd_r vss vss nmos_lvt l=20n nfin=2
Nodd_p2 odd odd_i vdd vdd pmos_lvt l=20n nfin=8
Nodd_n2 odd odd_i vss vss nmos_lvt l=20n nfin=8
Ceven even vss {(cwire + 0.2f*30)*wire_scale}
Codd odd vss {(cwire + 0.2f*30)*wire_scale}

Xreg rm_clk even odd even odd even odd even odd even odd even odd even odd even odd even odd even odd even odd even
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 vdd vss code_reg

* DCO code lines, 16 um each; coarse and mid carry the eight capacitor banks, held at mid-supply here
Cq0 q0 vss {(cwire + 0.2f*16)*wire_scale}
Cq1 q1 vss {(cwire + 0.2f*16)*wire_scale}
Cq2 q2 vss {(cwire + 0.2f*16)*wire_scale}
Cq3 q3 vss {(cwire + 0.2f*16)*wire_scale}
Cq4 q4 vss {(cwire + 0.2f*16)*wire_scale}
Cq5 q5 vss {(cwire + 0.2f*16)*wire_scale}
Cq6 q6 vss {(cwire + 0.2f*16)*wire_scale}
Cq7 q7 vss {(cwire + 0.2f*16)*wire_scale}
Cq8 q8 vss {(cwire + 0.2f*16)*wire_scale}
Cq9 q9 vss {(cwire + 0.2f*16)*wire_scale}
Cq10 q10 vss {(cwire + 0.2f*16)*wire_scale}
Cq11 q11 vss {(cwire + 0.2f*16)*wire_scale}
Cq12 q12 vss {(cwire + 0.2f*16)*wire_scale}
Cq13 q13 vss {(cwire + 0.2f*16)*wire_scale}
Cq14 q14 vss {(cwire + 0.2f*16)*wire_scale}
Cq15 q15 vss {(cwire + 0.2f*16)*wire_scale}
Cq16 q16 vss {(cwire + 0.2f*16)*wire_scale}
Cq17 q17 vss {(cwire + 0.2f*16)*wire_scale}
Cq18 q18 vss {(cwire + 0.2f*16)*wire_scale}
Cq19 q19 vss {(cwire + 0.2f*16)*wire_scale}
Cq20 q20 vss {(cwire + 0.2f*16)*wire_scale}
Cq21 q21 vss {(cwire + 0.2f*16)*wire_scale}
Cq22 q22 vss {(cwire + 0.2f*16)*wire_scale}
vring ring vss {vdd/2}
Xbank0 ring q0 q1 q2 q3 q4 q5 q6 vdd vss cap_bank
Xbank1 ring q0 q1 q2 q3 q4 q5 q6 vdd vss cap_bank
Xbank2 ring q0 q1 q2 q3 q4 q5 q6 vdd vss cap_bank
Xbank3 ring q0 q1 q2 q3 q4 q5 q6 vdd vss cap_bank
Xbank4 ring q0 q1 q2 q3 q4 q5 q6 vdd vss cap_bank
Xbank5 ring q0 q1 q2 q3 q4 q5 q6 vdd vss cap_bank
Xbank6 ring q0 q1 q2 q3 q4 q5 q6 vdd vss cap_bank
Xbank7 ring q0 q1 q2 q3 q4 q5 q6 vdd vss cap_bank
* row, col and dither lines see two 2-fin inverters each
Ncode_p7 code_b7 q7 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n7 code_b7 q7 vss vss nmos_lvt l=20n nfin=4
Ncode_p8 code_b8 q8 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n8 code_b8 q8 vss vss nmos_lvt l=20n nfin=4
Ncode_p9 code_b9 q9 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n9 code_b9 q9 vss vss nmos_lvt l=20n nfin=4
Ncode_p10 code_b10 q10 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n10 code_b10 q10 vss vss nmos_lvt l=20n nfin=4
Ncode_p11 code_b11 q11 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n11 code_b11 q11 vss vss nmos_lvt l=20n nfin=4
Ncode_p12 code_b12 q12 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n12 code_b12 q12 vss vss nmos_lvt l=20n nfin=4
Ncode_p13 code_b13 q13 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n13 code_b13 q13 vss vss nmos_lvt l=20n nfin=4
Ncode_p14 code_b14 q14 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n14 code_b14 q14 vss vss nmos_lvt l=20n nfin=4
Ncode_p15 code_b15 q15 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n15 code_b15 q15 vss vss nmos_lvt l=20n nfin=4
Ncode_p16 code_b16 q16 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n16 code_b16 q16 vss vss nmos_lvt l=20n nfin=4
Ncode_p17 code_b17 q17 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n17 code_b17 q17 vss vss nmos_lvt l=20n nfin=4
Ncode_p18 code_b18 q18 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n18 code_b18 q18 vss vss nmos_lvt l=20n nfin=4
Ncode_p19 code_b19 q19 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n19 code_b19 q19 vss vss nmos_lvt l=20n nfin=4
Ncode_p20 code_b20 q20 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n20 code_b20 q20 vss vss nmos_lvt l=20n nfin=4
Ncode_p21 code_b21 q21 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n21 code_b21 q21 vss vss nmos_lvt l=20n nfin=4
Ncode_p22 code_b22 q22 vdd vdd pmos_lvt l=20n nfin=4
Ncode_n22 code_b22 q22 vss vss nmos_lvt l=20n nfin=4

* Stage-3 nodes of the flops float at DC, so the operating point holds them here.
.ic v(xreg.q_b0)={vdd} v(xreg.q_b1)={vdd} v(xreg.q_b2)={vdd} v(xreg.q_b3)={vdd} v(xreg.q_b4)={vdd} v(xreg.q_b5)={vdd}
.ic v(xreg.q_b6)={vdd} v(xreg.q_b7)={vdd} v(xreg.q_b8)={vdd} v(xreg.q_b9)={vdd} v(xreg.q_b10)={vdd} v(xreg.q_b11)={vdd}
.ic v(xreg.q_b12)={vdd} v(xreg.q_b13)={vdd} v(xreg.q_b14)={vdd} v(xreg.q_b15)={vdd} v(xreg.q_b16)={vdd} v(xreg.q_b17)={vdd}
.ic v(xreg.q_b18)={vdd} v(xreg.q_b19)={vdd} v(xreg.q_b20)={vdd} v(xreg.q_b21)={vdd} v(xreg.q_b22)={vdd}

.options method=trap
.tran 1p {tstop}

.control
run
let reached = time[length(time)-1]
let vh = mean(v(vdd))/2
let vdd_level = 2*vh
let failures = 0
if reached < tstop - 1p
  echo code_reg failed: run stopped at $&reached
  let failures = failures + 1
end

* expected levels after edges 0..3
let even_expected = vector(4)
let odd_expected = vector(4)
let even_expected[0] = 1
let even_expected[1] = 0
let even_expected[2] = 1
let even_expected[3] = 0
let odd_expected[0] = 0
let odd_expected[1] = 1
let odd_expected[2] = 1
let odd_expected[3] = 0

let delay_max = 0
let delay_min = 1
let wrong_bits = 0
let disturb_max = 0
let edge = 0
while edge < 4
  let t_edge = -1
  let edge_count = edge + 1
  meas tran t_edge when v(rm_clk)=$&vh rise=$&edge_count
  if t_edge < 0
    let failures = failures + 1
  end
  let t_check = t_edge + tref - 60p
  if edge = 3
    let t_check = tstop - 10p
  end
  let bit = 0
  while bit < 23
    let expected = even_expected[edge]
    let previous = 0
    if edge > 0
      let previous = even_expected[edge-1]
    end
    if bit % 2 = 1
      let expected = odd_expected[edge]
      if edge > 0
        let previous = odd_expected[edge-1]
      end
    end

    * level held until the next edge
    let level = -1
    meas tran level find v(q$&bit) at=$&t_check
    if abs(level - expected*vdd_level) > 0.2*vdd_level
      let wrong_bits = wrong_bits + 1
      echo edge $&edge bit $&bit: $&level V, expected $&expected
    end

    * clk-to-q where the bit changes, disturbance where it holds
    if expected ne previous
      let t_q = -1
      meas tran t_q when v(q$&bit)=$&vh cross=1 from=$&t_edge
      if t_q < 0
        let failures = failures + 1
      end
      let delay = t_q - t_edge
      if delay > delay_max
        let delay_max = delay
      end
      if delay < delay_min
        let delay_min = delay
      end
    else
      let t_end = t_edge + 200p
      let q_max = -1
      let q_min = -1
      meas tran q_max max v(q$&bit) from=$&t_edge to=$&t_end
      meas tran q_min min v(q$&bit) from=$&t_edge to=$&t_end
      let disturb = q_max - expected*vdd_level
      if expected = 1
        let disturb = vdd_level - q_min
      end
      if disturb > disturb_max
        let disturb_max = disturb
      end
    end
    let bit = bit + 1
  end
  let edge = edge + 1
end

if failures = 0 & wrong_bits = 0
  let bits_loaded = 23
  let clk_to_q_max_ps = delay_max*1e12
  let clk_to_q_min_ps = delay_min*1e12
  let hold_disturb_mv = disturb_max*1e3
  print bits_loaded clk_to_q_max_ps clk_to_q_min_ps hold_disturb_mv
else
  echo code_reg failed: $&failures missing measures, $&wrong_bits wrong bits
end
.endc
.end
