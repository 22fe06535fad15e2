Renvra mode step, settled at -5.0 V, then SET = 12

.param state=0 setcode=50 all=0 trimcode=16 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include states/deep.inc
.include $ROOT/build/rtl/logic_settled.spice

Vrst rst_source 0 {vdd}
Ven en_source 0 {vdd}
Vall all_source 0 0
Vset0 set_source0 0 pwl(0 0 1.5u 0 1.501u 0)
Vset1 set_source1 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
Vset2 set_source2 0 pwl(0 0 1.5u 0 1.501u {vdd})
Vset3 set_source3 0 pwl(0 0 1.5u 0 1.501u {vdd})
Vset4 set_source4 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
Vset5 set_source5 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)

.tran 1n 23u 0 5n uic

* settled means before and after the step
* The load lifts VOUT from -5.0 V to -1.2 V at about 0.2 V/us.
.meas tran mean_deep avg v(VOUT) from=0.9u to=1.5u
.meas tran mean_shallow avg v(VOUT) from=22.4u to=23u

.meas tran error_deep param='100*abs(mean_deep + 5.0)/5.0'
.meas tran error_shallow param='100*abs(mean_shallow + 1.2)/1.2'
.meas tran worst_error_pct param='max(error_deep, error_shallow)'
.control
.include states/pick.inc
set wr_singlescale
set wr_vecnames
run
let vout = v(VOUT)
let stages = 4*(v(STAGES2) gt 0.9) + 2*(v(STAGES1) gt 0.9) + (v(STAGES0) gt 0.9)
let code = 32*(v(xdut.code5) gt 0.9) + 16*(v(xdut.code4) gt 0.9) + 8*(v(xdut.code3) gt 0.9) + 4*(v(xdut.code2) gt 0.9) + 2*(v(xdut.code1) gt 0.9) + (v(xdut.code0) gt 0.9)
let pump = v(xdut.pump)
let tap = v(xdut.tap)
let vt = v(xdut.vt)
wrdata waves.txt vout stages code pump tap vt
quit
.endc
.end
