Renvra efficiency at -5.0 V, four stages, 200 uA

.param setcode=50 trimcode=16 all=0 load=200u aggressor=0
.param v1=-5.0 v2=-3.6 v3=-2.3 v4=-1.1 on1=1 on2=1 on3=1 on4=1

.include fixture.inc
.include pins_static.inc
.include settled.inc
.include $ROOT/build/rtl/logic_settled.spice

.tran 1n 6u 0 5n uic
.meas tran vout_mean avg v(VOUT) from=1.5u to=6u

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(VOUT)
* the load sink's value, as in .param load
let iload = 0*time + 200e-6
let idd = -i(Vsupply)
let iref = -i(Vreference)
let vdd = v(vdd_source)
let vref = v(vref_source)
wrdata waves.txt vout iload idd iref vdd vref
quit
.endc
.end
