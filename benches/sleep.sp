PALTRA sleep: power-down current
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0
rsig sig vin 1k
vpd pdsrc 0 dc {vdd}
rpd pdsrc pd 1k

* Use Gear integration. The trapezoidal method rings in the supply current from one step to the next.
.option method=gear

.control
set lvl = "$&vddc"
alter vcode3 dc = $lvl
tran 10n 20u 0 100n
let idd = -i(vsupply)
let isleep = -1
let vref = -10
meas tran isleep avg idd from=10u to=20u
meas tran vref avg v(ibias) from=10u to=20u

* the reference pin must stay within the rails
if (vref < -0.05) | (vref > vddc + 0.05)
  echo "error: ibias pin left the rails in sleep"
else
  if vref > -10
    let sleep_ua = isleep*1e6
    echo "idd_sleep_ua = $&sleep_ua"
    echo "vibias_v = $&vref"
  else
    echo "error: sleep measures incomplete, no figures printed"
  end
end
.endc
.end
