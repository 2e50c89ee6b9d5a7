* PALTRA integrator reset switch
.subckt paltra_reset_switch a b hold holdb vdd vss
xn a hold b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries the mid-rail on-resistance at ss_cold
xp a holdb b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ covers the upper half of the swing
.ends paltra_reset_switch
