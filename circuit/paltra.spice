* PALTRA top level
.subckt paltra vdd vss vcm ibias pd code0 code1 code2 code3 vin vbp vlp

* bias and release
xbias ibias pd pdb ready readyb ib1 ib2 ib3 vdd vss paltra_bias $ 2 uA to each OTRA

* summer, OTRA 3
xotra3 vcm n3 vsum comp3 vcm ib3 pd pdb vdd vss paltra_otra $ one cell in all three positions
xrin1 vin rin12 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Rin 4 units, gain 2
xrin2 rin12 rin23 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Rin unit
xrin3 rin23 rin34 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Rin unit
xrin4 rin34 n3 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Rin unit
xr21 fb3 r212 vss sky130_fd_pr__res_high_po w=0.69 l=51.75 $ R2 49.8k, R2 Rb/Ra = 1.0875 bank units
xr22 r212 n3 vss sky130_fd_pr__res_high_po w=0.69 l=51.75 $ R2 unit
xbank vlp n3 code0 code1 code2 code3 vdd vss paltra_bank $ trim bank R1
xcc3 comp3 vsum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ Cc3 0.3 pF, summer margin at code 0 and ff_hot

* band-pass integrator, OTRA 1
xotra1 p1 n1 vbp comp1 vcm ib1 pd pdb vdd vss paltra_otra $ one cell in all three positions
xra1 vsum ra12 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Ra 6 units, K_bp = 4
xra2 ra12 ra23 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Ra unit
xra3 ra23 ra34 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Ra unit
xra4 ra34 ra45 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Ra unit
xra5 ra45 ra56 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Ra unit
xra6 ra56 p1 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Ra unit
xca p1 vsum sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ Ca, Ra Ca = R2 Cc3 cancels summer lag
xcx1a p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx1 6.45 pF, cancels the C1 lead through r_in
xcx1b p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx1 unit
xcx1c p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx1 unit
xcx1d p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx1 unit
xcx1e p1 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx1 unit
xcx1f p1 vcm sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ Cx1 trim piece, sets 6.45 pF
xc1a n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 8 units, 10 pF with Cc1 making 12 pF
xc1b n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 unit, 1.25 pF
xc1c n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 unit, 1.25 pF
xc1d n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 unit, 1.25 pF
xc1e n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 unit, 1.25 pF
xc1f n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 unit, 1.25 pF
xc1g n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 unit, 1.25 pF
xc1h n1 fb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 unit, 1.25 pF
xcc1a comp1 vbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc1 2 pF, Miller, part of C1
xcc1b comp1 vbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc1 half
xrq1 n1 rq1 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq 22 units of 23.9k, sets BW 2% under 25 kHz at tt
xrq2 rq1 rq2 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq3 rq2 rq3 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq4 rq3 rq4 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq5 rq4 rq5 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq6 rq5 rq6 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq7 rq6 rq7 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq8 rq7 rq8 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq9 rq8 rq9 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq10 rq9 rq10 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq11 rq10 rq11 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq12 rq11 rq12 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq13 rq12 rq13 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq14 rq13 rq14 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq15 rq14 rq15 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq16 rq15 rq16 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq17 rq16 rq17 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq18 rq17 rq18 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq19 rq18 rq19 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq20 rq19 rq20 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq21 rq20 rq21 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrq22 rq21 fb1 vss sky130_fd_pr__res_high_po w=0.69 l=49.55 $ Rq unit
xrb1 vlp rb12 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Rb 3 units, base f0 189 kHz
xrb2 rb12 rb23 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Rb unit
xrb3 rb23 n1 vss sky130_fd_pr__res_high_po w=0.69 l=48.57 $ Rb unit
xhold1 n1 fb1 readyb ready vdd vss paltra_reset_switch $ 10 um gates, 10.5 kOhm at ss_cold

* low-pass integrator, OTRA 2
xotra2 p2 n2 vlp comp2 vcm ib2 pd pdb vdd vss paltra_otra $ one cell in all three positions
xrc1 vbp rc12 vss sky130_fd_pr__res_high_po w=0.69 l=42.13 $ Rc 61.1k, with r_in sets base f0
xrc2 rc12 rc23 vss sky130_fd_pr__res_high_po w=0.69 l=42.13 $ Rc unit
xrc3 rc23 p2 vss sky130_fd_pr__res_high_po w=0.69 l=42.13 $ Rc unit
xcx2a p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx2 6.45 pF, cancels the C2 lead through r_in
xcx2b p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx2 unit
xcx2c p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx2 unit
xcx2d p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx2 unit
xcx2e p2 vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx2 unit
xcx2f p2 vcm sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ Cx2 trim piece, sets 6.45 pF
xc2a n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 8 units, 10 pF with Cc2 making 12 pF
xc2b n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 unit, 1.25 pF
xc2c n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 unit, 1.25 pF
xc2d n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 unit, 1.25 pF
xc2e n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 unit, 1.25 pF
xc2f n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 unit, 1.25 pF
xc2g n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 unit, 1.25 pF
xc2h n2 fb2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 unit, 1.25 pF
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
cw_n3 n3 vss 30f
cw_vsum vsum vss 30f
cw_p1 p1 vss 20f
cw_n1 n1 vss 30f
cw_vbp vbp vss 40f
cw_p2 p2 vss 20f
cw_n2 n2 vss 30f
cw_vlp vlp vss 40f
cw_comp1 comp1 vss 10f
cw_comp2 comp2 vss 10f
cw_comp3 comp3 vss 10f
cw_vcm vcm vss 50f
.ends paltra
