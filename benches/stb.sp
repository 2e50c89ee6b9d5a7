PALTRA stb: loop gain of each OTRA in its filter position
.include circuit/paltra.spice
.include benches/fixture.spice
.include benches/op_steer.spice

* stimulus
vsig sig mid dc 0
rsig sig vin 1k
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

* Tian probes across each 10 Ohm feedback wire
* A current of 1/rw across the wire equals a 1 V series source, so the product netlist needs no probe source.
iv1 xdut.fb1 vbp dc 0 ac 0
ii1 0 vbp dc 0 ac 0
iv2 xdut.fb2 vlp dc 0 ac 0
ii2 0 vlp dc 0 ac 0
iv3 xdut.fb3 xdut.vsum dc 0 ac 0
ii3 0 xdut.vsum dc 0 ac 0

* hold override for the run with the discharge switches closed
vholdon holdon 0 {vdd}
vholdoff holdoff 0 0
rholdon holdon xdut.readyb 1e12
rholdoff holdoff xdut.ready 1e12

.control
set lvl = "$&vddc"
let rw = 10
let probe = vector(10)
let codes = vector(10)
let holds = vector(10)
let pm = vector(10)
let gmargin = vector(10)
let run = 0
compose probe values 1 2 3 3 3 1 2 3 3 3
compose codes values 8 8 0 8 15 8 8 0 8 15
compose holds values 0 0 0 0 0 1 1 1 1 1

while run < 10
  let p = probe[run]
  set pp = "$&p"
  if p = 1
    set na = "vbp"
    set nb = "xdut.fb1"
  end
  if p = 2
    set na = "vlp"
    set nb = "xdut.fb2"
  end
  if p = 3
    set na = "xdut.vsum"
    set nb = "xdut.fb3"
  end

* set the code and the hold state
  let code = codes[run]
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
  if holds[run] = 1
    alter rholdon = 1
    alter rholdoff = 1
  else
    alter rholdon = 1e12
    alter rholdoff = 1e12
  end

* voltage injection
  alter iv{$pp} acmag = 0.1
  alter ii{$pp} acmag = 0
  ac dec 40 10k 3g
  set first = $curplot
  let vx1 = v($na)
  let ix1 = (v($na) - v($nb))/rw - 1/rw

* current injection
  alter iv{$pp} acmag = 0
  alter ii{$pp} acmag = 1
  ac dec 40 10k 3g
  let vx2 = v($na)
  let ix2 = (v($na) - v($nb))/rw
  alter ii{$pp} acmag = 0
  let loop = -1/(1 - 1/(2*({$first}.ix1*vx2 - {$first}.vx1*ix2) + {$first}.vx1 + ix2))
  let tdb = db(loop)
  let tph = 180/pi*cph(loop)
  let f = real(frequency)

* worst unity crossing above 1 MHz
  let n = length(f)
  let worst = 1000
  let crossings = 0
  let lastcross = 0
  let i = 1
  while i < n
    if (f[i] > 1e6) & (tdb[i-1]*tdb[i] <= 0) & (tdb[i-1] <> tdb[i])
      let w = tdb[i-1]/(tdb[i-1] - tdb[i])
      let ph = tph[i-1] + w*(tph[i] - tph[i-1])
      let margin = ph + 180
      while margin > 180
        let margin = margin - 360
      end
      while margin <= -180
        let margin = margin + 360
      end
      if margin < worst
        let worst = margin
      end
      let crossings = crossings + 1
      let lastcross = i
    end
    let i = i + 1
  end

* gain margin at the first phase reversal after the last crossing
  let gm = -1
  let i = lastcross
  while (i < n) & (gm < 0) & (lastcross > 0)
    let wrapped = tph[i] + 180
    while wrapped > 180
      let wrapped = wrapped - 360
    end
    while wrapped <= -180
      let wrapped = wrapped + 360
    end
    if wrapped <= 0
      let gm = -tdb[i]
    end
    let i = i + 1
  end
  if crossings = 0
    echo "error: loop $pp at run $&run has no unity crossing above 1 MHz"
    let const.failed = 1
  end
  let const.pm[run] = worst
  let const.gmargin[run] = gm
  destroy $first
  destroy
  let const.run = run + 1
end
setplot const

* figures
if failed = 0
  let pm1 = pm[0]
  let pm2 = pm[1]
  let pm3 = vecmin(pm[2,4])
  let pm1hold = pm[5]
  let pm2hold = pm[6]
  let pm3hold = vecmin(pm[7,9])
  echo "pm_otra1_deg = $&pm1"
  echo "pm_otra2_deg = $&pm2"
  echo "pm_otra3_deg = $&pm3"
  let pm3code0 = pm[2]
  let pm3code8 = pm[3]
  let pm3code15 = pm[4]
  echo "pm_otra3_code0_deg = $&pm3code0"
  echo "pm_otra3_code8_deg = $&pm3code8"
  echo "pm_otra3_code15_deg = $&pm3code15"
  echo "pm_otra1_hold_deg = $&pm1hold"
  echo "pm_otra2_hold_deg = $&pm2hold"
  echo "pm_otra3_hold_deg = $&pm3hold"
  let gm1 = gmargin[0]
  let gm2 = gmargin[1]
  let gm3 = vecmin(gmargin[2,4])
  if gm1 > 0
    echo "gm_otra1_db = $&gm1"
  end
  if gm2 > 0
    echo "gm_otra2_db = $&gm2"
  end
  if gm3 > 0
    echo "gm_otra3_db = $&gm3"
  end
else
  echo "error: stb bench incomplete, no figures printed"
end
.endc
.end
