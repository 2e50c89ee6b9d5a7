PALTRA otra: transresistance, input resistance, stability, supply current and coupling, p-path lag
.include circuit/paltra_otra.spice
.include benches/otra_fixture.spice

.control
let failed = 0
let missing = -1e30
let linerr = missing
let rinmax = missing
let idd_ua = missing
let rm0int = missing
let rm0sum = missing
let rinintn = missing
let rinintp = missing
let couplingp = missing
let couplingn = missing
let couplingdiff = missing
let alpha250 = missing
let phase250 = missing
let phase1m = missing
let phase5m = missing
let phasebare = missing
let phaseload = missing
let outsupply = missing
let zint = missing

* output offsets
op
let offset_int_mv = (v(outint) - v(vcm))*1000
let offset_sum_mv = (v(outsum) - v(vcm))*1000
echo "out_offset_int_mv = $&offset_int_mv"
echo "out_offset_sum_mv = $&offset_sum_mv"

* supply current awake and asleep
* Gear integration keeps the supply current from ringing step to step as trapezoidal does.
option method=gear
tran 10n 4u
let idd_int = missing
let idd_sum = missing
let idd_sleep = missing
meas tran idd_int avg i(vsupplyint) from=3u to=4u
meas tran idd_sum avg i(vsupplysum) from=3u to=4u
let icm_sleep = missing
meas tran idd_sleep avg i(vsupplysleep) from=3u to=4u
meas tran icm_sleep avg i(vmidsleep) from=3u to=4u
if (idd_int = missing) or (idd_sum = missing) or (idd_sleep = missing) or (icm_sleep = missing)
  echo "error: supply current not measured"
  let const.failed = 1
end
let const.idd_ua = -idd_int*1e6
if -idd_sum*1e6 > idd_ua
  let const.idd_ua = -idd_sum*1e6
end
let idd_sleep_na = -idd_sleep*1e9
echo "idd_ua = $&idd_ua"
let icm_sleep_na = -icm_sleep*1e9
echo "idd_sleep_na = $&idd_sleep_na"
echo "vcm_sleep_na = $&icm_sleep_na"

* integrator, current into the n network
alter iinjintn acmag = 1
ac dec 20 0.01 1g
let rmint = re((v(outint) - v(vcm))/(i(vsenseintp) - i(vsenseintn)))
let rm0intmeas = missing
meas ac rm0intmeas find rmint at=0.01
let const.rm0int = rm0intmeas
alter iinjintn acmag = 0

* integrator, current into the p network
* The loop returns the same current through the n pin, so both pins are measured in one run.
alter iinjintp acmag = 1
ac lin 1 250e3 250e3
let rinintp = re((v(inpint) - v(vcm))/i(vsenseintp))
let rinintn = re((v(innint) - v(vcm))/i(vsenseintn))
let const.rinintp = rinintp
let const.rinintn = rinintn
alter iinjintp acmag = 0

* summer, current into the n network
alter iinjsumn acmag = 1
ac dec 20 0.01 1g
let rmsum = re((v(outsum) - v(vcm))/(i(vsensesump) - i(vsensesumn)))
let rm0summeas = missing
meas ac rm0summeas find rmsum at=0.01
let const.rm0sum = rm0summeas
alter iinjsumn acmag = 0
if (rm0int = missing) or (rm0sum = missing) or (rinintn = missing) or (rinintp = missing)
  echo "error: transresistance or input resistance not measured"
  let const.failed = 1
end

* supply coupling of the integrator inputs
alter vsupplyint acmag = 1
ac lin 1 250e3 250e3
let const.couplingp = 100*mag(v(inpint))
let const.couplingn = 100*mag(v(innint))
let const.couplingdiff = 100*mag(v(inpint) - v(innint))
let const.outsupply = mag(v(outint))
alter vsupplyint acmag = 0

* p-path gain, integrator position
* out = Z (alpha ip - in) at the pins. One injection into each input network separates alpha from Z,
* as model/measure.py otra_gains does.
alter iinjintn acmag = 1
ac dec 20 250e3 6e6
let outfromn = v(outint)
let ipfromn = i(vsenseintp)
let infromn = i(vsenseintn)
set injectionplot = $curplot
alter iinjintn acmag = 0
alter iinjintp acmag = 1
ac dec 20 250e3 6e6
let ratio = {$injectionplot}.outfromn/v(outint)
let alpha = ({$injectionplot}.infromn - ratio*i(vsenseintn))/({$injectionplot}.ipfromn - ratio*i(vsenseintp))
let alphamag = mag(alpha)
let alphaphase = cph(alpha)
alter iinjintp acmag = 0
let alphameas = missing
let phasemeas = missing
let phase1meas = missing
let phase5meas = missing
meas ac alphameas find alphamag at=250e3
meas ac phasemeas find alphaphase at=250e3
meas ac phase1meas find alphaphase at=1e6
meas ac phase5meas find alphaphase at=5e6
let const.alpha250 = alphameas
let const.phase250 = phasemeas
let const.phase1m = phase1meas
let const.phase5m = phase5meas
if (couplingp = missing) or (couplingn = missing) or (alpha250 = missing) or (phase250 = missing) or (phase1m = missing) or (phase5m = missing)
  echo "error: supply coupling or p-path gain not measured"
  let const.failed = 1
end

* integrator lag from the next stage's load
* The phase of the closed integrator at 250 kHz, output over the injected current, is taken once with
* the fixture's light load and Cc alone (Rz1 shorted), and once as in the filter, with Rz1 and
* 10 pF || 100 kOhm on the output. Their difference is the lag that the load leaves after Rz1's lead.
alter iinjintn acmag = 1
ac lin 1 250e3 250e3
let const.zint = mag(v(outint) - v(vcm))
alter rzshortint 1m
ac lin 1 250e3 250e3
let const.phasebare = cph(v(outint) - v(vcm))
alter rzshortint 1e12
alter rnextint 100k
alter cnextint 10p
ac lin 1 250e3 250e3
let const.phaseload = cph(v(outint) - v(vcm))
alter rnextint 1e12
alter cnextint 1e-18
alter iinjintn acmag = 0
if (phasebare = missing) or (phaseload = missing) or (zint = missing) or (outsupply = missing)
  echo "error: load lag or integrator transresistance not measured"
  let const.failed = 1
end

* loop gain by double injection, voltage run
alter vprobeint acmag = 1
alter vprobesum acmag = 1
ac dec 40 1e3 1g
let tvint = -v(outint)/v(fbint)
let tvsum = -v(outsum)/v(fbsum)
set voltageplot = $curplot
alter vprobeint acmag = 0
alter vprobesum acmag = 0

* current run
alter iprobeint acmag = 1
alter iprobesum acmag = 1
ac dec 40 1e3 1g
let tiint = -(i(vprobeint) - 1)/i(vprobeint)
let tisum = -(i(vprobesum) - 1)/i(vprobesum)
alter iprobeint acmag = 0
alter iprobesum acmag = 0
let tint = ({$voltageplot}.tvint*tiint - 1)/({$voltageplot}.tvint + tiint + 2)
let tsum = ({$voltageplot}.tvsum*tisum - 1)/({$voltageplot}.tvsum + tisum + 2)
let tintdb = db(tint)
let tsumdb = db(tsum)
let tintph = cph(tint)*180/pi
let tsumph = cph(tsum)*180/pi

* unity crossing above 1 MHz and its phase
let fcint = missing
let fcsum = missing
meas ac fcint when tintdb=0 fall=last from=1e6
meas ac fcsum when tsumdb=0 fall=last from=1e6
if (fcint = missing) or (fcsum = missing)
  echo "error: no unity crossing above 1 MHz"
  let const.failed = 1
else
  let phint = missing
  let phsum = missing
  meas ac phint find tintph at=fcint
  meas ac phsum find tsumph at=fcsum
  if (phint = missing) or (phsum = missing)
    echo "error: loop phase not measured"
    let const.failed = 1
  end
  let pm_int = 180 + phint
  let pm_sum = 180 + phsum
  let fcint_mhz = fcint/1e6
  let fcsum_mhz = fcsum/1e6
  echo "pm_int_deg = $&pm_int"
  echo "pm_sum_deg = $&pm_sum"
  echo "fc_int_mhz = $&fcint_mhz"
  echo "fc_sum_mhz = $&fcsum_mhz"
end

* output swing in the integrator, 13 kOhm load, 0.45 to 1.35 V
dc iinjintn -1.4u 1.4u 0.01u
let slope = deriv(v(outint))/deriv(i(vinjintn))
let v0 = missing
let slope0 = missing
meas dc v0 find v(outint) at=0
meas dc slope0 find slope at=0
if (v0 = missing) or (slope0 = missing)
  echo "error: output swing not measured"
  let const.failed = 1
else
  let window = (v(outint) ge 0.45) and (v(outint) le 1.35)
  let const.linerr = vecmax(abs(v(outint) - v0 - slope0*i(vinjintn))*window)
  if (vecmin(v(outint)) > 0.45) or (vecmax(v(outint)) < 1.35)
    echo "error: integrator output does not reach 0.45 to 1.35 V"
    let const.failed = 1
  end
end

* output range in the summer, 13 kOhm and R2 together
dc iinjsumn -16u 16u 0.2u
let outmin = vecmin(v(outsum))
let outmax = vecmax(v(outsum))
echo "out_min_sum_v = $&outmin"
echo "out_max_sum_v = $&outmax"

* common input current of 6 uA into both integrator pins, no clipping
alter fcommonint gain = 1
dc iinjintp -6.5u 6.5u 0.25u
let rinsignal = deriv(v(inpint) - v(vcm))/deriv(i(vsenseintp))
let const.rinmax = vecmax(rinsignal)
let inputmove = vecmax(abs(v(inpint) - v(vcm)))*1000
let ipmin = vecmin(i(vsenseintp))*1e6
let ipmax = vecmax(i(vsenseintp))*1e6
echo "input_current_min_ua = $&ipmin"
echo "input_current_max_ua = $&ipmax"
echo "input_move_6ua_mv = $&inputmove"
alter fcommonint gain = 0

* figures
if failed = 0
  let rm0_mohm = rm0int/1e6
  if rm0sum/1e6 < rm0_mohm
    let rm0_mohm = rm0sum/1e6
  end
  let rin_ohm = rinintp
  if rinintn > rin_ohm
    let rin_ohm = rinintn
  end
  let rin_mismatch_pct = 200*abs(rinintp - rinintn)/(rinintp + rinintn)
  let rm0_int_mohm = rm0int/1e6
  let rm0_sum_mohm = rm0sum/1e6
  echo "rm0_mohm = $&rm0_mohm"
  echo "rm0_int_mohm = $&rm0_int_mohm"
  echo "rm0_sum_mohm = $&rm0_sum_mohm"
  echo "rin_ohm = $&rin_ohm"
  echo "rin_p_ohm = $&rinintp"
  echo "rin_n_ohm = $&rinintn"
  echo "rin_mismatch_pct = $&rin_mismatch_pct"
  let linerr_mv = linerr*1000
  echo "out_lin_err_mv = $&linerr_mv"
  echo "rin_6ua_max_ohm = $&rinmax"

* supply coupling, worst input
  let coupling = couplingp
  if couplingn > coupling
    let coupling = couplingn
  end
  echo "supply_coupling_pct = $&coupling"
  echo "supply_coupling_p_pct = $&couplingp"
  echo "supply_coupling_n_pct = $&couplingn"
  echo "supply_coupling_diff_pct = $&couplingdiff"

* supply as an input current
* The output's move per volt of vdd over the integrator's transresistance at 250 kHz is the current
* that, injected into the n network, would move the output as much.
  let supply_current = 1e9*outsupply/zint
  echo "supply_input_current_na_per_v = $&supply_current"

* p-path lag
* The lag is taken at 250 kHz, where the phase of alpha (about 2 mrad for 1.5 ns) is well resolved.
* The slope from 1 to 5 MHz is printed beside it and grows where poles beyond the first show.
  let lag_ns = -1e9*phase250/(2*pi*250e3)
  let lag_slope_ns = -1e9*(phase5m - phase1m)/(2*pi*4e6)
  echo "ppath_lag_ns = $&lag_ns"
  echo "ppath_lag_1to5mhz_ns = $&lag_slope_ns"
  echo "ppath_alpha = $&alpha250"
  let load_lag_ns = -1e9*(phaseload - phasebare)/(2*pi*250e3)
  echo "load_lag_ns = $&load_lag_ns"
else
  echo "error: otra bench incomplete, figures withheld"
end
.endc
.end
