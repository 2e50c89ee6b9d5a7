PALTRA carrier: selection after enable at the trimmed code
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus, carrier and an equal tone one octave above
vtone tone mid dc 0 sin(0 50m 500k)
vsig sig tone dc 0 ac 1 sin(0 50m 250k)
rsig sig vin 1k
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

.include benches/op_steer.spice
.include benches/code_sweep.spice

.control
if failed = 0
* trimmed code, then enable at t = 0
  let bit0 = best - 2*floor(best/2)
  let bit1 = floor(best/2) - 2*floor(best/4)
  let bit2 = floor(best/4) - 2*floor(best/8)
  let bit3 = floor(best/8)
  set b0 = "$&bit0"
  set b1 = "$&bit1"
  set b2 = "$&bit2"
  set b3 = "$&bit3"
  alter vcode0 dc = $b0*$lvl
  alter vcode1 dc = $b1*$lvl
  alter vcode2 dc = $b2*$lvl
  alter vcode3 dc = $b3*$lvl
  alter @vpd[pwl] = [ 0 $lvl 10n 0 ]
  tran 10n 100u 0 10n
  if v(opprobe)[0] < 0.999999
    echo "note: the operating point of the transient at code $&best needed ngspice's transient fallback"
    let const.ophelp = const.ophelp + 1
  end
  linearize v(vbp)
  let n = length(time)

* tone amplitudes in two windows of whole periods
  let late = (time ge 80e-6) & (time lt 100e-6)
  let early = (time ge 36e-6) & (time lt 44e-6)
  let nlate = mean(late)
  let nearly = mean(early)
  let out = v(vbp) - mean(v(vbp))
  let rec = 2*mean(late*out*cos(2*pi*250e3*time))/nlate
  let ims = 2*mean(late*out*sin(2*pi*250e3*time))/nlate
  let carrierfinal = sqrt(rec^2 + ims^2)
  let rec = 2*mean(late*out*cos(2*pi*500e3*time))/nlate
  let ims = 2*mean(late*out*sin(2*pi*500e3*time))/nlate
  let tonefinal = sqrt(rec^2 + ims^2)
  let rec = 2*mean(early*out*cos(2*pi*250e3*time))/nearly
  let ims = 2*mean(early*out*sin(2*pi*250e3*time))/nearly
  let carrierearly = sqrt(rec^2 + ims^2)
  let reject = 20*log10(carrierfinal/tonefinal)
  let settle = 100*abs(carrierearly - carrierfinal)/carrierfinal
  let codeused = best
  echo "reject_db = $&reject"
  echo "settle_40us_pct = $&settle"
  echo "carrier_code = $&codeused"
else
  echo "error: carrier bench found no trimmed code, no figures printed"
end
let ophelpcount = const.ophelp
echo "op_help_codes = $&ophelpcount"
.endc
.end
