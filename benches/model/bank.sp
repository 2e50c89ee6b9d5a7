PALTRA model block: trim bank admittances at every code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0

* low-pass side driven, summing node and vcm held
va a mid dc 0 ac 0
vb b mid dc 0 ac 0
vc c mid dc 0
xbank a b c code0 code1 code2 code3 vdd 0 paltra_bank
.csparam vddc = {vdd}

.control
set lvl = "$&vddc"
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

* transfer admittance from a into b
  alter va acmag = 1
  alter vb acmag = 0
  ac lin 1 250e3 250e3
  let yre = re(i(vb))
  let yim = im(i(vb))
  echo "y_ba_code{$cc}_re = $&yre"
  echo "y_ba_code{$cc}_im = $&yim"
  destroy

* admittance of b with a and c held
  alter va acmag = 0
  alter vb acmag = 1
  ac lin 1 250e3 250e3
  let yre = -re(i(vb))
  let yim = -im(i(vb))
  echo "y_bb_code{$cc}_re = $&yre"
  echo "y_bb_code{$cc}_im = $&yim"
  destroy
  let code = code + 1
end
.endc
.end
