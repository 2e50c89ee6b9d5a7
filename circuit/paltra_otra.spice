* PALTRA transresistance amplifier
.subckt paltra_otra inp inn out comp vcm ib pd pdb vdd vss

* bias diode and reference device
xpbias1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA unit of every PMOS source
xpbias2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xpref1 gate ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=4 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ 2 fingers of 9.5, long so its drop matches xpnbias at 1 uA
xpref2 gate ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=4 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ finger
xnref gate gate vcm vcm sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit of the input devices, body at vcm

* sink bias
xpnbias1 nbiastop ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=4 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ 2 fingers of 9.5, matches xpref
xpnbias2 nbiastop ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=4 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ finger
xpnbiasc nbias pcas nbiastop vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds xpnbias at the small drop of xpref
xnnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit of the input sinks, long for a low noise current

* sink bias start-up feed
* nbias charges about 1 pF of sink gates, which the 1 uA of xpnbias alone brings up in about 1 us after ib. A
* replica sink, xsinkrep, watches the line: while it carries less than xsinkref, sinktrip stays high, sinkdone
* low, and xsinkfeed feeds nbias from a copy of the sources. Once the replica wins, sinktrip falls, sinkdone rises
* and opens both the feed and the reference, so the feed latches off and draws nothing awake. The reference is
* a tenth of a unit because the latch turns tens of ns after the replica wins, while the feed carries nbias on.
* A supply ramp with pd held low starts the latch unarmed, but the reference pulls sinktrip up with the supply,
* so the feed also runs during the ramp.
xsinkrep sinktrip nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one sink unit, carries the sink current
xsinkref1 sinkref ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 fingers of 0.42, a tenth of a source unit, low for the latch delay
xsinkref2 sinkref ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ finger
xsinkarm sinktrip sinkdone sinkref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, opens the reference once latched
xsinkdonep sinkdone sinktrip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, minimum logic
xsinkdonen sinkdone sinktrip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, minimum logic
xsinkfeed sinkfeed ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L of a source unit at l=1, short for a strong feed
xsinkfeedsw nbias sinkdone sinkfeed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, opens the feed once latched
xsinkrearm sinktrip pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, rearms the feed in power-down

* fold cascode bias
* pstack sits one input-device gate-source voltage above vcm, as the common gate does, so the fold devices
* hold drainp at a fixed height above the inputs and the input devices' drain voltage does not follow vdd.
xppcastop1 pstack ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, 1 uA for the level and 1 uA for the replica
xppcastop2 pstack ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit
xnpstack pstack pstack vcm vcm sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input-device unit in the reference well, body at vcm
xppcas pcas pcas pstack vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold density at 1 uA
xnpcas pcas pcassink vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit, 1 uA
* The sink has its own diode so that pcas never waits on nbias, which waits on pcas.
xppcassink pcassink ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, 1 uA
xnpcassink pcassink pcassink vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit diode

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
xnsinkp1 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 7 units for 7 uA, class-A room for 6 uA, 0.48 V overdrive for a low noise current
xnsinkp2 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkp3 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkp4 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkp5 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkp6 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkp7 inp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkn1 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xnsinkp
xnsinkn2 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkn3 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkn4 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkn5 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkn6 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xnsinkn7 inn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
xpsourcep1 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 12 fingers of 9.6, 14 uA, input bias plus 7 uA of fold bias
xpsourcep2 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep3 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep4 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep5 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep6 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep7 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep8 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep9 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep10 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep11 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcep12 drainp ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen1 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matches xpsourcep
xpsourcen2 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen3 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen4 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen5 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen6 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen7 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen8 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen9 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen10 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen11 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger
xpsourcen12 drainn ib vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger

* fold devices
xpfoldp1 mirror pcas drainp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 fingers of 4, 7 uA, 1 to 13 uA with signal, small drain on the mirror node
xpfoldp2 mirror pcas drainp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger
xpfoldp3 mirror pcas drainp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger
xpfoldp4 mirror pcas drainp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger
xpfoldn1 comp pcas drainn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpfoldp
xpfoldn2 comp pcas drainn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger
xpfoldn3 comp pcas drainn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger
xpfoldn4 comp pcas drainn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger

* mirror cascode bias
xpncas ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, 1 uA
xnncas ncas ncas nstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the mirror cascodes
xnncasbot nstack ncas vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=16 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ triode, its width splits the room between the sink cascode at ff_hot and the mirror at ss_cold

* current differencing mirror
* Degeneration sets the mirror ratio by resistor matching and takes the devices' flicker out of the p path.
xnmirrorc1 mirror ncas mirrorlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 fingers of 2, low-voltage cascode, short for a fast mirror pole
xnmirrorc2 mirror ncas mirrorlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger
xnmirror1 mirrorlow mirror mirrorsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 fingers of 2, 7 uA, short so the p path lags about 1 ns
xnmirror2 mirrorlow mirror mirrorsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger
xrmirror mirrorsource vss vss sky130_fd_pr__res_high_po w=0.69 l=40 $ 20 kOhm, 0.14 V at 7 uA, short enough for the drawn mirror node's lag
xnsinkc1 comp ncas sinklow vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode raises the comp impedance
xnsinkc2 comp ncas sinklow vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger
xnsink1 sinklow mirror sinksource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xnmirror
xnsink2 sinklow mirror sinksource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger
xrsink sinksource vss vss sky130_fd_pr__res_high_po w=0.69 l=40 $ matches xrmirror

* output stage
xnout1 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 fingers of 6, gm near 1 mS for the output pole, sinks 85 uA at 0.45 V
xnout2 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xnout3 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xnout4 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xnout5 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xnout6 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xnout7 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xnout8 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xnout9 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xnout10 out comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finger
xpout1 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ 24 fingers of 15.2, 43 uA, sources 41.5 uA into 13 kOhm at 1.35 V and 1.62 V supply
xpout2 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout3 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout4 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout5 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout6 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout7 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout8 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout9 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout10 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout11 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout12 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout13 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout14 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout15 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout16 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout17 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout18 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout19 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout20 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout21 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout22 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout23 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger
xpout24 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=2 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ finger

* start-up boost
* The ib line carries about 12 pF of PMOS gate, which 2 uA alone would slew from vdd in 6 us. A replica of the
* sources, xtrip, watches the line itself: while it carries less than the weak pull-down, det stays high and
* xboost pulls ib down. Once the replica wins, trip rises, det falls and the pull-down turns off with it, so the
* boost latches off and draws nothing awake. The pull-down is not referenced to the bias and carries 0.98 to
* 2.27 uA over the corners against the 4 uA that xtrip gives at final bias, so the boost stops at 25 to 57% of
* the final current and the bias block's 2 uA settle the rest of the line. A supply ramp with pd held low
* starts with det high, so the boost also fires during the ramp.
xtrip1 trip ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 source units, 4 uA at final bias
xtrip2 trip ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtrip3 trip ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtrip4 trip ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtripdown1 trip det tripmid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, three in series, l=20 has a bad ss bin
xtripdown2 tripmid1 det tripmid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second of three
xtripdown3 tripmid2 det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ third of three
xdetp det trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, minimum logic
xdetn det trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, minimum logic
xboost ib det boostlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 uA, slews ib in 0.5 us
xboosten boostlow pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no boost in power-down

* power-down clamps
* The bias block cuts the ib sink in power-down, so these only hold gates at the rail that turns their devices off.
xsib ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xspcas pcas pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsdrainp drainp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsdrainn drainn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsgate1 gate pd vcm vcm sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 fingers of 0.5, pulls the common gate to vcm, not vss, so the reference device body diode stays off
xsgate2 gate pd vcm vcm sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finger
xsncas ncas pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsnstack nstack pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeps nstack defined
xstrip trip pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, rearms the boost
xsnbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xspcassink pcassink pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsmirror mirror pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage
xscomp comp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage
.ends
