Renvra divider bench

* supplies and reference
VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10

* setpoint and trim levels through resistors
VC0 c0_src 0 0
VC1 c1_src 0 0
VC2 c2_src 0 0
VC3 c3_src 0 0
VC4 c4_src 0 0
VC5 c5_src 0 0
RC0 c0_src c0 1k
RC1 c1_src c1 1k
RC2 c2_src c2 1k
RC3 c3_src c3 1k
RC4 c4_src c4 1k
RC5 c5_src c5 1k
VT0 t0_src 0 0
VT1 t1_src 0 0
VT2 t2_src 0 0
VT3 t3_src 0 0
VT4 t4_src 0 {vdd}
RT0 t0_src t0 1k
RT1 t1_src t1 1k
RT2 t2_src t2 1k
RT3 t3_src t3 1k
RT4 t4_src t4 1k

* output driven through the pump's impedance
VO vout_src 0 -1.2
VSTEP vout_src vout_step PWL(0 0 20n 0 21n 0.1)
RO vout_step vout 1
CO vout 0 520p

XD vref vout tap vt c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 vdd 0 divider

* comparator load, held in evaluate where its input capacitance is largest
VCK ck_src 0 {vdd}
XCK ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__buf_2
XC tap vt ck outp outn out vdd 0 comparator
.ic v(xc.xa)=0 v(xc.xb)={vdd} v(xc.da)={vdd} v(xc.db)={vdd}
CP outp 0 20f
CN outn 0 20f

.csparam supply = {vdd}

.control

foreach setpoint 12 25 32 38 50

  * set the code
  let code = $setpoint
  alter VC0 dc = supply * (code - 2 * floor(code / 2))
  alter VC1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter VC2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter VC3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter VC4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter VC5 dc = supply * floor(code / 32)

  * find the output at which TAP equals VT
  let target = -0.1 * code
  let low = 1.05 * target
  let high = 0.95 * target
  set target = "$&target"
  set low = "$&low"
  set high = "$&high"
  dc VO $low $high 5m
  let balance = v(tap) - v(vt)
  meas dc vout_balance find v(vout) when balance=0
  let error_{$setpoint}_pct = 100 * (vout_balance - $target) / $target
  print error_{$setpoint}_pct
  echo "SET $setpoint regulates at $&vout_balance V"

  * step the output 100 mV deeper from its regulation point
  let last = length(v(tap)) - 1
  let gain = (v(tap)[last] - v(tap)[0]) / (v(vout)[last] - v(vout)[0])
  set gain = "$&gain"
  set start = "$&vout_balance"
  alter VO dc = $start
  tran 50p 6u 0 1n
  let tap_start = v(tap)[0]
  let tap_end = tap_start - 0.1 * $gain
  let tap_90 = tap_start - 0.09 * $gain
  meas tran t90 when v(tap)=$&tap_90 fall=1
  meas tran tap_low min v(tap) from=20n to=6u
  meas tran tap_final avg v(tap) from=5.8u to=6u

  * check that the tail has died out
  if abs(tap_final - tap_end) > 0.02 * abs(tap_start - tap_end)
    echo "TAP has not settled 6 us after the step at SET $setpoint"
    quit 1
  end

  * first crossing of 90 % and the overshoot
  let settle = (t90 - 20n) * 1e9
  let settle_{$setpoint}_ns = settle
  let overshoot_{$setpoint}_pct = 100 * (tap_end - tap_low) / (tap_start - tap_end)

  * time after which TAP stays within 10 % of its final change
  let outside = abs(v(tap) - tap_end) gt 0.1 * abs(tap_start - tap_end)
  let band = (vecmax(time * outside) - 20n) * 1e9
  if band < settle
    let band = settle
  end
  let band_{$setpoint}_ns = band
  print settle_{$setpoint}_ns band_{$setpoint}_ns overshoot_{$setpoint}_pct
  destroy all
end

* divider current at -5.0 V
alter VO dc = -5.0
op
let idiv_ua = 1e6 * i(VO)
let iref_ua = -1e6 * i(VREF)
print idiv_ua iref_ua
let vt_16 = v(vt)
set vt_16 = "$&vt_16"
destroy all

* trim ends
alter VT4 dc = 0
op
let vt_0 = v(vt)
set vt_0 = "$&vt_0"
destroy all
alter VT0 dc = supply
alter VT1 dc = supply
alter VT2 dc = supply
alter VT3 dc = supply
alter VT4 dc = supply
op
let vt_mid_mv = 1000 * $vt_16
let trim_step_mv = 1000 * (v(vt) - $vt_0) / 31
print vt_mid_mv trim_step_mv
quit
.endc
.end
