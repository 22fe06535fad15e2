Renvra setpoint sweep, -1.2 V to -5.0 V

.param state=0 setcode=12 all=0 trimcode=16 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include states/shallow.inc
.include $ROOT/build/rtl/logic_settled.spice

* SET steps 12, 25, 38, 50
* A deeper setpoint takes about 2.5 us as the added stage charges its node,
* so each setpoint lasts 3.5 us.
Vrst rst_source 0 {vdd}
Ven en_source 0 {vdd}
Vall all_source 0 0
Vset0 set_source0 0 pwl(0 0 1.5u 0 1.501u {vdd} 5.0u {vdd} 5.001u 0 8.5u 0 8.501u 0)
Vset1 set_source1 0 pwl(0 0 1.5u 0 1.501u 0 5.0u 0 5.001u {vdd} 8.5u {vdd} 8.501u {vdd})
Vset2 set_source2 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 5.0u 0 5.001u {vdd} 8.5u {vdd} 8.501u 0)
Vset3 set_source3 0 pwl(0 {vdd} 1.5u {vdd} 1.501u {vdd} 5.0u {vdd} 5.001u 0 8.5u 0 8.501u 0)
Vset4 set_source4 0 pwl(0 0 1.5u 0 1.501u {vdd} 5.0u {vdd} 5.001u 0 8.5u 0 8.501u {vdd})
Vset5 set_source5 0 pwl(0 0 1.5u 0 1.501u 0 5.0u 0 5.001u {vdd} 8.5u {vdd} 8.501u {vdd})

.tran 1n 12u 0 5n uic

* settled means, last 0.6 us of each setpoint
.meas tran mean0 avg v(VOUT) from=0.9u to=1.5u
.meas tran mean1 avg v(VOUT) from=4.4u to=5.0u
.meas tran mean2 avg v(VOUT) from=7.9u to=8.5u
.meas tran mean3 avg v(VOUT) from=11.4u to=12u

.meas tran error0 param='100*abs(mean0 + 1.2)/1.2'
.meas tran error1 param='100*abs(mean1 + 2.5)/2.5'
.meas tran error2 param='100*abs(mean2 + 3.8)/3.8'
.meas tran error3 param='100*abs(mean3 + 5)/5'
.meas tran worst_error_pct param='max(max(max(error0, error1), error2), error3)'
.control
.include states/pick.inc
set wr_singlescale
set wr_vecnames
run
let vout = v(VOUT)
let stages = 4*(v(STAGES2) gt 0.9) + 2*(v(STAGES1) gt 0.9) + (v(STAGES0) gt 0.9)
wrdata waves.txt vout stages
quit
.endc
.end
