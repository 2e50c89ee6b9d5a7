PALTRA startup ramp: supply ramped from 0 in 10 us with pd held low, code 8, no signal
.include circuit/paltra.spice

* supply, common mode and reference
* The fixture holds every source at its final level from t = 0. Here the supply, mid-supply, reference current
* and code pin rise together over 10 us, as they would at power-on, and pd stays low throughout, so the OTRAs
* wake without the power-down pulse that rearms their start-up latches. vcm is held by 1 nF instead of the
* fixture's 100 nF, so that it follows the ramp within about 1 us; with 100 nF behind 1 kOhm it would still be
* charging at 100 us and every output with it.
vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
rvcm mid vcm 1k
cvcm vcm 0 1n
vrefsupply refsupply 0 pwl(0 0 10u {vdd})
iref refsupply ibias pwl(0 0 10u 1u)
rref refsupply ibias 50meg
cref ibias 0 0.2p

* code 8 and pd
vcode0 codesrc0 0 0
vcode1 codesrc1 0 0
vcode2 codesrc2 0 0
vcode3 codesrc3 0 pwl(0 0 10u {vdd})
rcode0 codesrc0 code0 1k
rcode1 codesrc1 code1 1k
rcode2 codesrc2 code2 1k
rcode3 codesrc3 code3 1k
vpd pdsrc 0 0
rpd pdsrc pd 1k

* outputs loaded by the next stage, as in the fixture
cloadbp vbp vcm 10p
rloadbp vbp vcm 100k
cloadlp vlp 0 2p

* stimulus
vsig sig mid dc 0
rsig sig vin 1k

xdut vdd 0 vcm ibias pd code0 code1 code2 code3 vin vbp vlp paltra

* Use Gear integration. The trapezoidal method rings in the supply current from one step to the next.
.option method=gear

.control
let peak = -1
let peakat = -1
tran 5n 100u 0 20n
let idd = -i(vsupply)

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
let settle = worst*1e3

* awake supply current at the end
let ifinal = -1
meas tran ifinal avg idd from=90u to=100u

* peak supply current over the ramp and the wake
* The peak comes from the current averaged over each 20 ns window, as in the startup bench, so a spike of one
* time step cannot set it.
set tranplot = $curplot
linearize idd
set evenplot = $curplot
let points = length(idd)
let last = points - 1
let windowed = (0.5*idd[0,last-4] + idd[1,last-3] + idd[2,last-2] + idd[3,last-1] + 0.5*idd[4,last])/4
let windowcentre = time[2,last-2]
let const.peak = vecmax(windowed)
let const.peakat = vecmax((windowed ge const.peak)*windowcentre)
setplot $tranplot
destroy $evenplot

if (ifinal > 0) & (outputs = 3) & (peak > 0) & (peakat > 0)
  let peakratio = peak/ifinal
  let peak_ua = peak*1e6
  let peak_us = peakat*1e6
  let awake = ifinal*1e6
  echo "ramp_idd_peak_ratio = $&peakratio"
  echo "ramp_idd_peak_ua = $&peak_ua"
  echo "ramp_idd_peak_us = $&peak_us"
  echo "ramp_idd_awake_ua = $&awake"
  echo "ramp_out_settle_mv = $&settle"
else
  echo "error: ramp measures incomplete, no figures printed"
end
.endc
.end
