* PALTRA ideal OTRA reference
.subckt paltra_otra inp inn out comp vcm ib pd pdb vdd vss

* input currents at vcm
vsensep inp sensep 0
rsensep sensep vcm 1m
vsensen inn sensen 0
rsensen sensen vcm 1m

* Miller integration on comp
fcompn vcm comp vsensen 1
fcompp comp vcm vsensep 1
rcomp comp vcm 1g
eout out vcm comp vcm -1e4

* bias pin load
* The bias block's mirror output needs a path, so the pin sees a resistor where the OTRA has its diode.
rbias ib vdd 200k
.ends paltra_otra
