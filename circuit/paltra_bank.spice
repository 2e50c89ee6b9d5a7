* PALTRA trim conductance bank
.subckt paltra_bank a b code0 code1 code2 code3 vdd vss

* code complements
xninv0 code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpinv0 code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xninv1 code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpinv1 code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xninv2 code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpinv2 code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xninv3 code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpinv3 code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage

* upper bit 0 decode, code3 and code0
xnnand0a upper0b code3 upper0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load, long channel for leakage
xnnand0b upper0_stack code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load, long channel for leakage
xpnand0a upper0b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpnand0b upper0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnupper0 upper0 upper0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpupper0 upper0 upper0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage

* upper bit 1 decode, code3 and code1
xnnand1a upper1b code3 upper1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load, long channel for leakage
xnnand1b upper1_stack code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load, long channel for leakage
xpnand1a upper1b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpnand1b upper1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnupper1 upper1 upper1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpupper1 upper1 upper1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage

* upper bit 2 decode, code3 and code2
xnnand2a upper2b code3 upper2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load, long channel for leakage
xnnand2b upper2_stack code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load, long channel for leakage
xpnand2a upper2b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpnand2b upper2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnupper2 upper2 upper2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpupper2 upper2 upper2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage

* Each switch NMOS sits in its own isolated p-well (deep n-well at vdd). The well is tied to b while
* the switch is on, so the NMOS has no body effect at vcm, and clamped to vss while it is off, so the
* drain junction of an open switch does not couple its idle string from a into b. The wells' capacitance
* to the deep n-well (about 0.2 pF in all at tt) is not in this netlist.
* The PMOS half conducts little at vcm. It keeps a switch closed if b rises toward vdd at start-up.

* A unit is 0.69 x 47.5 um, 22.9 kOhm with its head at tt. A 1.41 um unit matches twice as well,
* but its body capacitance lags the A path by 1.8 ns at code 15 against 0.44 ns here.

* lower bit 0, 12 units
xrlower0_1 a lower0_1 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_2 lower0_1 lower0_2 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_3 lower0_2 lower0_3 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_4 lower0_3 lower0_4 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_5 lower0_4 lower0_5 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_6 lower0_5 lower0_6 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_7 lower0_6 lower0_7 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_8 lower0_7 lower0_8 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_9 lower0_8 lower0_9 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_10 lower0_9 lower0_10 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_11 lower0_10 lower0_11 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower0_12 lower0_11 lower0_end vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xnswitch_lower0 lower0_end code0 b lower0_well sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 36 um x 3/12, same share of its string
xpswitch_lower0 lower0_end code0b b vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half the NMOS, start-up path only
xntie_lower0 lower0_well code0 b lower0_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries well leakage only
xnclamp_lower0 lower0_well code0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, little leakage from b

* lower bit 1, 6 units
xrlower1_1 a lower1_1 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower1_2 lower1_1 lower1_2 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower1_3 lower1_2 lower1_3 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower1_4 lower1_3 lower1_4 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower1_5 lower1_4 lower1_5 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower1_6 lower1_5 lower1_end vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xnswitch_lower1 lower1_end code1 b lower1_well sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 36 um x 3/6, same share of its string
xpswitch_lower1 lower1_end code1b b vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ half the NMOS, start-up path only
xntie_lower1 lower1_well code1 b lower1_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries well leakage only
xnclamp_lower1 lower1_well code1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, little leakage from b

* lower bit 2, 3 units
xrlower2_1 a lower2_1 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower2_2 lower2_1 lower2_2 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrlower2_3 lower2_2 lower2_end vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xnswitch_lower2 lower2_end code2 b lower2_well sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 0.4% of its string at ss
xpswitch_lower2 lower2_end code2b b vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the NMOS, start-up path only
xntie_lower2 lower2_well code2 b lower2_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries well leakage only
xnclamp_lower2 lower2_well code2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, little leakage from b

* offset, first string of 3 units
xroffset1_1 a offset1_1 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xroffset1_2 offset1_1 offset1_2 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xroffset1_3 offset1_2 offset1_end vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xnswitch_offset1 offset1_end code3 b offset1_well sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 0.4% of its string at ss
xpswitch_offset1 offset1_end code3b b vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the NMOS, start-up path only
xntie_offset1 offset1_well code3 b offset1_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries well leakage only
xnclamp_offset1 offset1_well code3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, little leakage from b

* offset, second string of 3 units
xroffset2_1 a offset2_1 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xroffset2_2 offset2_1 offset2_2 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xroffset2_3 offset2_2 offset2_end vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xnswitch_offset2 offset2_end code3 b offset2_well sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 0.4% of its string at ss
xpswitch_offset2 offset2_end code3b b vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the NMOS, start-up path only
xntie_offset2 offset2_well code3 b offset2_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries well leakage only
xnclamp_offset2 offset2_well code3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, little leakage from b

* upper bit 0, 16 units
xrupper0_1 a upper0_1 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_2 upper0_1 upper0_2 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_3 upper0_2 upper0_3 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_4 upper0_3 upper0_4 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_5 upper0_4 upper0_5 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_6 upper0_5 upper0_6 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_7 upper0_6 upper0_7 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_8 upper0_7 upper0_8 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_9 upper0_8 upper0_9 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_10 upper0_9 upper0_10 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_11 upper0_10 upper0_11 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_12 upper0_11 upper0_12 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_13 upper0_12 upper0_13 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_14 upper0_13 upper0_14 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_15 upper0_14 upper0_15 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper0_16 upper0_15 upper0_end vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xnswitch_upper0 upper0_end upper0 b upper0_well sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 $ 36 um x 3/16, same share of its string
xpswitch_upper0 upper0_end upper0b b vdd sky130_fd_pr__pfet_01v8 w=3.375 l=0.15 ad=0.97875 as=0.97875 pd=7.33 ps=7.33 $ half the NMOS, start-up path only
xntie_upper0 upper0_well upper0 b upper0_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries well leakage only
xnclamp_upper0 upper0_well upper0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, little leakage from b

* upper bit 1, 8 units
xrupper1_1 a upper1_1 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper1_2 upper1_1 upper1_2 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper1_3 upper1_2 upper1_3 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper1_4 upper1_3 upper1_4 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper1_5 upper1_4 upper1_5 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper1_6 upper1_5 upper1_6 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper1_7 upper1_6 upper1_7 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper1_8 upper1_7 upper1_end vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xnswitch_upper1 upper1_end upper1 b upper1_well sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 36 um x 3/8, same share of its string
xpswitch_upper1 upper1_end upper1b b vdd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 $ half the NMOS, start-up path only
xntie_upper1 upper1_well upper1 b upper1_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries well leakage only
xnclamp_upper1 upper1_well upper1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, little leakage from b

* upper bit 2, 4 units
xrupper2_1 a upper2_1 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper2_2 upper2_1 upper2_2 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper2_3 upper2_2 upper2_3 vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xrupper2_4 upper2_3 upper2_end vss sky130_fd_pr__res_high_po w=0.69 l=47.5 $ unit, 22.9 kOhm
xnswitch_upper2 upper2_end upper2 b upper2_well sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 36 um x 3/4, same share of its string
xpswitch_upper2 upper2_end upper2b b vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ half the NMOS, start-up path only
xntie_upper2 upper2_well upper2 b upper2_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries well leakage only
xnclamp_upper2 upper2_well upper2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, little leakage from b

.ends paltra_bank
