PALTRA ac: f0 and bandwidth at all 16 codes
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0 ac 1
rsig sig vin 1k
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

.include benches/op_steer.spice
.include benches/code_sweep.spice

.control
* figures
echo "op_help_codes = $&ophelp"
if failed = 0
  let steps = vector(15)
  let monotonic = 1
  let k = 0
  while k < 16
    set kk = "$&k"
    let f0khz = f0[k]/1e3
    let bwkhz = bw[k]/1e3
    let gaindb = 20*log10(peak[k])
    echo "f0_code{$kk}_khz = $&f0khz"
    echo "bw_code{$kk}_khz = $&bwkhz"
    echo "gain_code{$kk}_db = $&gaindb"
    if k > 0
      let steps[k-1] = 100*(f0[k]/f0[k-1] - 1)
      if f0[k] <= f0[k-1]
        let monotonic = 0
      end
    end
    let k = k + 1
  end
  let trim = 100*abs(f0[best] - 250e3)/250e3
  let stepmax = vecmax(steps)
  let bwerr = 100*vecmax(abs(bw - 25e3))/25e3
  let bwdev = 100*vecmax(abs(bw - bw[8]))/bw[8]
  let f0lo = f0[0]/1e3
  let f0hi = f0[15]/1e3
  echo "best_code = $&best"
  echo "f0_trim_err_pct = $&trim"
  echo "f0_monotonic = $&monotonic"
  echo "f0_step_max_pct = $&stepmax"
  echo "f0_code0_khz = $&f0lo"
  echo "f0_code15_khz = $&f0hi"
  echo "bw_err_max_pct = $&bwerr"
  echo "bw_mid_dev_max_pct = $&bwdev"
else
  echo "error: ac bench incomplete, no figures printed"
end
.endc
.end
