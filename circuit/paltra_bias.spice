* PALTRA bias and ready timer
.subckt paltra_bias ibias pd pdb ready readyb ib1 ib2 ib3 vdd vss

* buffer pd
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three OTRA gates, long for low leakage
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for equal edges
xpln pdlocal pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local loads only
xplp pdlocal pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local loads only

* steer reference to vss
xsteer ibias pdlocal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA at a few mV, long for low leakage awake

* reference with self-biased cascode
* The 1 uA through xrcasc lifts the cascode gates 0.14 V above the mirror gates, so the mirror drains sit near 0.18 V
* and the outputs still work at the 0.35 V that a stand-in OTRA load reaches at ss_cold.
xrcasc ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=140 $ about 0.14 V at 1 uA
xref0c gate ibias ref0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, short for a small ibias load
xref0 ref0 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching

* output 1
xo1ac ib1 ibias o1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xo1bc ib1 ibias o1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xo1a o1 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, two for 2 uA
xo1b o1 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, two for 2 uA

* output 2
xo2ac ib2 ibias o2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xo2bc ib2 ibias o2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xo2a o2 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, two for 2 uA
xo2b o2 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, two for 2 uA

* output 3
xo3ac ib3 ibias o3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xo3bc ib3 ibias o3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xo3a o3 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, two for 2 uA
xo3b o3 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, two for 2 uA

* copy of the reference for the ramp
xrampc pramp ibias ramp0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xramp0 ramp0 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, the exact 1 uA
xpdiode pramp pramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so the sink keeps 0.4 V at ss_cold and 1.62 V
xpoff pramp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the PMOS copies off in power-down

* timing capacitor charged from vss
* The ramp rises at the exact 1 uA until it reaches the gate-source voltage that a matched detector needs for the
* same 1 uA, so the delay follows C times that voltage and carries no supply term.
xpramp ramp pramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpdiode, 1 uA into the ramp
xctime ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 $ 1.64 pF, centres the release between bias settling and 2.6 us
xrampclear ramp pdlocal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp at vss in power-down

* detector at a matched gate-source voltage
* At 0.42/8 the detector's gate voltage at 1 uA hardly moves with temperature, and it is highest at ss, where the
* OTRA bias settles slowest.
xptrip det pramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpdiode, 1 uA trip current
xdet det ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips near 1 V, flat over temperature
xdetpull det pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds det high in power-down

* gate ready with pdb
xdonen done det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic, long for low leakage
xdonep done det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, long for low leakage
xnanda readyb done nandmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at twice the width
xnandb nandmid pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at twice the width
xnandc readyb done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xnandd readyb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xreadyn ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
xreadyp ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two switch gates

.ends paltra_bias
