* PALTRA code sweep
.control
set lvl = "$&vddc"
let f0 = vector(16)
let bw = vector(16)
let peak = vector(16)
let drive = vector(16)
let failed = 0
let code = 0
let optries = 0
let opgood = 0

* check the bias released at the operating point
op
if v(xdut.ready) < vddc/2
  echo "error: ready is low at the operating point"
  let const.failed = 1
end
destroy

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
* At ff_hot the Newton solve fails at a few codes and ngspice then goes on with a warning and a state far from
* the circuit's, with vcm half discharged. A 10 GOhm shunt on every node, then 1 GOhm, steers it to the
* solution; a shunt carries under 2 nA. The outputs are checked at each try.
  let const.optries = 0
  let const.opgood = 0
  while (const.opgood = 0) & (const.optries < 3)
    if const.optries = 1
      option rshunt = 1e10
    end
    if const.optries = 2
      option rshunt = 1e9
    end
    op
    let vcmerror = abs(v(vcm) - vddc/2)
    let outerror = abs(v(vbp) - v(vcm)) + abs(v(vlp) - v(vcm))
    if (vcmerror < 0.05*vddc) & (outerror < 0.1)
      let const.opgood = 1
    else
      let vcmnow = v(vcm)
      echo "note: operating point at code $&code missed (vcm at $&vcmnow V), trying again"
    end
    destroy
    let const.optries = const.optries + 1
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
