PALTRA noise: output noise 150 to 400 kHz over the centre gain, code 8
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0 ac 1
rsig sig vin 1k
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

.control
set lvl = "$&vddc"
alter vcode3 dc = $lvl
let centre = 0

* centre gain
ac dec 2000 100k 700k
let gain = vm(vbp)/vm(vin)
let gmax = 0
meas ac gmax max gain
let const.centre = gmax
destroy

* integrated output noise
noise v(vbp) vsig dec 200 150k 400k 1
setplot noise2
if centre > 0
  let vn = 1e6*onoise_total/centre
  let vnout = 1e6*onoise_total
  echo "vn_in_uvrms = $&vn"
  echo "vn_out_uvrms = $&vnout"
  print all > noise_contributions.txt
  print centre > centre_gain.txt
else
  echo "error: no centre gain, no figures printed"
end
.endc
.end
