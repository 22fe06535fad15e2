* Renvra settled run for command benches

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pins_static.inc
.include $ROOT/benches/settled.inc
.include $ROOT/build/rtl/logic_settled.spice

.tran 1n $STOP $START 5n uic

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(VOUT)
let vl2 = v(xdut.vl2)
let vl3 = v(xdut.vl3)
let vl4 = v(xdut.vl4)
let iload = 0*time + $LOAD
let idd = -i(Vsupply)
let iref = -i(Vreference)
let vdd = v(vdd_source)
let vref = v(vref_source)
wrdata $WAVES vout vl2 vl3 vl4 iload idd iref vdd vref
quit
.endc
