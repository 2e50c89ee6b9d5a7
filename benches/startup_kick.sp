PALTRA startup_kick: enable at t = 0 with 150 mV put on C1 just after release
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0
rsig sig vin 1k
vpd pdsrc 0 pwl(0 {vdd} 10n 0)
rpd pdsrc pd 1k

* charge kick into the band-pass integrator
* 18 uA for 100 ns is 1.8 pC, which leaves 150 mV on the 12 pF of C1 and Cc1. It lands at 2.6 us,
* after the release at every corner, so the discharge switch cannot take it away.
ikick 0 xdut.n1 pwl(0 0 2.6u 0 2.61u 18u 2.7u 18u 2.71u 0)

.control
set lvl = "$&vddc"
alter vcode3 dc = $lvl
tran 5n 100u 0 20n

* release must come before the kick
let release = -1
meas tran release when v(xdut.ready)=vddc/2 rise=1

* band-pass step from the kick
let vbefore = -10
let vafter = -10
meas tran vbefore find v(vbp) at=2.59u
meas tran vafter find v(vbp) at=2.72u

* low-pass ring after the kick
let vlpend = -10
let vlpring = -1
meas tran vlpend find v(vlp) at=100u
let vlpexcursion = abs(v(vlp) - vlpend)
meas tran vlpring max vlpexcursion from=2.6u to=40u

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

if (release > 0) & (release < 2.6e-6) & (vbefore > -10) & (vafter > -10) & (vlpring >= 0) & (outputs = 3)
  let kick = 1e3*abs(vafter - vbefore)
  let ring = 1e3*vlpring
  let settle = worst*1e3
  echo "kick_vbp_mv = $&kick"
  echo "kick_vlp_ring_mv = $&ring"
  echo "kick_out_settle_mv = $&settle"
else
  echo "error: kick measures incomplete or the kick came before release, no figures printed"
end
.endc
.end
