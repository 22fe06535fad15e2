Renvra ripple at -5.0 V, 200 uA, with a supply aggressor

.param setcode=50 trimcode=16 all=0 load=200u aggressor=0.15
.param v1=-5.0 v2=-3.6 v3=-2.3 v4=-1.1 on1=1 on2=1 on3=1 on4=1

.include fixture.inc
.include pins_static.inc
.include settled.inc
.include $ROOT/build/rtl/logic_settled.spice

.tran 1n 2.5u 0 5n uic
.meas tran vpp pp v(VOUT) from=1.5u to=2.5u
.meas tran vout_mean avg v(VOUT) from=1.5u to=2.5u

.meas tran vpp_mv param='1000*vpp'
.end
