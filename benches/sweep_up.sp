Renvra setpoint sweep, -1.2 V to -5.0 V

.param state=0 setcode=12 all=0 trimcode=16 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include states/shallow.inc
.include $ROOT/build/rtl/logic_settled.spice

* SET steps 12, 25, 38, 50
* A deeper setpoint takes about 4 us as the added stage charges its node.
Vrst rst_source 0 {vdd}
Ven en_source 0 {vdd}
Vall all_source 0 0
Vset0 set_source0 0 pwl(0 0 1.5u 0 1.501u {vdd} 6.5u {vdd} 6.501u 0 11.5u 0 11.501u 0)
Vset1 set_source1 0 pwl(0 0 1.5u 0 1.501u 0 6.5u 0 6.501u {vdd} 11.5u {vdd} 11.501u {vdd})
Vset2 set_source2 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 6.5u 0 6.501u {vdd} 11.5u {vdd} 11.501u 0)
Vset3 set_source3 0 pwl(0 {vdd} 1.5u {vdd} 1.501u {vdd} 6.5u {vdd} 6.501u 0 11.5u 0 11.501u 0)
Vset4 set_source4 0 pwl(0 0 1.5u 0 1.501u {vdd} 6.5u {vdd} 6.501u 0 11.5u 0 11.501u {vdd})
Vset5 set_source5 0 pwl(0 0 1.5u 0 1.501u 0 6.5u 0 6.501u {vdd} 11.5u {vdd} 11.501u {vdd})

.tran 1n 16.5u 0 5n uic

* settled means, last 0.6 us of each setpoint
.meas tran mean0 avg v(VOUT) from=0.9u to=1.5u
.meas tran mean1 avg v(VOUT) from=5.9u to=6.5u
.meas tran mean2 avg v(VOUT) from=10.9u to=11.5u
.meas tran mean3 avg v(VOUT) from=15.9u to=16.5u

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
