PALTRA model block: unit resistors and capacitors
.include $SIGNOFF_HEADER

vmid mid 0 {vdd/2}

* resistor units, one end driven, body at vss
vr069 r069top mid dc 0 ac 1
xr069 r069top r069end 0 sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit of Rin, R2 and the bank
vs069 r069end mid 0
vr069long r069longtop mid dc 0 ac 1
xr069long r069longtop r069longend 0 sky130_fd_pr__res_high_po w=0.69 l=24.3 $ twice the length, splits head from body
vs069long r069longend mid 0
vr141a r141atop mid dc 0 ac 1
xr141a r141atop r141aend 0 sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit of Ra
vs141a r141aend mid 0
vr141b r141btop mid dc 0 ac 1
xr141b r141btop r141bend 0 sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit of Rb, Rc, Rx1 and Rx2
vs141b r141bend mid 0
vr141q r141qtop mid dc 0 ac 1
xr141q r141qtop r141qend 0 sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit of Rq
vs141q r141qend mid 0

* resistor bodies, both ends driven
vb069 b069 mid dc 0 ac 1
xb069 b069 b069 0 sky130_fd_pr__res_high_po w=0.69 l=12.15 $ unit of Rin, R2 and the bank
vb141a b141a mid dc 0 ac 1
xb141a b141a b141a 0 sky130_fd_pr__res_high_po w=1.41 l=21.72 $ unit of Ra
vb141b b141b mid dc 0 ac 1
xb141b b141b b141b 0 sky130_fd_pr__res_high_po w=1.41 l=22.24 $ unit of Rb, Rc, Rx1 and Rx2
vb141q b141q mid dc 0 ac 1
xb141q b141q b141q 0 sky130_fd_pr__res_high_po w=1.41 l=96.38 $ unit of Rq

* MIM units, top plate driven
vc25 c25 mid dc 0 ac 1
xc25 c25 mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit of C1, C2, Cx1 and Cx2
vc222 c222 mid dc 0 ac 1
xc222 c222 mid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Miller half, in the OTRA positions only
vc213 c213 mid dc 0 ac 1
xc213 c213 mid sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 $ Cx2 trim piece
vc121 c121 mid dc 0 ac 1
xc121 c121 mid sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ Cc3, in the OTRA positions only
vc81 c81 mid dc 0 ac 1
xc81 c81 mid sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ Ca
vc781 c781 mid dc 0 ac 1
xc781 c781 mid sky130_fd_pr__cap_mim_m3_1 w=7.81 l=7.81 $ Cx1 trim piece
vc268 c268 mid dc 0 ac 1
xc268 c268 mid sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ across Rc
vc985 c985 mid dc 0 ac 1
xc985 c985 mid sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ lead unit on n1 and n2

.control
* resistances at 1 Hz
ac lin 1 1 1
foreach unit 069 069long 141a 141b 141q
  let g = re(i(vs$unit))
  let r = 1/g
  echo "r{$unit}_ohm = $&r"
end
destroy

* capacitances at 250 kHz
ac lin 1 250e3 250e3
let omega = 2*pi*250e3
foreach unit 069 141a 141b 141q
  let c = -im(i(vb$unit))/omega
  echo "body{$unit}_f = $&c"
end
foreach unit 25 222 213 121 81 781 268 985
  let c = -im(i(vc$unit))/omega
  echo "mim{$unit}_f = $&c"
end
.endc
.end
