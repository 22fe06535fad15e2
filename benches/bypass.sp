Renvra bypass switch and level shifter

* BYP drive, high from 100 ns to 500 ns
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 0.2
Vbypass bypass_source 0 pwl(0 0 100n 0 100.5n {vdd} 500n {vdd} 500.5n 0)
Rbypass bypass_source bypass_in 100
XBUFFER bypass_in 0 0 VDD VDD BYP sky130_fd_sc_hd__buf_2

* switching case
* VL is held at -5.2 V through 1 kOhm, about the output resistance of a
* pumping stage, so the switch must pull it up against it.
Vlevel level_source 0 -5.2
Rlevel level_source VL 1k
Clevel VL 0 20p
XDUT VL BYP VDD 0 bypass

* deep bypass case
* Stage 1 at TRIM 0 is bypassed from -5.3 V with its 300 pF output node, which
* keeps VL deep while the gate is pulled up against the clamp. Each of the
* other cases has its own supply, so the static current is that of XDUT.
Vdeep_supply deep_vdd 0 {vdd}
Vdeep deep_source 0 -5.3
Rdeep deep_source VLD 1k
Cdeep VLD 0 300p
XDEEP VLD BYP deep_vdd 0 bypass

* start case, BYP high from time zero and the load lifting VL
Vstart_supply start_vdd 0 {vdd}
XSTART_BUFFER start_vdd 0 0 start_vdd start_vdd BYPS sky130_fd_sc_hd__buf_2
Istart 0 VLS 200u
Cstart VLS 0 60p
XSTART VLS BYPS start_vdd 0 bypass

* clamp case, bypassed with VL forced from 0 V to -5.4 V
* The switch draws whatever the source gives, so the clamp carries the whole
* pull-up current at every level.
Vsweep_supply sweep_vdd 0 {vdd}
Vsweep VLF 0 0
XSWEEP VLF sweep_vdd sweep_vdd 0 bypass

.csparam supply = {vdd}

.control
* save the probed nodes
save v(BYP) v(VL) i(Vlevel) i(Vsupply) v(xdut.x)
save v(VLD) v(xdeep.x) v(xdeep.y)
save v(VLS) v(xstart.x)
save v(VLF) v(xsweep.x) v(xsweep.y)
let failures = 0

* switch on and off from the operating point
echo "bypass: switching and deep bypass from the operating point"
tran 0.1n 1u
let half = supply / 2
set half = "$&half"
let t_byp_rise = -1
let t_on = -1
let vl_on = 1
let i_on = 0
let t_byp_fall = -1
let t_off = -1
let idd_hold = 1
meas tran t_byp_rise when v(BYP)=$half rise=1
meas tran t_on when v(VL)=-0.52 rise=1
meas tran vl_on avg v(VL) from=400n to=480n
meas tran i_on avg i(Vlevel) from=400n to=480n
meas tran t_byp_fall when v(BYP)=$half fall=1
meas tran t_off when v(xdut.x)=-4.9 fall=1
meas tran idd_hold avg i(Vsupply) from=900n to=1u
if (t_byp_rise < 0) or (t_on < 0) or (t_byp_fall < 0) or (t_off < 0) or (vl_on > 0) or (i_on <= 0) or (idd_hold > 0)
  echo "bypass: a switching measure failed"
  let failures = failures + 1
else
  let ton_ns = 1e9 * (t_on - t_byp_rise)
  let toff_ns = 1e9 * (t_off - t_byp_fall)
  let ron_ohm = -vl_on / i_on
  let static_ua = -1e6 * idd_hold
  print ton_ns toff_ns ron_ohm static_ua
end

* measure the oxides of the deep case
* X-VL covers MN and the clamps, Y-VL and X-Y the latch, and X and Y the
* cascodes and the gate-to-drain oxide of MN.
let deep_gate = v(xdeep.x) - v(VLD)
let deep_oxide = max(abs(deep_gate), abs(v(xdeep.y) - v(VLD)))
let deep_oxide = max(deep_oxide, abs(v(xdeep.x) - v(xdeep.y)))
let deep_oxide = max(deep_oxide, max(abs(v(xdeep.x)), abs(v(xdeep.y))))
let deep_gate_max = vecmax(deep_gate)
let deep_oxide_max = vecmax(deep_oxide)
let deep_on = -1
meas tran deep_on when v(VLD)=-0.53 rise=1
let op_start_vl = vecmax(v(VLS))
let op_start_gate = vecmin(v(xstart.x) - v(VLS))
if deep_on < 0
  echo "bypass: the deep case never bypassed its output"
  let failures = failures + 1
end
print deep_gate_max deep_oxide_max op_start_vl op_start_gate
set deep_gate_max = "$&deep_gate_max"
set deep_oxide_max = "$&deep_oxide_max"
set op_start_vl = "$&op_start_vl"
set op_start_gate = "$&op_start_gate"

* start from 0 V with BYP high
echo "bypass: start from 0 V with BYP high"
tran 0.1n 500n uic
let start_on = -1
meas tran start_on when v(xstart.x)=1 rise=1
let start_gate = v(xstart.x) - v(VLS)
let start_gate_end = start_gate[length(start_gate) - 1]
let uic_start_vl = vecmax(v(VLS))
print start_on start_gate_end uic_start_vl
if (start_on < 0) or (start_gate_end < 1) or ($op_start_gate < 1)
  echo "bypass: the switch did not come on from the start"
  let failures = failures + 1
else
  let start_on_ns = 1e9 * start_on
  let start_vl_v = max(uic_start_vl, $op_start_vl)
  print start_on_ns start_vl_v
end

* sweep the clamp over the whole VL range
echo "bypass: bypassed with VL from 0 V to -5.4 V"
dc Vsweep 0 -5.4 -0.05
let sweep_gate = v(xsweep.x) - v(VLF)
let sweep_oxide = max(abs(sweep_gate), abs(v(xsweep.y) - v(VLF)))
let sweep_oxide = max(sweep_oxide, abs(v(xsweep.x) - v(xsweep.y)))
let sweep_oxide = max(sweep_oxide, max(abs(v(xsweep.x)), abs(v(xsweep.y))))
let sweep_gate_max = vecmax(sweep_gate)
let sweep_gate_min = vecmin(sweep_gate)
let sweep_oxide_max = vecmax(sweep_oxide)
print sweep_gate_max sweep_gate_min sweep_oxide_max
if sweep_gate_min < 1
  echo "bypass: the switch is not on over the whole VL range"
  let failures = failures + 1
end

* report the stress over both stress cases
if failures = 0
  let gate_max_v = max($deep_gate_max, sweep_gate_max)
  let oxide_max_v = max($deep_oxide_max, sweep_oxide_max)
  print gate_max_v oxide_max_v
end
echo "bypass: $&failures failures"
quit
.endc

.end
