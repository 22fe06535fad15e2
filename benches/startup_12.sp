Renvra start-up at SET = 12, time and peak output

.param trimcode=16 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include $ROOT/cells/logic.spice

* reset released at 0.05 us, EN raised at 2.2 us once the discharge timer has run out
Vrst rst_source 0 pwl(0 0 0.05u 0 0.051u {vdd})
Ven en_source 0 pwl(0 0 2.2u 0 2.201u {vdd})
Vall all_source 0 0
Vset0 set_source0 0 0
Vset1 set_source1 0 0
Vset2 set_source2 0 {vdd}
Vset3 set_source3 0 {vdd}
Vset4 set_source4 0 0
Vset5 set_source5 0 0

.tran 1n 6u 0 5n uic
.meas tran t_settled when v(VOUT)=-1.176 fall=1
.meas tran vmin min v(VOUT) from=2.2u to=6u
.meas tran vend avg v(VOUT) from=5.4u to=6u

.meas tran time_us param='1e6*(t_settled - 2.2e-6)'
.meas tran peak_v param='-vmin'
.control
.include states/ship.inc
reset
set wr_singlescale
set wr_vecnames
run
let vout = v(VOUT)
let stages = 4*(v(STAGES2) gt 0.9) + 2*(v(STAGES1) gt 0.9) + (v(STAGES0) gt 0.9)
let code = 32*(v(xdut.code5) gt 0.9) + 16*(v(xdut.code4) gt 0.9) + 8*(v(xdut.code3) gt 0.9) + 4*(v(xdut.code2) gt 0.9) + 2*(v(xdut.code1) gt 0.9) + (v(xdut.code0) gt 0.9)
let pump = v(xdut.pump)
let tap = v(xdut.tap)
let vt = v(xdut.vt)
let vl2 = v(xdut.vl2)
wrdata waves.txt vout stages code pump tap vt vl2
quit
.endc
.end
