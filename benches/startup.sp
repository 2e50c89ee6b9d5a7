PALTRA startup: enable at t = 0, code 8, no signal, then again with a kick on C1
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0
rsig sig vin 1k
vpd pdsrc 0 pwl(0 {vdd} 10n 0)
rpd pdsrc pd 1k

* Use Gear integration. The trapezoidal method rings in the supply current from one step to the next.
.option method=gear

* charge kick into the band-pass integrator
* The second run sets kick to 18 uA: 1.8 pC in 100 ns leaves 150 mV on the 12 pF of C1 and Cc1. It starts
* 0.1 us after the release that the first run measured, so the discharge switch cannot take it away.
.param kick = 0
.param kickstart = 2.6u
ikick 0 xdut.n1 pwl(0 0 {kickstart} 0 {kickstart+10n} {kick} {kickstart+100n} {kick} {kickstart+110n} 0)

.control
set lvl = "$&vddc"
let run = 0
let failed = 0
let kickat = -1
let peak = -1
let peakat = -1

while run < 2
  if run = 1
    alterparam kick = 18u
    if kickat > 0
      alterparam kickstart = $&kickat
    end
    reset
  end
* reset reloads the deck, so set code 8 again
  alter vcode3 dc = $lvl
  tran 5n 100u 0 20n
  let idd = -i(vsupply)

* release time of the discharge switches
  let release = -1
  meas tran release when v(xdut.ready)=vddc/2 rise=1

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

* plain start-up: supply current at 3 us and at the end
  if run = 0
    let i3 = -1
    let ifinal = -1
    meas tran i3 avg idd from=2.9u to=3.1u
    meas tran ifinal avg idd from=90u to=100u
    if (i3 > 0) & (ifinal > 0) & (outputs = 3)
      let err = 100*abs(i3 - ifinal)/ifinal
      let awake = ifinal*1e6
      echo "idd_3us_err_pct = $&err"
      echo "out_settle_mv = $&settle"
      echo "idd_awake_ua = $&awake"
    else
      echo "error: startup measures incomplete, no figures printed"
    end
    if release > 0
      let release_us = release*1e6
      echo "ready_release_us = $&release_us"
      let const.kickat = release + 0.1u
    else
      echo "error: ready never rose"
    end

* waveform for the datasheet
    set wr_singlescale
    set wr_vecnames
    wrdata startup_wave.txt idd v(vbp) v(vlp) v(xdut.ready)

* peak supply current after enable
* The peak comes from the current averaged over each 20 ns window (the trapezoidal integral of five
* points 5 ns apart), so a spike of one time step cannot set it.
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
    if (peak > 0) & (ifinal > 0) & (peakat > 0)
      let peakratio = peak/ifinal
      let peak_ua = peak*1e6
      let peak_us = peakat*1e6
      echo "idd_peak_ratio = $&peakratio"
      echo "idd_peak_ua = $&peak_ua"
      echo "idd_peak_us = $&peak_us"
    else
      echo "error: peak supply current not measured, no figures printed"
    end
  end

* kicked start-up: band-pass step and low-pass ring
  if run = 1
    let vbefore = -10
    let vafter = -10
    let vlpend = -10
    let vlpring = -1
    let tbefore = kickat - 10n
    let tafter = kickat + 120n
    meas tran vbefore find v(vbp) at=$&tbefore
    meas tran vafter find v(vbp) at=$&tafter
    meas tran vlpend find v(vlp) at=100u
    let vlpexcursion = abs(v(vlp) - vlpend)
    meas tran vlpring max vlpexcursion from=$&kickat to=40u
    if (kickat > 0) & (release > 0) & (release < kickat) & (vbefore > -10) & (vafter > -10) & (vlpring >= 0) & (outputs = 3)
      let kick = 1e3*abs(vafter - vbefore)
      let ring = 1e3*vlpring
      echo "kick_vbp_mv = $&kick"
      echo "kick_vlp_ring_mv = $&ring"
      echo "kick_out_settle_mv = $&settle"
    else
      echo "error: kick measures incomplete or the kick came before release, no figures printed"
    end
  end

  destroy
  let const.run = run + 1
end
.endc
.end
