PALTRA startup: enable at t = 0, code 8, no signal
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0
rsig sig vin 1k
vpd pdsrc 0 pwl(0 {vdd} 10n 0)
rpd pdsrc pd 1k

.control
set lvl = "$&vddc"
alter vcode3 dc = $lvl
tran 5n 100u 0 20n
let idd = -i(vsupply)

* supply current at 3 us and at the end
let i3 = -1
let ifinal = -1
meas tran i3 avg idd from=2.9u to=3.1u
meas tran ifinal avg idd from=90u to=100u

* output deviation from the 100 us values, from 40 us on
let worst = -1
let outputs = 0
foreach node vbp vlp xdut.vsum
  let vend = -10
  let dev = -1
  meas tran vend find v($node) at=100u
  let excursion = abs(v($node) - vend)
  meas tran dev max excursion from=40u to=100u
  if (vend > -10) & (dev >= 0)
    let outputs = outputs + 1
    if dev > worst
      let worst = dev
    end
  end
end

* release time of the discharge switches
let release = -1
meas tran release when v(xdut.ready)=vddc/2 rise=1

if (i3 > 0) & (ifinal > 0) & (outputs = 3)
  let err = 100*abs(i3 - ifinal)/ifinal
  let awake = ifinal*1e6
  let settle = worst*1e3
  echo "idd_3us_err_pct = $&err"
  echo "out_settle_mv = $&settle"
  echo "idd_awake_ua = $&awake"
else
  echo "error: startup measures incomplete, no figures printed"
end
if release > 0
  let release_us = release*1e6
  echo "ready_release_us = $&release_us"
else
  echo "error: ready never rose"
end
.endc
.end
