* PALTRA code sweep

* solver steering
* Every operating point starts from nodesets on the start-up latches, the bias lines and the OTRA nodes, numbered
* in the order in which the control part below reads them. Their values come from a 2 ms transient from power-on at code 0,
* which settles vcm (100 nF through 1 kOhm) and the band. Fixed values between ss_cold and ff_hot left a code at
* ff_hot to the transient fallback, as no nodeset did, so each run takes its own.
.param steer1={vdd/2} steer2={vdd/2} steer3={vdd/2} steer4={vdd/2} steer5={vdd/2} steer6={vdd/2} steer7={vdd/2} steer8={vdd/2}
.param steer9={vdd/2} steer10={vdd/2} steer11={vdd/2} steer12={vdd/2} steer13={vdd/2} steer14={vdd/2} steer15={vdd/2} steer16={vdd/2}
.param steer17={vdd/2} steer18={vdd/2} steer19={vdd/2} steer20={vdd/2} steer21={vdd/2} steer22={vdd/2} steer23={vdd/2} steer24={vdd/2}
.param steer25={vdd/2} steer26={vdd/2} steer27={vdd/2} steer28={vdd/2} steer29={vdd/2} steer30={vdd/2} steer31={vdd/2} steer32={vdd/2}
.param steer33={vdd/2} steer34={vdd/2} steer35={vdd/2} steer36={vdd/2} steer37={vdd/2} steer38={vdd/2} steer39={vdd/2} steer40={vdd/2}
.param steer41={vdd/2} steer42={vdd/2} steer43={vdd/2} steer44={vdd/2} steer45={vdd/2} steer46={vdd/2} steer47={vdd/2} steer48={vdd/2}
.param steer49={vdd/2} steer50={vdd/2} steer51={vdd/2} steer52={vdd/2} steer53={vdd/2} steer54={vdd/2} steer55={vdd/2} steer56={vdd/2}
.param steer57={vdd/2} steer58={vdd/2} steer59={vdd/2} steer60={vdd/2} steer61={vdd/2} steer62={vdd/2} steer63={vdd/2} steer64={vdd/2}
.param steer65={vdd/2} steer66={vdd/2} steer67={vdd/2}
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

* transient fallback probe
* A DC solve puts opprobe at exactly 1 V. ngspice's transient fallback starts it where source stepping gave up
* and a time constant of 1e6 s keeps it there, so opprobe short of 1 V marks a point that only the fallback found.
vopprobe opsource 0 dc 1
ropprobe opsource opprobe 1meg
copprobe opprobe 0 1

.control
set lvl = "$&vddc"
let f0 = vector(16)
let bw = vector(16)
let peak = vector(16)
let drive = vector(16)
let ophelped = vector(16)
let ophelp = 0
let failed = 0
let code = 0
let optries = 0
let opgood = 0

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
destroy
reset

* sweep every code
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  set b0 = "$&bit0"
  set b1 = "$&bit1"
  set b2 = "$&bit2"
  set b3 = "$&bit3"
  alter vcode0 dc = $b0*$lvl
  alter vcode1 dc = $b1*$lvl
  alter vcode2 dc = $b2*$lvl
  alter vcode3 dc = $b3*$lvl

* find the operating point first
* A point that only ngspice's 10 us transient fallback reaches is not a DC solution: vcm sits on 100 nF through
* 1 kOhm and is still far from vdd/2. Such a code is solved again by a 2 ms transient from power-on alone, which
* settles vcm and the band, and is counted. No shunt is used, since ngspice cannot take option rshunt off again.
  let const.optries = 0
  let const.opgood = 0
  while (const.opgood = 0) & (const.optries < 2)
    if const.optries = 1
      optran 0 0 0 1u 2m 0
    end
    op
    let vcmerror = abs(v(vcm) - vddc/2)
    let outerror = abs(v(vbp) - v(vcm)) + abs(v(vlp) - v(vcm))
    let dcsolved = v(opprobe) gt 0.999999
    if (vcmerror < 0.05*vddc) & (outerror < 0.1) & ((dcsolved = 1) | (const.optries = 1))
      let const.opgood = 1
      if v(xdut.ready) < vddc/2
        echo "error: ready is low at the operating point of code $&code"
        let const.failed = 1
      end
    else
      let vcmnow = v(vcm)
      echo "note: operating point at code $&code missed (vcm at $&vcmnow V, DC solve $&dcsolved), settling it by transient"
    end
    destroy
    let const.optries = const.optries + 1
  end
  if const.optries > 1
    let const.ophelped[code] = 1
    let const.ophelp = const.ophelp + 1
  end
  if const.opgood = 0
    echo "error: no operating point at code $&code"
    let const.failed = 1
  end
  ac dec 2000 100k 700k
  let gain = vm(vbp)/vm(vin)
  let gainsource = vm(vbp)/vm(sig)
  if $?responses
    set cc = "$&code"
    wrdata response_code{$cc}.txt gain
  end
  let gmax = 0
  let gsource = 0
  let flow = 0
  let fhigh = 0
  meas ac gmax max gain
  meas ac gsource max gainsource
  let edge = gmax/sqrt(2)
  meas ac flow when gain=edge rise=1
  meas ac fhigh when gain=edge fall=last
  if (flow <= 0) | (fhigh <= flow) | (gsource <= 0)
    echo "error: no -3 dB edges at code $&code"
    let const.failed = 1
  else
    let const.f0[code] = sqrt(flow*fhigh)
    let const.bw[code] = fhigh - flow
    let const.peak[code] = gmax
    let const.drive[code] = gsource
  end
  destroy
  if const.optries > 1
    optran 1 1 1 100n 10u 0
  end
  let const.code = code + 1
end
setplot const

* best code for 250 kHz
let best = 0
let k = 0
while k < 16
  if abs(f0[k] - 250e3) < abs(f0[best] - 250e3)
    let best = k
  end
  let k = k + 1
end
.endc
