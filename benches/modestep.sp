Renvra mode step, settled at -5.0 V, then SET = 12

.param state=0 setcode=50 all=0 trimcode=16 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include states/deep.inc
.include $ROOT/build/rtl/logic_settled.spice

Vrst rst_source 0 {vdd}
Ven en_source 0 {vdd}
Vall all_source 0 0
Vset0 set_source0 0 pwl(0 0 1.0u 0 1.001u 0)
Vset1 set_source1 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)
Vset2 set_source2 0 pwl(0 0 1.0u 0 1.001u {vdd})
Vset3 set_source3 0 pwl(0 0 1.0u 0 1.001u {vdd})
Vset4 set_source4 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)
Vset5 set_source5 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)

.tran 1n 22.5u 0 5n uic

.control
.include states/pick.inc
set wr_singlescale
set wr_vecnames

* run past the step, then on until READY returns with CODE 12 and one stage,
* and from 0.5 us after READY on until the comparator skips a transfer,
* because the last stage change kicks the output shallower and it may still
* be on its way back to -1.2 V with every decision pumping (about 1.7 us at
* ss_hot)
* The run then goes on 1.3 us: 0.5 us for the output to come back after the
* skip and 0.8 us for the settled window. A READY or a skip that never comes
* leaves the run at 22.5 us, where the post finds no settled output.
stop when time > 2e-6
run
delete all
stop when v(READY) > 0.8
resume
let skip_search = time[length(time) - 1] + 0.5e-6
delete all
stop when time > $&skip_search
resume
delete all
stop when v(xdut.pump) < 0.8
resume
let window_end = time[length(time) - 1] + 1.3e-6
delete all
stop when time > $&window_end
resume

let vout = v(VOUT)
let vl2 = v(xdut.vl2)
let vl3 = v(xdut.vl3)
let vl4 = v(xdut.vl4)
let ready = v(READY)
let stages = 4*(v(STAGES2) gt 0.9) + 2*(v(STAGES1) gt 0.9) + (v(STAGES0) gt 0.9)
let code = 32*(v(xdut.code5) gt 0.9) + 16*(v(xdut.code4) gt 0.9) + 8*(v(xdut.code3) gt 0.9) + 4*(v(xdut.code2) gt 0.9) + 2*(v(xdut.code1) gt 0.9) + (v(xdut.code0) gt 0.9)
let pump = v(xdut.pump)
let tap = v(xdut.tap)
let vt = v(xdut.vt)
wrdata waves.txt vout vl2 vl3 vl4 ready stages code pump tap vt
quit
.endc
.end
