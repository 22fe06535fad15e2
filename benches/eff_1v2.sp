Renvra efficiency at -1.2 V, one stage, 200 uA

.param setcode=12 trimcode=16 all=0 load=200u aggressor=0
.param v1=-1.2 v2=0 v3=0 v4=0 on1=1 on2=0 on3=0 on4=0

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
