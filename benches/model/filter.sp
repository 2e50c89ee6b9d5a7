PALTRA model: the filter's response at all 16 codes on transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/paltra.spice
.include $ROOT/benches/fixture.spice

* stimulus
vsig sig mid dc 0 ac 1
rsig sig vin 1k
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

.control
set lvl = "$&vddc"

* check the bias released at the operating point
op
let ready = v(xdut.ready)
echo "ready_v = $&ready"
destroy

* every code
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  set b0 = "$&bit0"
  set b1 = "$&bit1"
  set b2 = "$&bit2"
  set b3 = "$&bit3"
  set cc = "$&code"
  alter vcode0 dc = $b0*$lvl
  alter vcode1 dc = $b1*$lvl
  alter vcode2 dc = $b2*$lvl
  alter vcode3 dc = $b3*$lvl
  ac dec 2000 100k 700k
  let gain = v(vbp)/v(vin)
  wrdata response_code{$cc}.txt gain
  destroy
  let code = code + 1
end
.endc
.end
