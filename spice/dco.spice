* dco: four differential stages with a PVT bank of drive legs, coarse, mid and fine banks on all eight nodes
.subckt dco pvt0 pvt1 pvt2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 dither dco_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* ring, crossed at the end: stage 4 drives ph4 from ph7 and ph0 from ph3
Xstage1 ph0 ph4 ph5 ph1 pvt0 pvt1 pvt2 pvt_b0 pvt_b1 pvt_b2 vdd vss dco_stage
Xstage2 ph5 ph1 ph2 ph6 pvt0 pvt1 pvt2 pvt_b0 pvt_b1 pvt_b2 vdd vss dco_stage
Xstage3 ph2 ph6 ph7 ph3 pvt0 pvt1 pvt2 pvt_b0 pvt_b1 pvt_b2 vdd vss dco_stage
Xstage4 ph7 ph3 ph4 ph0 pvt0 pvt1 pvt2 pvt_b0 pvt_b1 pvt_b2 vdd vss dco_stage

* PVT bank complements for the pmos leg switches
Xpvt_inv0 pvt0 pvt_b0 vdd vss code_inv
Xpvt_inv1 pvt1 pvt_b1 vdd vss code_inv
Xpvt_inv2 pvt2 pvt_b2 vdd vss code_inv

* start: dco_en low holds ph0 low and ph4 high; every node carries the same hold pair
Xen_inv dco_en en_b vdd vss code_inv
Xhold0 ph0 en_b vdd vdd vss dco_hold
Xhold1 ph1 vss vdd vdd vss dco_hold
Xhold2 ph2 vss vdd vdd vss dco_hold
Xhold3 ph3 vss vdd vdd vss dco_hold
Xhold4 ph4 vss dco_en vdd vss dco_hold
Xhold5 ph5 vss vdd vdd vss dco_hold
Xhold6 ph6 vss vdd vdd vss dco_hold
Xhold7 ph7 vss vdd vdd vss dco_hold

* coarse and mid banks
Xbank0 ph0 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 vdd vss cap_bank
Xbank1 ph1 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 vdd vss cap_bank
Xbank2 ph2 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 vdd vss cap_bank
Xbank3 ph3 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 vdd vss cap_bank
Xbank4 ph4 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 vdd vss cap_bank
Xbank5 ph5 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 vdd vss cap_bank
Xbank6 ph6 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 vdd vss cap_bank
Xbank7 ph7 coarse0 coarse1 coarse2 coarse3 mid0 mid1 mid2 vdd vss cap_bank

* column complements
Xcol_inv0 col0 col_b0 vdd vss code_inv
Xcol_inv1 col1 col_b1 vdd vss code_inv
Xcol_inv2 col2 col_b2 vdd vss code_inv
Xcol_inv3 col3 col_b3 vdd vss code_inv
Xcol_inv4 col4 col_b4 vdd vss code_inv
Xcol_inv5 col5 col_b5 vdd vss code_inv
Xcol_inv6 col6 col_b6 vdd vss code_inv

* fine array: columns interleave the differential pairs so that a partial row loads whole stages first
Xfine0_0 ph0 vdd row0 col0 col_b0 vdd vss fine_unit
Xfine0_1 ph4 vdd row0 col1 col_b1 vdd vss fine_unit
Xfine0_2 ph2 vdd row0 col2 col_b2 vdd vss fine_unit
Xfine0_3 ph6 vdd row0 col3 col_b3 vdd vss fine_unit
Xfine0_4 ph1 vdd row0 col4 col_b4 vdd vss fine_unit
Xfine0_5 ph5 vdd row0 col5 col_b5 vdd vss fine_unit
Xfine0_6 ph3 vdd row0 col6 col_b6 vdd vss fine_unit
Xfine0_7 ph7 row0 vdd vss cap_unit
Xfine1_0 ph0 row0 row1 col0 col_b0 vdd vss fine_unit
Xfine1_1 ph4 row0 row1 col1 col_b1 vdd vss fine_unit
Xfine1_2 ph2 row0 row1 col2 col_b2 vdd vss fine_unit
Xfine1_3 ph6 row0 row1 col3 col_b3 vdd vss fine_unit
Xfine1_4 ph1 row0 row1 col4 col_b4 vdd vss fine_unit
Xfine1_5 ph5 row0 row1 col5 col_b5 vdd vss fine_unit
Xfine1_6 ph3 row0 row1 col6 col_b6 vdd vss fine_unit
Xfine1_7 ph7 row1 vdd vss cap_unit
Xfine2_0 ph0 row1 row2 col0 col_b0 vdd vss fine_unit
Xfine2_1 ph4 row1 row2 col1 col_b1 vdd vss fine_unit
Xfine2_2 ph2 row1 row2 col2 col_b2 vdd vss fine_unit
Xfine2_3 ph6 row1 row2 col3 col_b3 vdd vss fine_unit
Xfine2_4 ph1 row1 row2 col4 col_b4 vdd vss fine_unit
Xfine2_5 ph5 row1 row2 col5 col_b5 vdd vss fine_unit
Xfine2_6 ph3 row1 row2 col6 col_b6 vdd vss fine_unit
Xfine2_7 ph7 row2 vdd vss cap_unit
Xfine3_0 ph0 row2 row3 col0 col_b0 vdd vss fine_unit
Xfine3_1 ph4 row2 row3 col1 col_b1 vdd vss fine_unit
Xfine3_2 ph2 row2 row3 col2 col_b2 vdd vss fine_unit
Xfine3_3 ph6 row2 row3 col3 col_b3 vdd vss fine_unit
Xfine3_4 ph1 row2 row3 col4 col_b4 vdd vss fine_unit
Xfine3_5 ph5 row2 row3 col5 col_b5 vdd vss fine_unit
Xfine3_6 ph3 row2 row3 col6 col_b6 vdd vss fine_unit
Xfine3_7 ph7 row3 vdd vss cap_unit
Xfine4_0 ph0 row3 row4 col0 col_b0 vdd vss fine_unit
Xfine4_1 ph4 row3 row4 col1 col_b1 vdd vss fine_unit
Xfine4_2 ph2 row3 row4 col2 col_b2 vdd vss fine_unit
Xfine4_3 ph6 row3 row4 col3 col_b3 vdd vss fine_unit
Xfine4_4 ph1 row3 row4 col4 col_b4 vdd vss fine_unit
Xfine4_5 ph5 row3 row4 col5 col_b5 vdd vss fine_unit
Xfine4_6 ph3 row3 row4 col6 col_b6 vdd vss fine_unit
Xfine4_7 ph7 row4 vdd vss cap_unit
Xfine5_0 ph0 row4 row5 col0 col_b0 vdd vss fine_unit
Xfine5_1 ph4 row4 row5 col1 col_b1 vdd vss fine_unit
Xfine5_2 ph2 row4 row5 col2 col_b2 vdd vss fine_unit
Xfine5_3 ph6 row4 row5 col3 col_b3 vdd vss fine_unit
Xfine5_4 ph1 row4 row5 col4 col_b4 vdd vss fine_unit
Xfine5_5 ph5 row4 row5 col5 col_b5 vdd vss fine_unit
Xfine5_6 ph3 row4 row5 col6 col_b6 vdd vss fine_unit
Xfine5_7 ph7 row5 vdd vss cap_unit
Xfine6_0 ph0 row5 row6 col0 col_b0 vdd vss fine_unit
Xfine6_1 ph4 row5 row6 col1 col_b1 vdd vss fine_unit
Xfine6_2 ph2 row5 row6 col2 col_b2 vdd vss fine_unit
Xfine6_3 ph6 row5 row6 col3 col_b3 vdd vss fine_unit
Xfine6_4 ph1 row5 row6 col4 col_b4 vdd vss fine_unit
Xfine6_5 ph5 row5 row6 col5 col_b5 vdd vss fine_unit
Xfine6_6 ph3 row5 row6 col6 col_b6 vdd vss fine_unit
Xfine6_7 ph7 row6 vdd vss cap_unit
Xfine7_0 ph0 row6 row7 col0 col_b0 vdd vss fine_unit
Xfine7_1 ph4 row6 row7 col1 col_b1 vdd vss fine_unit
Xfine7_2 ph2 row6 row7 col2 col_b2 vdd vss fine_unit
Xfine7_3 ph6 row6 row7 col3 col_b3 vdd vss fine_unit
Xfine7_4 ph1 row6 row7 col4 col_b4 vdd vss fine_unit
Xfine7_5 ph5 row6 row7 col5 col_b5 vdd vss fine_unit
Xfine7_6 ph3 row6 row7 col6 col_b6 vdd vss fine_unit
Xfine7_7 ph7 row7 vdd vss cap_unit

* dither on ph7, which no partial row loads; off dummies keep the other nodes equal. The dummies take
* their low control from a tie-low inverter, as the bank units take theirs from the code lines: with
* source and drain on the ground node itself, the device model leaves the unit's internal drain node
* without a defined conductance, and the transient stops (doc/notes/loop-time-step.md).
Xdither ph7 dither vdd vss cap_unit
Xtie vdd dummy_low vdd vss code_inv
Xdummy0 ph0 dummy_low vdd vss cap_unit
Xdummy1 ph1 dummy_low vdd vss cap_unit
Xdummy2 ph2 dummy_low vdd vss cap_unit
Xdummy3 ph3 dummy_low vdd vss cap_unit
Xdummy4 ph4 dummy_low vdd vss cap_unit
Xdummy5 ph5 dummy_low vdd vss cap_unit
Xdummy6 ph6 dummy_low vdd vss cap_unit

* wires: ring nodes 6 um, code lines 20 um across the stages, banks and fine array
Cwire_ph0 ph0 vss {(cwire + 0.2f*6)*wire_scale}
Cwire_ph1 ph1 vss {(cwire + 0.2f*6)*wire_scale}
Cwire_ph2 ph2 vss {(cwire + 0.2f*6)*wire_scale}
Cwire_ph3 ph3 vss {(cwire + 0.2f*6)*wire_scale}
Cwire_ph4 ph4 vss {(cwire + 0.2f*6)*wire_scale}
Cwire_ph5 ph5 vss {(cwire + 0.2f*6)*wire_scale}
Cwire_ph6 ph6 vss {(cwire + 0.2f*6)*wire_scale}
Cwire_ph7 ph7 vss {(cwire + 0.2f*6)*wire_scale}
Cwire_pvt0 pvt0 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_pvt1 pvt1 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_pvt2 pvt2 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_pvt_b0 pvt_b0 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_pvt_b1 pvt_b1 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_pvt_b2 pvt_b2 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_coarse0 coarse0 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_coarse1 coarse1 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_coarse2 coarse2 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_coarse3 coarse3 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_mid0 mid0 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_mid1 mid1 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_mid2 mid2 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_row0 row0 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_row1 row1 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_row2 row2 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_row3 row3 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_row4 row4 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_row5 row5 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_row6 row6 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_row7 row7 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col0 col0 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col1 col1 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col2 col2 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col3 col3 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col4 col4 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col5 col5 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col6 col6 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col_b0 col_b0 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col_b1 col_b1 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col_b2 col_b2 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col_b3 col_b3 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col_b4 col_b4 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col_b5 col_b5 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_col_b6 col_b6 vss {(cwire + 0.2f*20)*wire_scale}
Cwire_dither dither vss {(cwire + 0.2f*20)*wire_scale}
Cwire_dco_en dco_en vss {(cwire + 0.2f*20)*wire_scale}
Cwire_en_b en_b vss {(cwire + 0.2f*20)*wire_scale}
Cwire_dummy_low dummy_low vss {(cwire + 0.2f*6)*wire_scale}
.ends
