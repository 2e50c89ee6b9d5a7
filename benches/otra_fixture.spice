* PALTRA OTRA positions
* supplies, common mode and bias sinks
vsupplyint vddint 0 {vdd}
vsupplysum vddsum 0 {vdd}
vsupplysleep vddsleep 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 1k
cvcm vcm 0 100n
vmidsleep midsleep 0 {vdd/2}
rvcmsleep midsleep vcmsleep 1k
cvcmsleep vcmsleep 0 100n
vawake pdawake 0 0
vawakeb pdbawake 0 {vdd}
vsleep pdsleep 0 {vdd}
vsleepb pdbsleep 0 0
isinkint ibint 0 2u
isinksum ibsum 0 2u

* integrator position, OTRA 1 loads
xint inpint innint outint compint vcm ibint pdawake pdbawake vddint 0 paltra_otra
vsenseintp netpint inpint 0
vsenseintn netnint innint 0
raint netpint vcm 141k
rbint netnint vcm 70.2k
vprobeint outint fbint dc 0 ac 0
iprobeint 0 outint dc 0 ac 0
* C1 as eight MIM units of the filter, top plate on the input
xc1inta netnint fbint sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1intb netnint fbint sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1intc netnint fbint sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1intd netnint fbint sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1inte netnint fbint sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1intf netnint fbint sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1intg netnint fbint sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1inth netnint fbint sky130_fd_pr__cap_mim_m3_1 w=25 l=25
rqint fbint netnint 564k
xrzint compint zeroint 0 sky130_fd_pr__res_high_po w=1.41 l=31.31
* bench switch across Rz1, closed only for the reference run of the load lag
rzshortint compint zeroint 1e12
xccinta zeroint outint sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xccintb zeroint outint sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rloadint outint vcm 13k
cloadint outint 0 2p
* next stage's load on vbp, switched in for the load lag
rnextint outint vcm 1e12
cnextint outint vcm 1e-18
iinjintp 0 injint dc 0 ac 0
vinjint injint netpint 0
fcommonint 0 netnint vinjint 0
iinjintn 0 injintn dc 0 ac 0
vinjintn injintn netnint 0

* summer position, OTRA 3 loads
xsum inpsum innsum outsum compsum vcm ibsum pdawake pdbawake vddsum 0 paltra_otra
vsensesump vcm inpsum 0
vsensesumn netnsum innsum 0
* Rin alone, lighter than any load of the summing node, the summer's highest loop gain
rinsum netnsum vcm 94k
vprobesum outsum fbsum dc 0 ac 0
iprobesum 0 outsum dc 0 ac 0
r2sum fbsum netnsum 50k
xccsum compsum outsum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
rloadsum outsum vcm 13k
cloadsum outsum 0 2p
iinjsumn 0 injsum dc 0 ac 0
vinjsum injsum netnsum 0

* asleep, summer loads
xsleep inpsleep innsleep outsleep compsleep vcmsleep ibsleep pdsleep pdbsleep vddsleep 0 paltra_otra
vsensesleepp vcmsleep inpsleep 0
rinsleep innsleep vcmsleep 94k
r2sleep outsleep innsleep 50k
xccsleep compsleep outsleep sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
rloadsleep outsleep vcmsleep 13k
cloadsleep outsleep 0 2p

