* PALTRA bench fixture

* supply, common mode and reference
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 1k
cvcm vcm 0 100n
vrefsupply refsupply 0 {vdd}
iref refsupply ibias 1u
rref refsupply ibias 50meg
cref ibias 0 0.2p

* code pins, static levels through 1 kOhm
vcode0 codesrc0 0 0
vcode1 codesrc1 0 0
vcode2 codesrc2 0 0
vcode3 codesrc3 0 0
rcode0 codesrc0 code0 1k
rcode1 codesrc1 code1 1k
rcode2 codesrc2 code2 1k
rcode3 codesrc3 code3 1k

* outputs loaded by the next stage
cloadbp vbp vcm 10p
rloadbp vbp vcm 100k
cloadlp vlp 0 2p

xdut vdd 0 vcm ibias pd code0 code1 code2 code3 vin vbp vlp paltra
.csparam vddc = {vdd}
