Renvra start-up from 0 V to -5.0 V at 200 uA

.param trimcode=16 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include $ROOT/cells/logic.spice

* reset released at 0.05 us, EN raised at 2.2 us once the discharge timer has run out
Vrst rst_source 0 pwl(0 0 0.05u 0 0.051u {vdd})
Ven en_source 0 pwl(0 0 2.2u 0 2.201u {vdd})
Vall all_source 0 0
Vset0 set_source0 0 0
Vset1 set_source1 0 {vdd}
Vset2 set_source2 0 0
Vset3 set_source3 0 0
Vset4 set_source4 0 {vdd}
Vset5 set_source5 0 {vdd}

.tran 1n 12.5u 0 5n uic
.control
.include states/ship.inc
reset
set wr_singlescale
set wr_vecnames

* run on for 1 us after VOUT first enters the band
stop when v(VOUT) lt -4.9
run
let t_stop = time[length(time) - 1]
let vout = v(VOUT)
let stages = 4*(v(STAGES2) gt 0.9) + 2*(v(STAGES1) gt 0.9) + (v(STAGES0) gt 0.9)

* a run that ends without the crossing has no start-up time; a resume would
* start the co-simulated logic afresh, so stop here
if t_stop > 12.49e-6
  let vout_end = vout[length(vout) - 1]
  echo "VOUT did not reach -4.9 V within 10.3 us of EN: $&vout_end V at 12.5 us"
  wrdata waves.txt vout stages
  quit 1
end
let window_end = t_stop + 1e-6
delete all
stop when time > $&window_end
resume

* check that VOUT regulates inside the band and never overshoots it
meas tran t_settled when v(VOUT)=-4.9 fall=1
let mean_start = t_settled + 0.3e-6
meas tran vmean_after avg v(VOUT) from=$&mean_start to=$&window_end
meas tran vmin_after min v(VOUT) from=$&t_settled to=$&window_end
if (vmean_after le -4.9) and (vmean_after ge -5.1) and (vmin_after ge -5.1)
  let time_us = 1e6*(t_settled - 2.2e-6)
  echo "time_us = $&time_us"
else
  echo "VOUT did not regulate within 2 % of -5.0 V after the crossing: mean $&vmean_after V, lowest $&vmin_after V"
end
let vout = v(VOUT)
let stages = 4*(v(STAGES2) gt 0.9) + 2*(v(STAGES1) gt 0.9) + (v(STAGES0) gt 0.9)
wrdata waves.txt vout stages
quit
.endc
.end
