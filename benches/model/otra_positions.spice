* PALTRA OTRA positions for the model
vsupply vdd 0 {vdd}
* vcm held, so the fold and reference follow no bench network
vvcm vcm 0 {vdd/2}
vawake pdawake 0 0
vawakeb pdbawake 0 {vdd}

* band-pass integrator, OTRA 1
xbp inpbp innbp outbp compbp vcm ibbp pdawake pdbawake vdd 0 paltra_otra
isinkbp ibbp 0 2u $ 2 uA, as paltra_bias gives each OTRA
vsensebpp netpbp inpbp 0
vsensebpn netnbp innbp 0
rabp netpbp vcm 127k noisy=0 $ Ra to the summer output
rx1bp netpbp vcm 124k noisy=0 $ Rx1
xcx1bpa netpbp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx1 units, as in the filter
xcx1bpb netpbp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx1bpc netpbp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx1bpd netpbp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx1bpe netpbp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx1bpf netpbp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx1bpg netpbp vcm sky130_fd_pr__cap_mim_m3_1 w=7.81 l=7.81
xc1bpa netnbp outbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C1 units, as in the filter
xc1bpb netnbp outbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1bpc netnbp outbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1bpd netnbp outbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1bpe netnbp outbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1bpf netnbp outbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1bpg netnbp outbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1bph netnbp outbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
rqbp outbp netnbp 562k noisy=0 $ Rq
rbbp netnbp vcm 70.3k noisy=0 $ Rb from vlp
xcleadbpa netnbp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 3 lead MIM units, as in the filter
xcleadbpb netnbp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadbpc netnbp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrzbp compbp zerobp 0 sky130_fd_pr__res_high_po w=1.41 l=31.31 $ Rz1, as in the filter
xccbpa zerobp outbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc1 half, as in the filter
xccbpb zerobp outbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc1 half
rloadbp outbp vcm 70.3k noisy=0 $ Rc into OTRA 2
cloadbp outbp vcm 10p $ next stage, as the fixture
rnextbp outbp vcm 100k noisy=0 $ next stage
cwirebp outbp 0 0.04p $ wires
iinjbpp 0 netpbp dc 0 ac 0
iinjbpn 0 netnbp dc 0 ac 0

* low-pass integrator, OTRA 2
xlp inplp innlp outlp complp vcm iblp pdawake pdbawake vdd 0 paltra_otra
isinklp iblp 0 2u $ 2 uA, as paltra_bias gives each OTRA
vsenselpp netplp inplp 0
vsenselpn netnlp innlp 0
rclp netplp vcm 70.3k noisy=0 $ Rc from vbp
xcx2lpa netplp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cx2 units, as in the filter
xcx2lpb netplp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx2lpc netplp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx2lpd netplp vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx2lpe netplp vcm sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xc2lpa netnlp outlp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C2 units, as in the filter
xc2lpb netnlp outlp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2lpc netnlp outlp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2lpd netnlp outlp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2lpe netnlp outlp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2lpf netnlp outlp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2lpg netnlp outlp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2lph netnlp outlp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* DC feedback that holds the input offset current, as Rq does for OTRA 1
rdclp outlp netnlp 562k noisy=0
rx2lp netnlp vcm 70.3k noisy=0 $ Rx2
xcleadlpa netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 11 lead MIM units, as in the filter
xcleadlpb netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlpc netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlpd netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlpe netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlpf netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlpg netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlph netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlpi netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlpj netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcleadlpk netnlp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcclpa complp outlp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc2 half, as in the filter
xcclpb complp outlp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cc2 half
rloadlp outlp vcm 35k noisy=0 $ Rb and the on strings near code 8
cloadlp outlp 0 2.3p $ fixture load, wires and bank wells
iinjlpp 0 netplp dc 0 ac 0
iinjlpn 0 netnlp dc 0 ac 0

* summer, OTRA 3
xsum inpsum innsum outsum compsum vcm ibsum pdawake pdbawake vdd 0 paltra_otra
isinksum ibsum 0 2u $ 2 uA, as paltra_bias gives each OTRA
vsensesump netpsum inpsum 0
vsensesumn netnsum innsum 0
rtiesum netpsum vcm 1 noisy=0 $ p pin at vcm, sensed
rinsum netnsum vcm 7.8k noisy=0 $ Rin beside the bank's 8.4 kOhm
r2sum outsum netnsum 50.1k noisy=0 $ R2
xccsum compsum outsum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ Cc3, as in the filter
rloadsum outsum vcm 127k noisy=0 $ Ra into OTRA 1
cloadsum outsum 0 0.2p $ Ca, wires and string bodies
iinjsump 0 netpsum dc 0 ac 0
iinjsumn 0 netnsum dc 0 ac 0
