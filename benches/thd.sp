PALTRA thd: band-pass distortion at code 15, 200 mVpp at f0
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0 ac 1 sin(0 1m 250k)
rsig sig vin 1k
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

.include benches/op_steer.spice
.include benches/code_sweep.spice

.control
if failed = 0
* size the sine for 200 mVpp at the band-pass output
  let ftest = f0[15]
  let amplitude = 0.1/drive[15]
  let tau = 1/(pi*bw[15])
  let tstart = 8*tau
  let tstop = tstart + 10/ftest
  let tstep = 1/(200*ftest)
  set fs = "$&ftest"
  set as = "$&amplitude"
  set t0 = "$&tstart"
  set t1 = "$&tstop"
  set ts = "$&tstep"
  alter vcode0 dc = $lvl
  alter vcode1 dc = $lvl
  alter vcode2 dc = $lvl
  alter vcode3 dc = $lvl
  alter @vsig[sin] = [ 0 $as $fs ]
  tran $ts $t1 $t0 $ts
  if v(opprobe)[0] < 0.999999
    echo "note: the operating point of the transient at code 15 needed ngspice's transient fallback"
    let const.ophelp = const.ophelp + 1
  end

* swing of every OTRA output over the window
  let vlow = vecmin(v(vbp))
  let vhigh = vecmax(v(vbp))
  foreach node vlp xdut.vsum
    if vecmin(v($node)) < vlow
      let vlow = vecmin(v($node))
    end
    if vecmax(v($node)) > vhigh
      let vhigh = vecmax(v($node))
    end
  end
  echo "vout_min_v = $&vlow"
  echo "vout_max_v = $&vhigh"

* harmonics over ten periods
  linearize v(vbp)
  let n = length(time)
  let t = time[0,n-2]
  let out = v(vbp)[0,n-2]
  let harmonic = vector(9)
  let k = 1
  while k < 10
    let re = 2*mean(out*cos(2*pi*k*ftest*t))
    let im = 2*mean(out*sin(2*pi*k*ftest*t))
    let harmonic[k-1] = sqrt(re^2 + im^2)
    let k = k + 1
  end
  let distortion = sqrt(8*mean(harmonic[1,8]^2))/harmonic[0]
  let thd = 20*log10(distortion)
  let vpp = 2*harmonic[0]
  echo "thd_db = $&thd"
  echo "vbp_fundamental_vpp = $&vpp"
  let ftestkhz = ftest/1e3
  echo "f_test_khz = $&ftestkhz"
else
  echo "error: thd bench found no f0, no figures printed"
end
let ophelpcount = const.ophelp
echo "op_help_codes = $&ophelpcount"
.endc
.end
