Renvra ripple at -5.0 V, 200 uA, with a supply aggressor

.param setcode=50 trimcode=16 all=0 load=200u aggressor=0.15 state=0
.csparam supply={vdd}

.include fixture.inc
.include pins_static.inc
.include states/deep.inc
.include $ROOT/build/rtl/logic_settled.spice

.tran 1n 2u 0 5n uic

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
let iload = 0*time + 200e-6
let idd = -i(Vsupply)
let iref = -i(Vreference)
let vdd = v(vdd_source)
let vref = v(vref_source)
* the clock generator's transfer start, for the count of short transfers
let fire = v(xdut.xclockgen.fire)
wrdata waves.txt vout vl2 vl3 vl4 iload idd iref vdd vref fire
quit
.endc
.end
