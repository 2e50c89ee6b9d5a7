* PALTRA trim conductance bank
.subckt paltra_bank a b c code0 code1 code2 code3 vdd vss

* code complements
xninv0 code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpinv0 code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xninv1 code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpinv1 code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xninv2 code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpinv2 code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xninv3 code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpinv3 code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage

* segment lines, code3 and code2
xpseg0a seg0_stack code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpseg0b seg0 code2 seg0_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnseg0a seg0 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnseg0b seg0 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpseg1a seg1_stack code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpseg1b seg1 code2b seg1_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnseg1a seg1 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnseg1b seg1 code2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpseg2a seg2_stack code3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpseg2b seg2 code2 seg2_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnseg2a seg2 code3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnseg2b seg2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpseg3a seg3_stack code3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpseg3b seg3 code2b seg3_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnseg3a seg3 code3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnseg3b seg3 code2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnseg0inv seg0b seg0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpseg0inv seg0b seg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnseg1inv seg1b seg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpseg1inv seg1b seg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnseg2inv seg2b seg2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpseg2inv seg2b seg2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnseg3inv seg3b seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpseg3inv seg3b seg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage

* bit enables, one per bit and segment
xpen0_0a en0_0_stack code0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpen0_0b en0_0 seg0b en0_0_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnen0_0a en0_0 code0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen0_0b en0_0 seg0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen0_0inv en0_0b en0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen0_0inv en0_0b en0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen0_1a en0_1_stack code0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpen0_1b en0_1 seg1b en0_1_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnen0_1a en0_1 code0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen0_1b en0_1 seg1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen0_1inv en0_1b en0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen0_1inv en0_1b en0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen0_2a en0_2_stack code0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpen0_2b en0_2 seg2b en0_2_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnen0_2a en0_2 code0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen0_2b en0_2 seg2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen0_2inv en0_2b en0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen0_2inv en0_2b en0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen0_3a en0_3_stack code0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpen0_3b en0_3 seg3b en0_3_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnen0_3a en0_3 code0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen0_3b en0_3 seg3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen0_3inv en0_3b en0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen0_3inv en0_3b en0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen1_0a en1_0_stack code1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpen1_0b en1_0 seg0b en1_0_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnen1_0a en1_0 code1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen1_0b en1_0 seg0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen1_0inv en1_0b en1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen1_0inv en1_0b en1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen1_1a en1_1_stack code1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpen1_1b en1_1 seg1b en1_1_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnen1_1a en1_1 code1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen1_1b en1_1 seg1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen1_1inv en1_1b en1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen1_1inv en1_1b en1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen1_2a en1_2_stack code1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpen1_2b en1_2 seg2b en1_2_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnen1_2a en1_2 code1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen1_2b en1_2 seg2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen1_2inv en1_2b en1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen1_2inv en1_2b en1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen1_3a en1_3_stack code1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xpen1_3b en1_3 seg3b en1_3_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-up, static load
xnen1_3a en1_3 code1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen1_3b en1_3 seg3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xnen1_3inv en1_3b en1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage
xpen1_3inv en1_3b en1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for pA leakage

* Every string stays on b. A branch that is on ties its far end to a through an NMOS whose well
* sits at a, and a branch that is off ties it to c (vcm) through an NMOS whose well sits at c. The
* conductance on b is then the same at every code, and the switches sit where the swing is small.
* Each switch NMOS is 320 um x (strings / units) wide, 0.5% of its branch at ss_cold, so every
* branch keeps the same ratio. The wells' capacitance to the deep n-well is not in this netlist.
* The PMOS half keeps an on switch closed if a rises toward vdd at start-up.

* offset of segments 1 to 3, 12 units
xroffset1_1 b offset1_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xroffset1_2 offset1_1 offset1_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_3 offset1_2 offset1_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_4 offset1_3 offset1_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_5 offset1_4 offset1_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_6 offset1_5 offset1_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_7 offset1_6 offset1_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_8 offset1_7 offset1_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_9 offset1_8 offset1_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_10 offset1_9 offset1_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_11 offset1_10 offset1_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset1_12 offset1_11 offset1_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_offset1 offset1_end seg0b a a sky130_fd_pr__nfet_01v8 w=26.67 l=0.15 ad=7.7343 as=7.7343 pd=53.92 ps=53.92 $ 0.5% of the branch at ss_cold
xpon_offset1 offset1_end seg0 a vdd sky130_fd_pr__pfet_01v8 w=13.34 l=0.15 ad=3.8686 as=3.8686 pd=27.26 ps=27.26 $ half the NMOS, start-up path only
xnoff_offset1 offset1_end seg0 c c sky130_fd_pr__nfet_01v8 w=26.67 l=0.15 ad=7.7343 as=7.7343 pd=53.92 ps=53.92 $ matches the on switch

* offset of segments 2 and 3, 9 units
xroffset2_1 b offset2_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xroffset2_2 offset2_1 offset2_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset2_3 offset2_2 offset2_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset2_4 offset2_3 offset2_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset2_5 offset2_4 offset2_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset2_6 offset2_5 offset2_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset2_7 offset2_6 offset2_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset2_8 offset2_7 offset2_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset2_9 offset2_8 offset2_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_offset2 offset2_end code3 a a sky130_fd_pr__nfet_01v8 w=35.56 l=0.15 ad=10.3124 as=10.3124 pd=71.7 ps=71.7 $ 0.5% of the branch at ss_cold
xpon_offset2 offset2_end code3b a vdd sky130_fd_pr__pfet_01v8 w=17.78 l=0.15 ad=5.1562 as=5.1562 pd=36.14 ps=36.14 $ half the NMOS, start-up path only
xnoff_offset2 offset2_end code3b c c sky130_fd_pr__nfet_01v8 w=35.56 l=0.15 ad=10.3124 as=10.3124 pd=71.7 ps=71.7 $ matches the on switch

* offset of segment 3, 2 strings of 13 units
xroffset3_a_1 b offset3_a_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xroffset3_a_2 offset3_a_1 offset3_a_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_3 offset3_a_2 offset3_a_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_4 offset3_a_3 offset3_a_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_5 offset3_a_4 offset3_a_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_6 offset3_a_5 offset3_a_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_7 offset3_a_6 offset3_a_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_8 offset3_a_7 offset3_a_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_9 offset3_a_8 offset3_a_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_10 offset3_a_9 offset3_a_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_11 offset3_a_10 offset3_a_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_12 offset3_a_11 offset3_a_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_a_13 offset3_a_12 offset3_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_1 b offset3_b_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_2 offset3_b_1 offset3_b_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_3 offset3_b_2 offset3_b_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_4 offset3_b_3 offset3_b_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_5 offset3_b_4 offset3_b_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_6 offset3_b_5 offset3_b_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_7 offset3_b_6 offset3_b_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_8 offset3_b_7 offset3_b_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_9 offset3_b_8 offset3_b_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_10 offset3_b_9 offset3_b_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_11 offset3_b_10 offset3_b_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_12 offset3_b_11 offset3_b_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xroffset3_b_13 offset3_b_12 offset3_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_offset3 offset3_end seg3 a a sky130_fd_pr__nfet_01v8 w=49.23 l=0.15 ad=14.2767 as=14.2767 pd=99.04 ps=99.04 $ 0.5% of the branch at ss_cold
xpon_offset3 offset3_end seg3b a vdd sky130_fd_pr__pfet_01v8 w=24.61 l=0.15 ad=7.1369 as=7.1369 pd=49.8 ps=49.8 $ half the NMOS, start-up path only
xnoff_offset3 offset3_end seg3b c c sky130_fd_pr__nfet_01v8 w=49.23 l=0.15 ad=14.2767 as=14.2767 pd=99.04 ps=99.04 $ matches the on switch

* code0 in segment 0, 52 units
xrbit0_seg0_1 b bit0_seg0_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xrbit0_seg0_2 bit0_seg0_1 bit0_seg0_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_3 bit0_seg0_2 bit0_seg0_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_4 bit0_seg0_3 bit0_seg0_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_5 bit0_seg0_4 bit0_seg0_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_6 bit0_seg0_5 bit0_seg0_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_7 bit0_seg0_6 bit0_seg0_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_8 bit0_seg0_7 bit0_seg0_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_9 bit0_seg0_8 bit0_seg0_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_10 bit0_seg0_9 bit0_seg0_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_11 bit0_seg0_10 bit0_seg0_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_12 bit0_seg0_11 bit0_seg0_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_13 bit0_seg0_12 bit0_seg0_13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_14 bit0_seg0_13 bit0_seg0_14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_15 bit0_seg0_14 bit0_seg0_15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_16 bit0_seg0_15 bit0_seg0_16 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_17 bit0_seg0_16 bit0_seg0_17 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_18 bit0_seg0_17 bit0_seg0_18 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_19 bit0_seg0_18 bit0_seg0_19 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_20 bit0_seg0_19 bit0_seg0_20 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_21 bit0_seg0_20 bit0_seg0_21 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_22 bit0_seg0_21 bit0_seg0_22 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_23 bit0_seg0_22 bit0_seg0_23 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_24 bit0_seg0_23 bit0_seg0_24 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_25 bit0_seg0_24 bit0_seg0_25 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_26 bit0_seg0_25 bit0_seg0_26 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_27 bit0_seg0_26 bit0_seg0_27 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_28 bit0_seg0_27 bit0_seg0_28 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_29 bit0_seg0_28 bit0_seg0_29 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_30 bit0_seg0_29 bit0_seg0_30 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_31 bit0_seg0_30 bit0_seg0_31 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_32 bit0_seg0_31 bit0_seg0_32 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_33 bit0_seg0_32 bit0_seg0_33 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_34 bit0_seg0_33 bit0_seg0_34 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_35 bit0_seg0_34 bit0_seg0_35 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_36 bit0_seg0_35 bit0_seg0_36 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_37 bit0_seg0_36 bit0_seg0_37 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_38 bit0_seg0_37 bit0_seg0_38 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_39 bit0_seg0_38 bit0_seg0_39 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_40 bit0_seg0_39 bit0_seg0_40 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_41 bit0_seg0_40 bit0_seg0_41 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_42 bit0_seg0_41 bit0_seg0_42 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_43 bit0_seg0_42 bit0_seg0_43 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_44 bit0_seg0_43 bit0_seg0_44 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_45 bit0_seg0_44 bit0_seg0_45 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_46 bit0_seg0_45 bit0_seg0_46 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_47 bit0_seg0_46 bit0_seg0_47 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_48 bit0_seg0_47 bit0_seg0_48 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_49 bit0_seg0_48 bit0_seg0_49 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_50 bit0_seg0_49 bit0_seg0_50 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_51 bit0_seg0_50 bit0_seg0_51 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg0_52 bit0_seg0_51 bit0_seg0_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_bit0_seg0 bit0_seg0_end en0_0 a a sky130_fd_pr__nfet_01v8 w=6.15 l=0.15 ad=1.7835 as=1.7835 pd=12.88 ps=12.88 $ 0.5% of the branch at ss_cold
xpon_bit0_seg0 bit0_seg0_end en0_0b a vdd sky130_fd_pr__pfet_01v8 w=3.08 l=0.15 ad=0.8932 as=0.8932 pd=6.74 ps=6.74 $ half the NMOS, start-up path only
xnoff_bit0_seg0 bit0_seg0_end en0_0b c c sky130_fd_pr__nfet_01v8 w=6.15 l=0.15 ad=1.7835 as=1.7835 pd=12.88 ps=12.88 $ matches the on switch

* code0 in segment 1, 39 units
xrbit0_seg1_1 b bit0_seg1_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xrbit0_seg1_2 bit0_seg1_1 bit0_seg1_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_3 bit0_seg1_2 bit0_seg1_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_4 bit0_seg1_3 bit0_seg1_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_5 bit0_seg1_4 bit0_seg1_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_6 bit0_seg1_5 bit0_seg1_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_7 bit0_seg1_6 bit0_seg1_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_8 bit0_seg1_7 bit0_seg1_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_9 bit0_seg1_8 bit0_seg1_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_10 bit0_seg1_9 bit0_seg1_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_11 bit0_seg1_10 bit0_seg1_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_12 bit0_seg1_11 bit0_seg1_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_13 bit0_seg1_12 bit0_seg1_13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_14 bit0_seg1_13 bit0_seg1_14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_15 bit0_seg1_14 bit0_seg1_15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_16 bit0_seg1_15 bit0_seg1_16 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_17 bit0_seg1_16 bit0_seg1_17 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_18 bit0_seg1_17 bit0_seg1_18 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_19 bit0_seg1_18 bit0_seg1_19 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_20 bit0_seg1_19 bit0_seg1_20 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_21 bit0_seg1_20 bit0_seg1_21 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_22 bit0_seg1_21 bit0_seg1_22 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_23 bit0_seg1_22 bit0_seg1_23 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_24 bit0_seg1_23 bit0_seg1_24 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_25 bit0_seg1_24 bit0_seg1_25 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_26 bit0_seg1_25 bit0_seg1_26 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_27 bit0_seg1_26 bit0_seg1_27 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_28 bit0_seg1_27 bit0_seg1_28 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_29 bit0_seg1_28 bit0_seg1_29 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_30 bit0_seg1_29 bit0_seg1_30 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_31 bit0_seg1_30 bit0_seg1_31 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_32 bit0_seg1_31 bit0_seg1_32 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_33 bit0_seg1_32 bit0_seg1_33 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_34 bit0_seg1_33 bit0_seg1_34 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_35 bit0_seg1_34 bit0_seg1_35 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_36 bit0_seg1_35 bit0_seg1_36 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_37 bit0_seg1_36 bit0_seg1_37 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_38 bit0_seg1_37 bit0_seg1_38 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg1_39 bit0_seg1_38 bit0_seg1_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_bit0_seg1 bit0_seg1_end en0_1 a a sky130_fd_pr__nfet_01v8 w=8.21 l=0.15 ad=2.3809 as=2.3809 pd=17 ps=17 $ 0.5% of the branch at ss_cold
xpon_bit0_seg1 bit0_seg1_end en0_1b a vdd sky130_fd_pr__pfet_01v8 w=4.11 l=0.15 ad=1.1919 as=1.1919 pd=8.8 ps=8.8 $ half the NMOS, start-up path only
xnoff_bit0_seg1 bit0_seg1_end en0_1b c c sky130_fd_pr__nfet_01v8 w=8.21 l=0.15 ad=2.3809 as=2.3809 pd=17 ps=17 $ matches the on switch

* code0 in segment 2, 28 units
xrbit0_seg2_1 b bit0_seg2_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xrbit0_seg2_2 bit0_seg2_1 bit0_seg2_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_3 bit0_seg2_2 bit0_seg2_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_4 bit0_seg2_3 bit0_seg2_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_5 bit0_seg2_4 bit0_seg2_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_6 bit0_seg2_5 bit0_seg2_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_7 bit0_seg2_6 bit0_seg2_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_8 bit0_seg2_7 bit0_seg2_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_9 bit0_seg2_8 bit0_seg2_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_10 bit0_seg2_9 bit0_seg2_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_11 bit0_seg2_10 bit0_seg2_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_12 bit0_seg2_11 bit0_seg2_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_13 bit0_seg2_12 bit0_seg2_13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_14 bit0_seg2_13 bit0_seg2_14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_15 bit0_seg2_14 bit0_seg2_15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_16 bit0_seg2_15 bit0_seg2_16 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_17 bit0_seg2_16 bit0_seg2_17 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_18 bit0_seg2_17 bit0_seg2_18 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_19 bit0_seg2_18 bit0_seg2_19 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_20 bit0_seg2_19 bit0_seg2_20 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_21 bit0_seg2_20 bit0_seg2_21 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_22 bit0_seg2_21 bit0_seg2_22 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_23 bit0_seg2_22 bit0_seg2_23 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_24 bit0_seg2_23 bit0_seg2_24 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_25 bit0_seg2_24 bit0_seg2_25 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_26 bit0_seg2_25 bit0_seg2_26 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_27 bit0_seg2_26 bit0_seg2_27 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg2_28 bit0_seg2_27 bit0_seg2_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_bit0_seg2 bit0_seg2_end en0_2 a a sky130_fd_pr__nfet_01v8 w=11.43 l=0.15 ad=3.3147 as=3.3147 pd=23.44 ps=23.44 $ 0.5% of the branch at ss_cold
xpon_bit0_seg2 bit0_seg2_end en0_2b a vdd sky130_fd_pr__pfet_01v8 w=5.71 l=0.15 ad=1.6559 as=1.6559 pd=12 ps=12 $ half the NMOS, start-up path only
xnoff_bit0_seg2 bit0_seg2_end en0_2b c c sky130_fd_pr__nfet_01v8 w=11.43 l=0.15 ad=3.3147 as=3.3147 pd=23.44 ps=23.44 $ matches the on switch

* code0 in segment 3, 21 units
xrbit0_seg3_1 b bit0_seg3_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xrbit0_seg3_2 bit0_seg3_1 bit0_seg3_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_3 bit0_seg3_2 bit0_seg3_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_4 bit0_seg3_3 bit0_seg3_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_5 bit0_seg3_4 bit0_seg3_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_6 bit0_seg3_5 bit0_seg3_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_7 bit0_seg3_6 bit0_seg3_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_8 bit0_seg3_7 bit0_seg3_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_9 bit0_seg3_8 bit0_seg3_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_10 bit0_seg3_9 bit0_seg3_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_11 bit0_seg3_10 bit0_seg3_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_12 bit0_seg3_11 bit0_seg3_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_13 bit0_seg3_12 bit0_seg3_13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_14 bit0_seg3_13 bit0_seg3_14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_15 bit0_seg3_14 bit0_seg3_15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_16 bit0_seg3_15 bit0_seg3_16 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_17 bit0_seg3_16 bit0_seg3_17 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_18 bit0_seg3_17 bit0_seg3_18 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_19 bit0_seg3_18 bit0_seg3_19 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_20 bit0_seg3_19 bit0_seg3_20 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit0_seg3_21 bit0_seg3_20 bit0_seg3_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_bit0_seg3 bit0_seg3_end en0_3 a a sky130_fd_pr__nfet_01v8 w=15.24 l=0.15 ad=4.4196 as=4.4196 pd=31.06 ps=31.06 $ 0.5% of the branch at ss_cold
xpon_bit0_seg3 bit0_seg3_end en0_3b a vdd sky130_fd_pr__pfet_01v8 w=7.62 l=0.15 ad=2.2098 as=2.2098 pd=15.82 ps=15.82 $ half the NMOS, start-up path only
xnoff_bit0_seg3 bit0_seg3_end en0_3b c c sky130_fd_pr__nfet_01v8 w=15.24 l=0.15 ad=4.4196 as=4.4196 pd=31.06 ps=31.06 $ matches the on switch

* code1 in segment 0, 25 units
xrbit1_seg0_1 b bit1_seg0_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xrbit1_seg0_2 bit1_seg0_1 bit1_seg0_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_3 bit1_seg0_2 bit1_seg0_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_4 bit1_seg0_3 bit1_seg0_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_5 bit1_seg0_4 bit1_seg0_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_6 bit1_seg0_5 bit1_seg0_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_7 bit1_seg0_6 bit1_seg0_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_8 bit1_seg0_7 bit1_seg0_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_9 bit1_seg0_8 bit1_seg0_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_10 bit1_seg0_9 bit1_seg0_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_11 bit1_seg0_10 bit1_seg0_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_12 bit1_seg0_11 bit1_seg0_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_13 bit1_seg0_12 bit1_seg0_13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_14 bit1_seg0_13 bit1_seg0_14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_15 bit1_seg0_14 bit1_seg0_15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_16 bit1_seg0_15 bit1_seg0_16 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_17 bit1_seg0_16 bit1_seg0_17 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_18 bit1_seg0_17 bit1_seg0_18 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_19 bit1_seg0_18 bit1_seg0_19 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_20 bit1_seg0_19 bit1_seg0_20 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_21 bit1_seg0_20 bit1_seg0_21 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_22 bit1_seg0_21 bit1_seg0_22 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_23 bit1_seg0_22 bit1_seg0_23 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_24 bit1_seg0_23 bit1_seg0_24 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg0_25 bit1_seg0_24 bit1_seg0_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_bit1_seg0 bit1_seg0_end en1_0 a a sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 0.5% of the branch at ss_cold
xpon_bit1_seg0 bit1_seg0_end en1_0b a vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ half the NMOS, start-up path only
xnoff_bit1_seg0 bit1_seg0_end en1_0b c c sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ matches the on switch

* code1 in segment 1, 19 units
xrbit1_seg1_1 b bit1_seg1_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xrbit1_seg1_2 bit1_seg1_1 bit1_seg1_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_3 bit1_seg1_2 bit1_seg1_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_4 bit1_seg1_3 bit1_seg1_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_5 bit1_seg1_4 bit1_seg1_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_6 bit1_seg1_5 bit1_seg1_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_7 bit1_seg1_6 bit1_seg1_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_8 bit1_seg1_7 bit1_seg1_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_9 bit1_seg1_8 bit1_seg1_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_10 bit1_seg1_9 bit1_seg1_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_11 bit1_seg1_10 bit1_seg1_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_12 bit1_seg1_11 bit1_seg1_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_13 bit1_seg1_12 bit1_seg1_13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_14 bit1_seg1_13 bit1_seg1_14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_15 bit1_seg1_14 bit1_seg1_15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_16 bit1_seg1_15 bit1_seg1_16 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_17 bit1_seg1_16 bit1_seg1_17 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_18 bit1_seg1_17 bit1_seg1_18 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg1_19 bit1_seg1_18 bit1_seg1_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_bit1_seg1 bit1_seg1_end en1_1 a a sky130_fd_pr__nfet_01v8 w=16.84 l=0.15 ad=4.8836 as=4.8836 pd=34.26 ps=34.26 $ 0.5% of the branch at ss_cold
xpon_bit1_seg1 bit1_seg1_end en1_1b a vdd sky130_fd_pr__pfet_01v8 w=8.42 l=0.15 ad=2.4418 as=2.4418 pd=17.42 ps=17.42 $ half the NMOS, start-up path only
xnoff_bit1_seg1 bit1_seg1_end en1_1b c c sky130_fd_pr__nfet_01v8 w=16.84 l=0.15 ad=4.8836 as=4.8836 pd=34.26 ps=34.26 $ matches the on switch

* code1 in segment 2, 2 strings of 27 units
xrbit1_seg2_a_1 b bit1_seg2_a_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xrbit1_seg2_a_2 bit1_seg2_a_1 bit1_seg2_a_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_3 bit1_seg2_a_2 bit1_seg2_a_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_4 bit1_seg2_a_3 bit1_seg2_a_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_5 bit1_seg2_a_4 bit1_seg2_a_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_6 bit1_seg2_a_5 bit1_seg2_a_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_7 bit1_seg2_a_6 bit1_seg2_a_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_8 bit1_seg2_a_7 bit1_seg2_a_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_9 bit1_seg2_a_8 bit1_seg2_a_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_10 bit1_seg2_a_9 bit1_seg2_a_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_11 bit1_seg2_a_10 bit1_seg2_a_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_12 bit1_seg2_a_11 bit1_seg2_a_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_13 bit1_seg2_a_12 bit1_seg2_a_13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_14 bit1_seg2_a_13 bit1_seg2_a_14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_15 bit1_seg2_a_14 bit1_seg2_a_15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_16 bit1_seg2_a_15 bit1_seg2_a_16 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_17 bit1_seg2_a_16 bit1_seg2_a_17 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_18 bit1_seg2_a_17 bit1_seg2_a_18 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_19 bit1_seg2_a_18 bit1_seg2_a_19 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_20 bit1_seg2_a_19 bit1_seg2_a_20 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_21 bit1_seg2_a_20 bit1_seg2_a_21 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_22 bit1_seg2_a_21 bit1_seg2_a_22 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_23 bit1_seg2_a_22 bit1_seg2_a_23 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_24 bit1_seg2_a_23 bit1_seg2_a_24 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_25 bit1_seg2_a_24 bit1_seg2_a_25 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_26 bit1_seg2_a_25 bit1_seg2_a_26 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_a_27 bit1_seg2_a_26 bit1_seg2_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_1 b bit1_seg2_b_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_2 bit1_seg2_b_1 bit1_seg2_b_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_3 bit1_seg2_b_2 bit1_seg2_b_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_4 bit1_seg2_b_3 bit1_seg2_b_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_5 bit1_seg2_b_4 bit1_seg2_b_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_6 bit1_seg2_b_5 bit1_seg2_b_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_7 bit1_seg2_b_6 bit1_seg2_b_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_8 bit1_seg2_b_7 bit1_seg2_b_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_9 bit1_seg2_b_8 bit1_seg2_b_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_10 bit1_seg2_b_9 bit1_seg2_b_10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_11 bit1_seg2_b_10 bit1_seg2_b_11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_12 bit1_seg2_b_11 bit1_seg2_b_12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_13 bit1_seg2_b_12 bit1_seg2_b_13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_14 bit1_seg2_b_13 bit1_seg2_b_14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_15 bit1_seg2_b_14 bit1_seg2_b_15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_16 bit1_seg2_b_15 bit1_seg2_b_16 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_17 bit1_seg2_b_16 bit1_seg2_b_17 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_18 bit1_seg2_b_17 bit1_seg2_b_18 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_19 bit1_seg2_b_18 bit1_seg2_b_19 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_20 bit1_seg2_b_19 bit1_seg2_b_20 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_21 bit1_seg2_b_20 bit1_seg2_b_21 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_22 bit1_seg2_b_21 bit1_seg2_b_22 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_23 bit1_seg2_b_22 bit1_seg2_b_23 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_24 bit1_seg2_b_23 bit1_seg2_b_24 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_25 bit1_seg2_b_24 bit1_seg2_b_25 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_26 bit1_seg2_b_25 bit1_seg2_b_26 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg2_b_27 bit1_seg2_b_26 bit1_seg2_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_bit1_seg2 bit1_seg2_end en1_2 a a sky130_fd_pr__nfet_01v8 w=23.7 l=0.15 ad=6.873 as=6.873 pd=47.98 ps=47.98 $ 0.5% of the branch at ss_cold
xpon_bit1_seg2 bit1_seg2_end en1_2b a vdd sky130_fd_pr__pfet_01v8 w=11.85 l=0.15 ad=3.4365 as=3.4365 pd=24.28 ps=24.28 $ half the NMOS, start-up path only
xnoff_bit1_seg2 bit1_seg2_end en1_2b c c sky130_fd_pr__nfet_01v8 w=23.7 l=0.15 ad=6.873 as=6.873 pd=47.98 ps=47.98 $ matches the on switch

* code1 in segment 3, 10 units
xrbit1_seg3_1 b bit1_seg3_1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit, 6.26 kOhm
xrbit1_seg3_2 bit1_seg3_1 bit1_seg3_2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg3_3 bit1_seg3_2 bit1_seg3_3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg3_4 bit1_seg3_3 bit1_seg3_4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg3_5 bit1_seg3_4 bit1_seg3_5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg3_6 bit1_seg3_5 bit1_seg3_6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg3_7 bit1_seg3_6 bit1_seg3_7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg3_8 bit1_seg3_7 bit1_seg3_8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg3_9 bit1_seg3_8 bit1_seg3_9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrbit1_seg3_10 bit1_seg3_9 bit1_seg3_end vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xnon_bit1_seg3 bit1_seg3_end en1_3 a a sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 0.5% of the branch at ss_cold
xpon_bit1_seg3 bit1_seg3_end en1_3b a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half the NMOS, start-up path only
xnoff_bit1_seg3 bit1_seg3_end en1_3b c c sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches the on switch
.ends paltra_bank
