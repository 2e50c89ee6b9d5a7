PALTRA supply: transfer from vdd to vbp at the trimmed code's f0 and from 10 kHz to 10 MHz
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
if failed = 0
* trimmed code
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

* settle the trimmed code as the sweep did
  if ophelped[best] = 1
    optran 0 0 0 1u 2m 0
  end

* move the ac drive from the input to the supply
  alter vsig acmag = 0
  alter vsupply acmag = 1
  let fcentre = f0[best]
  let fstart = 0.98*fcentre
  let fstop = 1.02*fcentre
  ac lin 41 $&fstart $&fstop
  let supplygain = -1
  meas ac supplygain find vm(vbp) at=$&fcentre
  if supplygain > 0
    let supplydb = 20*log10(supplygain)
    let codeused = best
    let f0khz = fcentre/1e3
    echo "supply_vbp_db = $&supplydb"
    echo "supply_code = $&codeused"
    echo "supply_f0_khz = $&f0khz"

* sweep for the datasheet plot
    ac dec 20 10e3 10e6
    let vbp_vdd_db = db(v(vbp))
    set wr_singlescale
    set wr_vecnames
    wrdata supply_sweep.txt vbp_vdd_db
  else
    echo "error: supply transfer not measured, no figures printed"
  end
else
  echo "error: supply bench found no trimmed code, no figures printed"
end
let ophelpcount = const.ophelp
echo "op_help_codes = $&ophelpcount"
.endc
.end
