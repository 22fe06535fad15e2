Renvra supply current at -5.0 V, no load

.param setcode=50 trimcode=16 all=0 load=0 aggressor=0 state=0
.csparam supply={vdd}

.include fixture.inc
.include pins_static.inc
.include states/idle.inc
.include $ROOT/build/rtl/logic_settled.spice

.tran 1n 15u 0 5n uic

.control
.include states/ship.inc
.include states/pick.inc
set wr_singlescale
set wr_vecnames
run
let vout = v(VOUT)
let vl2 = v(xdut.vl2)
let vl3 = v(xdut.vl3)
let vl4 = v(xdut.vl4)
* the load sink's value, as in .param load
let iload = 0*time + 0
let idd = -i(Vsupply)
let iref = -i(Vreference)
let vdd = v(vdd_source)
let vref = v(vref_source)
wrdata waves.txt vout vl2 vl3 vl4 iload idd iref vdd vref
quit
.endc
.end
