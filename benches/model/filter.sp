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

* The code sweep writes each code's response when responses is set.
.control
set responses
.endc
.include $ROOT/benches/op_steer.spice
.include $ROOT/benches/code_sweep.spice

.control
echo "op_help_codes = $&ophelp"
.endc
.end
