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

* timing capacitor and its 1 uA discharge
xprecharge ramp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp at vdd in power-down
xctime ramp vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ sets the ramp time
xdisc ramp ibias disc0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xdisc0 disc0 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, the exact 1 uA

* threshold at two thirds of vdd
* The ramp falls vdd/3 at the exact bench current, so the delay follows C times vdd. At the signoff corners the
* MIM spread and the supply move in opposite directions and cancel, while a supply-fixed threshold would leave
* the whole 11% MIM spread against a window of +/-11%.
xrtop vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=250 $ divider unit, 0.75 MOhm in all
xrmid tap tapmid vss sky130_fd_pr__res_high_po w=0.35 l=250 $ divider unit
xrbot tapmid tapbot vss sky130_fd_pr__res_high_po w=0.35 l=250 $ divider unit
xtapsw tapbot pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the divider, wide so its drop stays under 0.1%

* comparator
* Once the ramp is below the tap the whole tail sits on the cout side with no load current, so the comparator
* draws nothing after ready and the block current drops by 1 uA at the trip.
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 1 uA tail
xinramp diode ramp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, long for low offset
xintap cout tap tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, long for low offset
xloaddiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, long for gain
xloadout cout diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, long for gain
xcoutpull cout pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds cout high while the tail is off

* gate ready with pdb
xdonen done cout vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic, long for low leakage
xdonep done cout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, long for low leakage
xnanda readyb done nandmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at twice the width
xnandb nandmid pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair at twice the width
xnandc readyb done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xnandd readyb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xreadyn ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
xreadyp ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two switch gates

.ends paltra_bias
