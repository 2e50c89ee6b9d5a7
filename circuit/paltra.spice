* PALTRA top level
.subckt paltra vdd vss vcm ibias pd code0 code1 code2 code3 vin vbp vlp

* bias and release
xbias ibias pd pdb ready readyb ib1 ib2 ib3 vdd vss paltra_bias $ 2 uA to each OTRA

* Rin, R2 and the bank share one 0.69 um unit, so R2 G1(code) and R2/Rin are unit counts.
* Rb, Rc, Ra, Rq and the balance resistors are 1.41 um wide, which halves the poly-width shift of
* f0 and BW at the process corners; at 2.85 um they alone would fill the resistor area.

* summer, OTRA 3
xotra3 p3 n3 vsum comp3 vcm ib3 pd pdb vdd vss paltra_otra $ one cell in all three positions
* Rp3 gives the p input the summing node's resistance to vcm, so the conveyor's bias noise and supply
* coupling reach both inputs alike and cancel.
xrp3 p3 vcm vss sky130_fd_pr__res_high_po w=0.69 l=13.2 $ Rp3 6.8k, Rin, R2 and the bank in parallel
xrin1 vin rin1 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ Rin 16 units, 100.1k, gain (Rq/Ra)(R2/Rin)
xrin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin3 rin2 rin3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin4 rin3 rin4 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin5 rin4 rin5 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin6 rin5 rin6 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin7 rin6 rin7 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin8 rin7 rin8 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin9 rin8 rin9 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin10 rin9 rin10 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin11 rin10 rin11 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin12 rin11 rin12 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin13 rin12 rin13 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin14 rin13 rin14 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin15 rin14 rin15 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xrin16 rin15 n3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xr21 fb3 r21 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ R2 8 units, 50.1k, sets A_eff with the bank
xr22 r21 r22 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xr23 r22 r23 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xr24 r23 r24 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xr25 r24 r25 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xr26 r25 r26 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xr27 r26 r27 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xr28 r27 n3 vss sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit
xbank vlp n3 vcm code0 code1 code2 code3 vdd vss paltra_bank $ trim bank R1, same unit as R2
xcc3 comp3 vsum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ Cc3 0.3 pF, summer margin

* band-pass integrator, OTRA 1
xotra1 p1 n1 vbp comp1 vcm ib1 pd pdb vdd vss paltra_otra $ one cell in all three positions
xra1 vsum ra1 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ Ra 24 units, 126.9k, sets A_eff with Rb
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra6 ra5 ra6 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra7 ra6 ra7 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra8 ra7 ra8 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra9 ra8 ra9 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra10 ra9 ra10 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra11 ra10 ra11 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra12 ra11 ra12 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra13 ra12 ra13 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra14 ra13 ra14 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra15 ra14 ra15 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra16 ra15 ra16 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra17 ra16 ra17 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra18 ra17 ra18 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra19 ra18 ra19 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra20 ra19 ra20 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra21 ra20 ra21 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra22 ra21 ra22 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra23 ra22 ra23 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xra24 ra23 p1 vss sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit
xca p1 vsum sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ Ca 136 fF, cancels R2 Cc3 and the body lag of Ra and the bank
* Rx1 gives the p input the n input's conductance, so r_in scales both inputs alike. The p input
* carries about 3.0 pF less than the n input. The lead that r_in makes on the vsum path then cancels
* the part of the summer lag that r_in adds (18 ns at tt), and follows it over temperature.
xrx11 p1 rx11 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ Rx1 23 units, Gq + Gb - Ga
xrx12 rx11 rx12 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx13 rx12 rx13 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx14 rx13 rx14 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx15 rx14 rx15 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx16 rx15 rx16 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx17 rx16 rx17 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx18 rx17 rx18 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx19 rx18 rx19 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx110 rx19 rx110 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx111 rx110 rx111 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx112 rx111 rx112 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx113 rx112 rx113 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx114 rx113 rx114 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx115 rx114 rx115 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx116 rx115 rx116 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx117 rx116 rx117 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx118 rx117 rx118 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx119 rx118 rx119 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx120 rx119 rx120 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx121 rx120 rx121 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx122 rx121 rx122 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx123 rx122 vcm vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xcx1a p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx1 7.72 pF
xcx1b p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcx1c p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcx1d p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcx1e p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcx1f p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcx1g p1 vcm sky130_fd_pr__cap_mim_m3_1 w=7.81 l=7.81 $ Cx1 trim piece
xc1a n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 8 units of 1.27 pF, 12.3 pF with Cc1
xc1b n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc1c n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc1d n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc1e n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc1f n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc1g n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc1h n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
* The lead capacitance on n1 is MIM, because accumulated PMOS gate gains 2 to 3% with vcm over the supply
* range and would widen the band with the supply. MIM follows the capacitor corner, so the band falls with
* code at low C and rises at high C, and the widest and narrowest codes of the window are both code 0.
xclead1a n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ lead unit, 0.2 pF
xclead1b n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead1c n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
* Rz1 makes a lead with Cc1 that grows with res_high_po, as the loop's lag grows toward the high-RC hot end.
xrz1 comp1 zero1 vss sky130_fd_pr__res_high_po w=1.41 l=31.31 $ Rz1 7.5k, sets the lead at the RC-temperature ends
xcc1a zero1 vbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc1 2 pF, Miller, part of C1
xcc1b zero1 vbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc1 half
xrq1 n1 rq1 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ Rq 25 units, 562k, sets BW midway between the high-RC hot and low-RC cold ends
xrq2 rq1 rq2 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq3 rq2 rq3 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq4 rq3 rq4 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq5 rq4 rq5 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq6 rq5 rq6 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq7 rq6 rq7 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq8 rq7 rq8 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq9 rq8 rq9 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq10 rq9 rq10 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq11 rq10 rq11 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq12 rq11 rq12 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq13 rq12 rq13 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq14 rq13 rq14 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq15 rq14 rq15 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq16 rq15 rq16 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq17 rq16 rq17 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq18 rq17 rq18 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq19 rq18 rq19 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq20 rq19 rq20 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq21 rq20 rq21 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq22 rq21 rq22 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq23 rq22 rq23 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq24 rq23 rq24 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrq25 rq24 fb1 vss sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit
xrb1 vlp rb1 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ Rb 13 units, 70.3k, base f0 with Rc
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrb13 rb12 n1 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xhold1 n1 fb1 readyb ready vdd vss paltra_reset_switch $ 10 um gates, 10.5 kOhm at ss_cold

* low-pass integrator, OTRA 2
xotra2 p2 n2 vlp comp2 vcm ib2 pd pdb vdd vss paltra_otra $ one cell in all three positions
xrc1 vbp rc1 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ Rc 13 units, 70.3k, base f0 with Rb
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc4 rc3 rc4 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc5 rc4 rc5 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc6 rc5 rc6 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc7 rc6 rc7 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc8 rc7 rc8 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc9 rc8 rc9 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc10 rc9 rc10 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc11 rc10 rc11 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc12 rc11 rc12 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrc13 rc12 p2 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xcrc p2 vbp sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ 16 fF, cancels the body lag of Rb and Rc
* Rx2 gives the n input Rc's conductance. The p input carries about 6.4 pF less than the n input, a
* lead through r_in that cancels the r_in Cc lag of both integrators and the OTRAs' own lag in the loop.
xcx2a p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx2 5.98 pF
xcx2b p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcx2c p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcx2d p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcx2e p2 vcm sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 $ Cx2 trim piece
xrx21 n2 rx21 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ Rx2 13 units, equal to Rc
xrx22 rx21 rx22 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx23 rx22 rx23 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx24 rx23 rx24 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx25 rx24 rx25 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx26 rx25 rx26 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx27 rx26 rx27 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx28 rx27 rx28 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx29 rx28 rx29 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx210 rx29 rx210 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx211 rx210 rx211 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx212 rx211 rx212 vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xrx213 rx212 vcm vss sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit
xc2a n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 8 units of 1.27 pF, 12.3 pF with Cc2
xc2b n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc2c n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc2d n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc2e n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc2f n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc2g n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xc2h n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
* lead capacitance on n2, MIM as on n1
xclead2a n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ lead unit, 0.2 pF
xclead2b n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2c n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2d n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2e n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2f n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2g n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2h n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2i n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2j n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xclead2k n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
xcc2a comp2 vlp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc2 2 pF, Miller, part of C2
xcc2b comp2 vlp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc2 half
xhold2 n2 fb2 readyb ready vdd vss paltra_reset_switch $ 10 um gates, 10.5 kOhm at ss_cold

* common-mode decoupling
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ holds vcm against input-stage kicks

* wire estimates
rw_fb1 vbp fb1 10
rw_fb2 vlp fb2 10
rw_fb3 vsum fb3 10
cw_vin vin vss 20f
cw_n3 n3 vss 50f
cw_p3 p3 vss 20f
cw_vsum vsum vss 30f
cw_p1 p1 vss 20f
cw_n1 n1 vss 30f
cw_vbp vbp vss 40f
cw_p2 p2 vss 20f
cw_n2 n2 vss 30f
cw_vlp vlp vss 40f
cw_comp1 comp1 vss 10f
cw_zero1 zero1 vss 10f
cw_comp2 comp2 vss 10f
cw_comp3 comp3 vss 10f
cw_vcm vcm vss 50f

* bank wells until the bank is drawn
* The on switches share one isolated p-well at vlp and the off switches one at vcm, each about
* 240 um of NMOS. These stand for the wells' capacitance to the deep n-well.
cw_bankwell_vlp vlp vss 250f
cw_bankwell_vcm vcm vss 250f
.ends paltra
