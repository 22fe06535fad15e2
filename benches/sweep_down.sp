Renvra setpoint sweep, -5.0 V to -1.2 V

.param state=0 setcode=50 all=0 trimcode=16 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include states/deep.inc
.include $ROOT/build/rtl/logic_settled.spice

* SET steps 50, 38, 25, 12
* A shallower setpoint is reached only as the 200 uA load lifts VOUT, at
* about 0.25 V/us on C_OUT, the load capacitor and the stage nodes.
* A stage is bypassed only as VOUT arrives, and the transfers then take
* about 1 us to bring the inner nodes to their new shares, so SET 38 lasts
* 7.5 us and SET 25 and SET 12 7 us each.
Vrst rst_source 0 {vdd}
Ven en_source 0 {vdd}
Vall all_source 0 0
Vset0 set_source0 0 pwl(0 0 1.5u 0 1.501u 0 9.0u 0 9.001u {vdd} 16.0u {vdd} 16.001u 0)
Vset1 set_source1 0 pwl(0 {vdd} 1.5u {vdd} 1.501u {vdd} 9.0u {vdd} 9.001u 0 16.0u 0 16.001u 0)
Vset2 set_source2 0 pwl(0 0 1.5u 0 1.501u {vdd} 9.0u {vdd} 9.001u 0 16.0u 0 16.001u {vdd})
Vset3 set_source3 0 pwl(0 0 1.5u 0 1.501u 0 9.0u 0 9.001u {vdd} 16.0u {vdd} 16.001u {vdd})
Vset4 set_source4 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 9.0u 0 9.001u {vdd} 16.0u {vdd} 16.001u 0)
Vset5 set_source5 0 pwl(0 {vdd} 1.5u {vdd} 1.501u {vdd} 9.0u {vdd} 9.001u 0 16.0u 0 16.001u 0)

* run to the end of the last settled window (renvra/sweep.py)
.tran 1n 23u 0 5n uic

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
