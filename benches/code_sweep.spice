* PALTRA code sweep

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
let code = 0
let optries = 0
let opgood = 0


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
