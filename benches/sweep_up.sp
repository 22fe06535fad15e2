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

* run to the end of the last settled window (renvra/sweep.py)
.tran 1n 12u 0 5n uic

.control
.include states/pick.inc
set wr_singlescale
set wr_vecnames
run
let vout = v(VOUT)
let vl2 = v(xdut.vl2)
let vl3 = v(xdut.vl3)
let vl4 = v(xdut.vl4)
let pump = v(xdut.pump)
let stages = 4*(v(STAGES2) gt 0.9) + 2*(v(STAGES1) gt 0.9) + (v(STAGES0) gt 0.9)
wrdata waves.txt vout vl2 vl3 vl4 pump stages
quit
.endc
.end
