* SEAR loop digital blocks as XSPICE models for the behavioural loop
* Every model sets its delays; the code-model defaults of 1 ns would otherwise apply.
* Flop delays are split as clk_delay plus 1 ps of rise or fall delay.

* Divider: N = 4P + S counted by a state machine written per N (divider.state in the run
* folder). restart is sampled on c0; while it reads high the count is held in state 0 with fb
* high, and fb rises again N clk edges after the c0 edge that read it low.
.subckt sear_divider clk c0 restart fb fb_b params: t_div=60p t_cq=20p initial=0
.model divider_restart d_dff clk_delay={t_cq-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model divider_count d_state clk_delay={t_div} reset_delay=1p state_file="divider.state" reset_state={initial}
arestart restart c0 NULL NULL hold NULL divider_restart
acount [hold] clk NULL [fb fb_b] divider_count
.ends

* Count prescaler, clk divided by 4
.subckt sear_prescale clk clk_cnt params: t_pre=30p
.model prescale_div d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay={t_pre} fall_delay={t_pre}
adiv clk clk_cnt prescale_div
.ends

* RSS chain: c0 retimes the reference on ph_s, c1 to c9 follow one ph_s period apart
.subckt sear_rss_chain ref ph_s c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 params: t_cq=20p
.model rss_flop d_dff clk_delay={t_cq-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
aflop0 ref ph_s NULL NULL c0 NULL rss_flop
aflop1 c0 ph_s NULL NULL c1 NULL rss_flop
aflop2 c1 ph_s NULL NULL c2 NULL rss_flop
aflop3 c2 ph_s NULL NULL c3 NULL rss_flop
aflop4 c3 ph_s NULL NULL c4 NULL rss_flop
aflop5 c4 ph_s NULL NULL c5 NULL rss_flop
aflop6 c5 ph_s NULL NULL c6 NULL rss_flop
aflop7 c6 ph_s NULL NULL c7 NULL rss_flop
aflop8 c7 ph_s NULL NULL c8 NULL rss_flop
aflop9 c8 ph_s NULL NULL c9 NULL rss_flop
.ends

* RSS mux: p_k = c_k & !c_(k+1) & sel_k, rm_clk = OR of the eight
.subckt sear_rss_mux c0 c1 c2 c3 c4 c5 c6 c7 c8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rm_clk params: t_mux=30p
.model mux_inv d_inverter rise_delay=1p fall_delay=1p
.model mux_and d_and rise_delay={t_mux/2-1p} fall_delay={t_mux/2-1p}
.model mux_or d_or rise_delay={t_mux/2} fall_delay={t_mux/2}
ainv1 c1 cb1 mux_inv
ainv2 c2 cb2 mux_inv
ainv3 c3 cb3 mux_inv
ainv4 c4 cb4 mux_inv
ainv5 c5 cb5 mux_inv
ainv6 c6 cb6 mux_inv
ainv7 c7 cb7 mux_inv
ainv8 c8 cb8 mux_inv
aand0 [c0 cb1 sel0] p0 mux_and
aand1 [c1 cb2 sel1] p1 mux_and
aand2 [c2 cb3 sel2] p2 mux_and
aand3 [c3 cb4 sel3] p3 mux_and
aand4 [c4 cb5 sel4] p4 mux_and
aand5 [c5 cb6 sel5] p5 mux_and
aand6 [c6 cb7 sel6] p6 mux_and
aand7 [c7 cb8 sel7] p7 mux_and
aor [p0 p1 p2 p3 p4 p5 p6 p7] rm_clk mux_or
.ends

* Code register, bit order pvt0..2 coarse0..3 mid0..2 row0..7 col0..6 dither; ic_k is the code at start
.subckt sear_code_reg rm_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25
+ params: t_reg=25p ic0=0 ic1=0 ic2=0 ic3=0 ic4=0 ic5=0 ic6=0 ic7=0 ic8=0 ic9=0 ic10=0 ic11=0 ic12=0 ic13=0 ic14=0 ic15=0 ic16=0 ic17=0 ic18=0 ic19=0 ic20=0 ic21=0 ic22=0 ic23=0 ic24=0 ic25=0
.model reg0 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic0}
areg0 d0 rm_clk NULL NULL q0 NULL reg0
.model reg1 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic1}
areg1 d1 rm_clk NULL NULL q1 NULL reg1
.model reg2 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic2}
areg2 d2 rm_clk NULL NULL q2 NULL reg2
.model reg3 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic3}
areg3 d3 rm_clk NULL NULL q3 NULL reg3
.model reg4 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic4}
areg4 d4 rm_clk NULL NULL q4 NULL reg4
.model reg5 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic5}
areg5 d5 rm_clk NULL NULL q5 NULL reg5
.model reg6 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic6}
areg6 d6 rm_clk NULL NULL q6 NULL reg6
.model reg7 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic7}
areg7 d7 rm_clk NULL NULL q7 NULL reg7
.model reg8 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic8}
areg8 d8 rm_clk NULL NULL q8 NULL reg8
.model reg9 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic9}
areg9 d9 rm_clk NULL NULL q9 NULL reg9
.model reg10 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic10}
areg10 d10 rm_clk NULL NULL q10 NULL reg10
.model reg11 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic11}
areg11 d11 rm_clk NULL NULL q11 NULL reg11
.model reg12 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic12}
areg12 d12 rm_clk NULL NULL q12 NULL reg12
.model reg13 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic13}
areg13 d13 rm_clk NULL NULL q13 NULL reg13
.model reg14 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic14}
areg14 d14 rm_clk NULL NULL q14 NULL reg14
.model reg15 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic15}
areg15 d15 rm_clk NULL NULL q15 NULL reg15
.model reg16 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic16}
areg16 d16 rm_clk NULL NULL q16 NULL reg16
.model reg17 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic17}
areg17 d17 rm_clk NULL NULL q17 NULL reg17
.model reg18 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic18}
areg18 d18 rm_clk NULL NULL q18 NULL reg18
.model reg19 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic19}
areg19 d19 rm_clk NULL NULL q19 NULL reg19
.model reg20 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic20}
areg20 d20 rm_clk NULL NULL q20 NULL reg20
.model reg21 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic21}
areg21 d21 rm_clk NULL NULL q21 NULL reg21
.model reg22 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic22}
areg22 d22 rm_clk NULL NULL q22 NULL reg22
.model reg23 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic23}
areg23 d23 rm_clk NULL NULL q23 NULL reg23
.model reg24 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic24}
areg24 d24 rm_clk NULL NULL q24 NULL reg24
.model reg25 d_dff clk_delay={t_reg-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic25}
areg25 d25 rm_clk NULL NULL q25 NULL reg25
.ends

* Bang-bang detector: fb sampled on the rising reference edge after t_decide, early_q
* registered on the falling edge with t_early from that edge. offset is the fb less reference error
* at which the decisions balance: a positive offset delays the sampling edge, a negative one fb.
.subckt sear_bbpd ref fb early_q params: t_decide=40p t_early=30p ic=0 offset=0
.model bbpd_ref_delay d_buffer rise_delay={1p+max(offset,0)} fall_delay={1p+max(offset,0)}
.model bbpd_fb_delay d_buffer rise_delay={1p+max(-offset,0)} fall_delay={1p+max(-offset,0)}
.model bbpd_inv d_inverter rise_delay=1p fall_delay=1p
.model bbpd_sample d_dff clk_delay={t_decide-2p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic}
.model bbpd_flop d_dff clk_delay={t_early-2p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={ic}
aref ref ref_late bbpd_ref_delay
afb fb fb_late bbpd_fb_delay
asample fb_late ref_late NULL NULL decision NULL bbpd_sample
ainv ref ref_b bbpd_inv
aflop decision ref_b NULL NULL early_q NULL bbpd_flop
.ends
