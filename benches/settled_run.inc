* Renvra settled run for command benches

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pins_static.inc
.include $ROOT/benches/settled.inc
.include $ROOT/build/rtl/logic_settled.spice

.tran 1n $STOP 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(VOUT)
let iload = 0*time + $LOAD
let idd = -i(Vsupply)
let iref = -i(Vreference)
let vdd = v(vdd_source)
let vref = v(vref_source)
wrdata $WAVES vout iload idd iref vdd vref
quit
.endc
