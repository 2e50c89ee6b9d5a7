* PALTRA operating point steering

* nodesets
* Every operating point starts from nodesets on the start-up latches, the bias lines, the OTRA nodes and the
* OTRA inputs, numbered in the order in which the control part below reads them. Their values come from a 2 ms
* transient from power-on at code 0, which settles vcm (100 nF through 1 kOhm) and the band. Fixed values
* between ss_cold and ff_hot left a code at ff_hot to the transient fallback, as no nodeset did, so each run
* takes its own. The inputs have no DC path but their resistors, and without their nodesets two codes at
* ff_highrc_hot and 1.62 V fell to the fallback.
.param steer1={vdd/2} steer2={vdd/2} steer3={vdd/2} steer4={vdd/2} steer5={vdd/2} steer6={vdd/2} steer7={vdd/2} steer8={vdd/2}
.param steer9={vdd/2} steer10={vdd/2} steer11={vdd/2} steer12={vdd/2} steer13={vdd/2} steer14={vdd/2} steer15={vdd/2} steer16={vdd/2}
.param steer17={vdd/2} steer18={vdd/2} steer19={vdd/2} steer20={vdd/2} steer21={vdd/2} steer22={vdd/2} steer23={vdd/2} steer24={vdd/2}
.param steer25={vdd/2} steer26={vdd/2} steer27={vdd/2} steer28={vdd/2} steer29={vdd/2} steer30={vdd/2} steer31={vdd/2} steer32={vdd/2}
.param steer33={vdd/2} steer34={vdd/2} steer35={vdd/2} steer36={vdd/2} steer37={vdd/2} steer38={vdd/2} steer39={vdd/2} steer40={vdd/2}
.param steer41={vdd/2} steer42={vdd/2} steer43={vdd/2} steer44={vdd/2} steer45={vdd/2} steer46={vdd/2} steer47={vdd/2} steer48={vdd/2}
.param steer49={vdd/2} steer50={vdd/2} steer51={vdd/2} steer52={vdd/2} steer53={vdd/2} steer54={vdd/2} steer55={vdd/2} steer56={vdd/2}
.param steer57={vdd/2} steer58={vdd/2} steer59={vdd/2} steer60={vdd/2} steer61={vdd/2} steer62={vdd/2} steer63={vdd/2} steer64={vdd/2}
.param steer65={vdd/2} steer66={vdd/2} steer67={vdd/2} steer68={vdd/2} steer69={vdd/2} steer70={vdd/2} steer71={vdd/2} steer72={vdd/2}
.param steer73={vdd/2}
.nodeset v(vcm)={steer1} v(vbp)={steer2} v(vlp)={steer3} v(xdut.vsum)={steer4}
.nodeset v(xdut.comp1)={steer5} v(xdut.comp2)={steer6} v(xdut.comp3)={steer7} v(xdut.ready)={steer8}
.nodeset v(xdut.readyb)={steer9} v(xdut.xbias.det)={steer10} v(xdut.xbias.done)={steer11} v(xdut.xbias.ramp)={steer12}
.nodeset v(xdut.xbias.gate)={steer13} v(xdut.ib1)={steer14} v(xdut.ib2)={steer15} v(xdut.ib3)={steer16}
.nodeset v(xdut.xotra1.det)={steer17} v(xdut.xotra1.trip)={steer18} v(xdut.xotra1.nbias)={steer19} v(xdut.xotra1.nbiastop)={steer20}
.nodeset v(xdut.xotra1.pcas)={steer21} v(xdut.xotra1.pcassink)={steer22} v(xdut.xotra1.pstack)={steer23} v(xdut.xotra1.gate)={steer24}
.nodeset v(xdut.xotra1.ncas)={steer25} v(xdut.xotra1.nstack)={steer26} v(xdut.xotra1.mirror)={steer27} v(xdut.xotra1.drainp)={steer28}
.nodeset v(xdut.xotra1.drainn)={steer29} v(xdut.xotra1.sinktrip)={steer30} v(xdut.xotra1.sinkdone)={steer31} v(xdut.xotra1.sinkref)={steer32}
.nodeset v(xdut.xotra1.sinkfeed)={steer33} v(xdut.xotra2.det)={steer34} v(xdut.xotra2.trip)={steer35} v(xdut.xotra2.nbias)={steer36}
.nodeset v(xdut.xotra2.nbiastop)={steer37} v(xdut.xotra2.pcas)={steer38} v(xdut.xotra2.pcassink)={steer39} v(xdut.xotra2.pstack)={steer40}
.nodeset v(xdut.xotra2.gate)={steer41} v(xdut.xotra2.ncas)={steer42} v(xdut.xotra2.nstack)={steer43} v(xdut.xotra2.mirror)={steer44}
.nodeset v(xdut.xotra2.drainp)={steer45} v(xdut.xotra2.drainn)={steer46} v(xdut.xotra2.sinktrip)={steer47} v(xdut.xotra2.sinkdone)={steer48}
.nodeset v(xdut.xotra2.sinkref)={steer49} v(xdut.xotra2.sinkfeed)={steer50} v(xdut.xotra3.det)={steer51} v(xdut.xotra3.trip)={steer52}
.nodeset v(xdut.xotra3.nbias)={steer53} v(xdut.xotra3.nbiastop)={steer54} v(xdut.xotra3.pcas)={steer55} v(xdut.xotra3.pcassink)={steer56}
.nodeset v(xdut.xotra3.pstack)={steer57} v(xdut.xotra3.gate)={steer58} v(xdut.xotra3.ncas)={steer59} v(xdut.xotra3.nstack)={steer60}
.nodeset v(xdut.xotra3.mirror)={steer61} v(xdut.xotra3.drainp)={steer62} v(xdut.xotra3.drainn)={steer63} v(xdut.xotra3.sinktrip)={steer64}
.nodeset v(xdut.xotra3.sinkdone)={steer65} v(xdut.xotra3.sinkref)={steer66} v(xdut.xotra3.sinkfeed)={steer67}
.nodeset v(xdut.n1)={steer68} v(xdut.p1)={steer69} v(xdut.n2)={steer70} v(xdut.p2)={steer71} v(xdut.n3)={steer72} v(xdut.p3)={steer73}

.control
let failed = 0

* nodesets from power-on
tran 1u 2m 0 10u uic
let last = length(time) - 1
let vcmerror = abs(v(vcm)[last] - vddc/2)
if (vcmerror > 0.05*vddc) | (v(xdut.ready)[last] < vddc/2)
  echo "error: the bias did not start and release in 2 ms from power-on"
  let const.failed = 1
end
let steer = 0
foreach node vcm vbp vlp xdut.vsum xdut.comp1 xdut.comp2 xdut.comp3 xdut.ready
+ xdut.readyb xdut.xbias.det xdut.xbias.done xdut.xbias.ramp xdut.xbias.gate xdut.ib1 xdut.ib2 xdut.ib3
  let steer = steer + 1
  let value = v($node)[last]
  set index = "$&steer"
  alterparam steer{$index} = $&value
end
foreach otra xotra1 xotra2 xotra3
  foreach net det trip nbias nbiastop pcas pcassink pstack gate ncas nstack mirror drainp drainn sinktrip sinkdone
+ sinkref sinkfeed
    let steer = steer + 1
    let value = v(xdut.{$otra}.{$net})[last]
    set index = "$&steer"
    alterparam steer{$index} = $&value
  end
end
foreach node xdut.n1 xdut.p1 xdut.n2 xdut.p2 xdut.n3 xdut.p3
  let steer = steer + 1
  let value = v($node)[last]
  set index = "$&steer"
  alterparam steer{$index} = $&value
end
destroy
reset
.endc
