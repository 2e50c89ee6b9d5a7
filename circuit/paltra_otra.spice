* PALTRA transresistance amplifier
.subckt paltra_otra inp inn out comp vcm ib pd pdb vdd vss

* bias diode and reference device
xpbias1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA unit of every PMOS source
xpbias2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xpref gate ib vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ long so its drop matches xpnbias at 1 uA
xnref gate gate vcm vcm sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit of the input devices, body at vcm

* sink bias
xpnbias nbiastop ib vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ matches xpref
xpnbiasc nbias pcas nbiastop vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds xpnbias at the small drop of xpref
xnnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit of the input sinks, long for matching

* fold cascode bias
xppcastop pstack pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets about 0.2 V across the input sources
xppcas pcas pcas pstack vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same density as the fold devices
xnpcas pcas pcassink vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit, 1 uA
* The sink has its own diode so that pcas never waits on nbias, which waits on pcas.
xppcassink pcassink ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, 1 uA
xnpcassink pcassink pcassink vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit diode

* mirror cascode bias
xpncas ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, 1 uA
xnncas ncas ncas nstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the mirror cascodes
xnncasbot nstack ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets about 0.15 V across the mirror devices

* input current conveyor
* Each input device group and the reference device sit in their own isolated p-well with body tied to source.
xnp1 drainp gate inp inp sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 7 units for 7 uA, weak inversion for the lowest input resistance
xnp2 drainp gate inp inp sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnp3 drainp gate inp inp sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnp4 drainp gate inp inp sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnp5 drainp gate inp inp sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnp6 drainp gate inp inp sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnp7 drainp gate inp inp sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnn1 drainn gate inn inn sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xnp
xnn2 drainn gate inn inn sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnn3 drainn gate inn inn sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnn4 drainn gate inn inn sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnn5 drainn gate inn inn sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnn6 drainn gate inn inn sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnn7 drainn gate inn inn sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkp1 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 7 units for 7 uA, class-A room for 6 uA of input current
xnsinkp2 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkp3 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkp4 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkp5 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkp6 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkp7 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkn1 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xnsinkp
xnsinkn2 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkn3 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkn4 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkn5 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkn6 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xnsinkn7 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xpsourcep drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=2 ad=38.28 as=38.28 pd=264.6 ps=264.6 $ 14.5 uA, input bias plus 7.5 uA of fold bias
xpsourcen drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=2 ad=38.28 as=38.28 pd=264.6 ps=264.6 $ matches xpsourcep

* fold devices
xpfoldp mirror pcas drainp vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 7.5 uA, 1.5 to 13.5 uA with signal, weak inversion for headroom
xpfoldn comp pcas drainn vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xpfoldp

* current differencing mirror
xnmirrorc mirror ncas mirrorlow vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ low-voltage cascode, short for a fast mirror pole
xnmirror mirrorlow mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 7.5 uA at 0.15 V, long for matching
xnsinkc comp ncas sinklow vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ cascode raises the comp impedance
xnsink sinklow mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matches xnmirror

* output stage
xnout out comp vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ gm near 1 mS for the output pole, sinks 85 uA at 0.45 V
xpout out ib vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 ad=111.4 as=111.4 pd=768.6 ps=768.6 $ 43 uA, sources 41.5 uA into 13 kOhm at 1.35 V and 1.62 V supply

* start-up boost
* The ib line carries about 12 pF of PMOS gate, which 2 uA alone would slew from vdd in 6 us. Until the sink
* bias wakes, det stays high and xboost pulls ib down, then xdetn takes det low and the boost ends.
xdetp1 det vss detmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, two in series for under 1 uA at ff_hot
xdetp2 detmid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the pull-up
xdetn1 det nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit, trips at a fraction of final bias
xdetn2 det nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit
xdetn3 det nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit
xboost ib det boostlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 uA, slews ib in 0.5 us
xboosten boostlow pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no boost in power-down

* power-down clamps
* The bias block cuts the ib sink in power-down, so these only hold gates at the rail that turns their devices off.
xsib ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xspcas pcas pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsdrainp drainp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsdrainn drainn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsgate gate pd vcm vcm sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the common gate to vcm, not vss, so the reference device body diode stays off
xsnbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xspcassink pcassink pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsncas ncas pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsmirror mirror pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage
xscomp comp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage
.ends
