PALTRA release: ready against the bias settling, code 8, no signal
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0
rsig sig vin 1k
vpd pdsrc 0 pwl(0 {vdd} 10n 0)
rpd pdsrc pd 1k

* reference step at 12 us
* The step raises the reference by about 1% once the bias has settled. The shift that it leaves on each bias line
* is that line's voltage for 1% of its current, in weak or strong inversion alike.
istep refsupply ibias pwl(0 0 12u 0 12.1u 10n)

* Use Gear integration. The trapezoidal method rings in the reference current from one step to the next.
.option method=gear

.control
set lvl = "$&vddc"
alter vcode3 dc = $lvl

* enable, then watch the bias lines
* Each OTRA's current sources copy vdd - v(ib) of its bias line, its input sinks copy nbias and its fold devices
* take their gate from pcas, so the bias has settled once ib1, ib2 and ib3 and every OTRA's nbias and pcas stay
* within 1% of current from their final voltages. Reading these nets alone holds for any device names and finger
* counts inside the OTRA, drawn or not. The supply current would not serve, because the release of the switches
* and the timer's own edge draw supply current and hide the settling in the total.
save v(xdut.ready) v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) i(vrefsupply) v(vcm)
save v(xdut.xotra1.nbias) v(xdut.xotra2.nbias) v(xdut.xotra3.nbias)
save v(xdut.xotra1.pcas) v(xdut.xotra2.pcas) v(xdut.xotra3.pcas)
tran 5n 18u 0 10n
let release = -1
meas tran release when v(xdut.ready)=vddc/2 rise=1

* reference current before and after the step
let before = 0
let after = 0
meas tran before avg i(vrefsupply) from=10u to=12u
meas tran after avg i(vrefsupply) from=16u to=18u
let refstep = 0
if before < 0
  let refstep = (after - before)/before
end

* last time each bias line sat 1% from final
* pcas sits a fixed drop below vcm, and the fixture's vcm settles over 100 us through 1 kOhm and 100 nF, so read
* pcas from vcm. The fold current comes from the sources and the input devices, not from pcas, and its drop from
* vcm moves by a fraction of a millivolt for 1% of bias current, less than its slow drift with vcm. Hold it
* instead to the band of its OTRA's ib line, the gate swing that moves a PMOS source by 1%.
let settle = 0
let band = 1
let measured = 0
let index = 0
let ibband = vector(3)
foreach line ib1 ib2 ib3 xotra1.nbias xotra2.nbias xotra3.nbias xotra1.pcas xotra2.pcas xotra3.pcas
  let trace = v(xdut.{$line})
  if index > 5
    let trace = v(xdut.{$line}) - v(vcm)
  end
  let final = -10
  let stepped = -10
  meas tran final avg trace from=10u to=12u
  meas tran stepped avg trace from=16u to=18u
  let last = -1
  if (final > -10) & (stepped > -10) & (refstep > 0.005)
    let onepct = abs(stepped - final)*0.01/refstep
    if index < 3
      let ibband[index] = onepct
    end
    if index > 5
      let onepct = ibband[index - 6]
    end
    let error = abs(trace - final)/onepct
    meas tran last when error=1 cross=last from=0 to=12u
    if onepct < band
      let band = onepct
    end
  end
  if last > 0
    let measured = measured + 1
    let line_us = last*1e6
    let line_band_mv = onepct*1e3
    echo "settle of $line: $&line_us us in a band of $&line_band_mv mV"
    if last > settle
      let settle = last
    end
  end
  let index = index + 1
end
if (release > 0) & (measured = 9)
  let release_us = release*1e6
  let settle_us = settle*1e6
  let margin_us = release_us - settle_us
  let spare_us = 2.6 - release_us
  let band_mv = band*1e3
  echo "release_us = $&release_us"
  echo "bias_settle_us = $&settle_us"
  echo "bias_band_mv = $&band_mv"
  echo "release_after_settle_us = $&margin_us"
  echo "release_before_2u6_us = $&spare_us"
else
  echo "error: release or bias settling not measured, no figures printed"
end
.endc
.end
