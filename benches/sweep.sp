Renvra setpoint sweep through the sequencer, -1.2 V to -5.0 V and back

.param state=0 setcode=12 all=0 trimcode=16 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include states/shallow.inc
.include $ROOT/build/rtl/logic_settled.spice

* SET steps 12, 25, 38, 50, 38, 25, 12
* A deeper setpoint takes about 4 us as the added stage charges its node, and a
* shallower one is reached only as the load lifts VOUT at about 0.2 V/us, so
* the steps down get 5 us and the steps up 8 us.
Vrst rst_source 0 {vdd}
Ven en_source 0 {vdd}
Vall all_source 0 0
Vset0 set_source0 0 pwl(0 0 2.5u 0 2.501u {vdd} 7.5u {vdd} 7.501u 0 12.5u 0 12.501u 0 17.5u 0 17.501u 0 25.5u 0 25.501u {vdd} 33.5u {vdd} 33.501u 0)
Vset1 set_source1 0 pwl(0 0 2.5u 0 2.501u 0 7.5u 0 7.501u {vdd} 12.5u {vdd} 12.501u {vdd} 17.5u {vdd} 17.501u {vdd} 25.5u {vdd} 25.501u 0 33.5u 0 33.501u 0)
Vset2 set_source2 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 7.5u 0 7.501u {vdd} 12.5u {vdd} 12.501u 0 17.5u 0 17.501u {vdd} 25.5u {vdd} 25.501u 0 33.5u 0 33.501u {vdd})
Vset3 set_source3 0 pwl(0 {vdd} 2.5u {vdd} 2.501u {vdd} 7.5u {vdd} 7.501u 0 12.5u 0 12.501u 0 17.5u 0 17.501u 0 25.5u 0 25.501u {vdd} 33.5u {vdd} 33.501u {vdd})
Vset4 set_source4 0 pwl(0 0 2.5u 0 2.501u {vdd} 7.5u {vdd} 7.501u 0 12.5u 0 12.501u {vdd} 17.5u {vdd} 17.501u 0 25.5u 0 25.501u {vdd} 33.5u {vdd} 33.501u 0)
Vset5 set_source5 0 pwl(0 0 2.5u 0 2.501u 0 7.5u 0 7.501u {vdd} 12.5u {vdd} 12.501u {vdd} 17.5u {vdd} 17.501u {vdd} 25.5u {vdd} 25.501u 0 33.5u 0 33.501u 0)

.tran 1n 41.5u 0 5n uic

* settled means, last 0.6 us of each setpoint
.meas tran mean0 avg v(VOUT) from=1.9u to=2.5u
.meas tran mean1 avg v(VOUT) from=6.9u to=7.5u
.meas tran mean2 avg v(VOUT) from=11.9u to=12.5u
.meas tran mean3 avg v(VOUT) from=16.9u to=17.5u
.meas tran mean4 avg v(VOUT) from=24.9u to=25.5u
.meas tran mean5 avg v(VOUT) from=32.9u to=33.5u
.meas tran mean6 avg v(VOUT) from=40.9u to=41.5u

.meas tran error0 param='100*abs(mean0 + 1.2)/1.2'
.meas tran error1 param='100*abs(mean1 + 2.5)/2.5'
.meas tran error2 param='100*abs(mean2 + 3.8)/3.8'
.meas tran error3 param='100*abs(mean3 + 5)/5'
.meas tran error4 param='100*abs(mean4 + 3.8)/3.8'
.meas tran error5 param='100*abs(mean5 + 2.5)/2.5'
.meas tran error6 param='100*abs(mean6 + 1.2)/1.2'
.meas tran worst_error_pct param='max(max(max(max(max(max(error0, error1), error2), error3), error4), error5), error6)'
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
