Renvra comparator bench

* supplies and reference
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10

* setpoint codes fed through resistors, SET 12, 25, 32, 38 and 50
RS12_0 0 s12_0 1k
RS12_1 0 s12_1 1k
RS12_2 vdd s12_2 1k
RS12_3 vdd s12_3 1k
RS12_4 0 s12_4 1k
RS12_5 0 s12_5 1k
RS25_0 vdd s25_0 1k
RS25_1 0 s25_1 1k
RS25_2 0 s25_2 1k
RS25_3 vdd s25_3 1k
RS25_4 vdd s25_4 1k
RS25_5 0 s25_5 1k
RS32_0 0 s32_0 1k
RS32_1 0 s32_1 1k
RS32_2 0 s32_2 1k
RS32_3 0 s32_3 1k
RS32_4 0 s32_4 1k
RS32_5 vdd s32_5 1k
RS38_0 0 s38_0 1k
RS38_1 vdd s38_1 1k
RS38_2 vdd s38_2 1k
RS38_3 0 s38_3 1k
RS38_4 0 s38_4 1k
RS38_5 vdd s38_5 1k
RS50_0 0 s50_0 1k
RS50_1 vdd s50_1 1k
RS50_2 0 s50_2 1k
RS50_3 0 s50_3 1k
RS50_4 vdd s50_4 1k
RS50_5 vdd s50_5 1k

* mid trim
RT0 0 t0 1k
RT1 0 t1 1k
RT2 0 t2 1k
RT3 0 t3 1k
RT4 vdd t4 1k

* output held near regulation through the pump's impedance
VO12 vs12 0 -1.2
RO12 vs12 vout12 1
CO12 vout12 0 520p
VO25 vs25 0 -2.5
RO25 vs25 vout25 1
CO25 vout25 0 520p
VO32 vs32 0 -3.2
RO32 vs32 vout32 1
CO32 vout32 0 520p
VO38 vs38 0 -3.8
RO38 vs38 vout38 1
CO38 vout38 0 520p
VO50 vs50 0 -5.0
RO50 vs50 vout50 1
CO50 vout50 0 520p

* dividers
XD12 vref vout12 tap12 vt12 s12_0 s12_1 s12_2 s12_3 s12_4 s12_5 t0 t1 t2 t3 t4 vdd 0 divider
XD25 vref vout25 tap25 vt25 s25_0 s25_1 s25_2 s25_3 s25_4 s25_5 t0 t1 t2 t3 t4 vdd 0 divider
XD32 vref vout32 tap32 vt32 s32_0 s32_1 s32_2 s32_3 s32_4 s32_5 t0 t1 t2 t3 t4 vdd 0 divider
XD38 vref vout38 tap38 vt38 s38_0 s38_1 s38_2 s38_3 s38_4 s38_5 t0 t1 t2 t3 t4 vdd 0 divider
XD50 vref vout50 tap50 vt50 s50_0 s50_1 s50_2 s50_3 s50_4 s50_5 t0 t1 t2 t3 t4 vdd 0 divider

* 40 MHz decision clock, 2 ns reset after each 20 MHz edge
VCK ck_src 0 PULSE({vdd} 0 10n 0.1n 0.1n 1.9n 25n)
XCK ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__buf_2

* comparators on the dividers
XC12 tap12 vt12 ck outp12 outn12 out12 vddc 0 comparator
XC25 tap25 vt25 ck outp25 outn25 out25 vdd 0 comparator
XC32 tap32 vt32 ck outp32 outn32 out32 vdd 0 comparator
XC38 tap38 vt38 ck outp38 outn38 out38 vdd 0 comparator
XC50 tap50 vt50 ck outp50 outn50 out50 vdd 0 comparator

* comparator on a low-impedance source for its own offset
VSP sp 0 62m
VSN sn 0 62m
RSP sp inps 1k
RSN sn inns 1k
XCS inps inns ck outps outns outs vdd 0 comparator

* output loads
CP12 outp12 0 20f
CN12 outn12 0 20f
XLP12 outp12 0 0 vdd vdd lp12 sky130_fd_sc_hd__inv_1
XLN12 outn12 0 0 vdd vdd ln12 sky130_fd_sc_hd__inv_1
CP25 outp25 0 20f
CN25 outn25 0 20f
XLP25 outp25 0 0 vdd vdd lp25 sky130_fd_sc_hd__inv_1
XLN25 outn25 0 0 vdd vdd ln25 sky130_fd_sc_hd__inv_1
CP32 outp32 0 20f
CN32 outn32 0 20f
XLP32 outp32 0 0 vdd vdd lp32 sky130_fd_sc_hd__inv_1
XLN32 outn32 0 0 vdd vdd ln32 sky130_fd_sc_hd__inv_1
CP38 outp38 0 20f
CN38 outn38 0 20f
XLP38 outp38 0 0 vdd vdd lp38 sky130_fd_sc_hd__inv_1
XLN38 outn38 0 0 vdd vdd ln38 sky130_fd_sc_hd__inv_1
CP50 outp50 0 20f
CN50 outn50 0 20f
XLP50 outp50 0 0 vdd vdd lp50 sky130_fd_sc_hd__inv_1
XLN50 outn50 0 0 vdd vdd ln50 sky130_fd_sc_hd__inv_1
CPs outps 0 20f
CNs outns 0 20f
XLPs outps 0 0 vdd vdd lps sky130_fd_sc_hd__inv_1
XLNs outns 0 0 vdd vdd lns sky130_fd_sc_hd__inv_1

* start in evaluate with a settled decision
* Each run starts in evaluate because a start in reset puts TAP and VT almost a whole kick away from their periodic state.
.ic v(xc12.xa)=0 v(xc12.xb)={vdd} v(xc12.da)={vdd} v(xc12.db)={vdd}
.ic v(xc25.xa)=0 v(xc25.xb)={vdd} v(xc25.da)={vdd} v(xc25.db)={vdd}
.ic v(xc32.xa)=0 v(xc32.xb)={vdd} v(xc32.da)={vdd} v(xc32.db)={vdd}
.ic v(xc38.xa)=0 v(xc38.xb)={vdd} v(xc38.da)={vdd} v(xc38.db)={vdd}
.ic v(xc50.xa)=0 v(xc50.xb)={vdd} v(xc50.da)={vdd} v(xc50.db)={vdd}
.ic v(xcs.xa)=0 v(xcs.xb)={vdd} v(xcs.da)={vdd} v(xcs.db)={vdd}

.csparam supply = {vdd}

* KLU, because the five dividers make the default solver about 2.5 times slower
.option klu

.control
* bisection over +-32 mV in 9 halvings, 0.125 mV a step: the span reaches
* well past the +-2 mV rows, so a latch with a gross imbalance is measured
* and fails its row instead of leaving it without a figure
set steps = 9
set span = 32m
set tstop = 167n

* find the static balance of each divider
op
let tap12 = v(tap12)
let vt12 = v(vt12)
set tap12 = "$&tap12"
set vt12 = "$&vt12"
let tap25 = v(tap25)
let vt25 = v(vt25)
set tap25 = "$&tap25"
set vt25 = "$&vt25"
let tap32 = v(tap32)
let vt32 = v(vt32)
set tap32 = "$&tap32"
set vt32 = "$&vt32"
let tap38 = v(tap38)
let vt38 = v(vt38)
set tap38 = "$&tap38"
set vt38 = "$&vt38"
let tap50 = v(tap50)
let vt50 = v(vt50)
set tap50 = "$&tap50"
set vt50 = "$&vt50"
alter VO12 dc = -1.21
alter VO25 dc = -2.51
alter VO32 dc = -3.21
alter VO38 dc = -3.81
alter VO50 dc = -5.01
op
let gain12 = ($tap12 - v(tap12)) / 0.01
let base12 = -1.2 + ($vt12 - $tap12) / gain12
set gain12 = "$&gain12"
set base12 = "$&base12"
let gain25 = ($tap25 - v(tap25)) / 0.01
let base25 = -2.5 + ($vt25 - $tap25) / gain25
set gain25 = "$&gain25"
set base25 = "$&base25"
let gain32 = ($tap32 - v(tap32)) / 0.01
let base32 = -3.2 + ($vt32 - $tap32) / gain32
set gain32 = "$&gain32"
set base32 = "$&base32"
let gain38 = ($tap38 - v(tap38)) / 0.01
let base38 = -3.8 + ($vt38 - $tap38) / gain38
set gain38 = "$&gain38"
set base38 = "$&base38"
let gain50 = ($tap50 - v(tap50)) / 0.01
let base50 = -5.0 + ($vt50 - $tap50) / gain50
set gain50 = "$&gain50"
set base50 = "$&base50"
destroy all
echo "static balance at VOUT $base12 V (SET 12), $base25 V (SET 25), $base32 V (SET 32), $base38 V (SET 38), $base50 V (SET 50)"

* bisect each threshold on the decision
set lo12 = -$span
set hi12 = $span
set lo25 = -$span
set hi25 = $span
set lo32 = -$span
set hi32 = $span
set lo38 = -$span
set hi38 = $span
set lo50 = -$span
set hi50 = $span
set los = -$span
set his = $span
repeat $steps

  * move each output to the middle of its interval
  let x12 = ($lo12 + $hi12) / 2
  let v12 = $base12 + x12 / $gain12
  set x12 = "$&x12"
  set v12 = "$&v12"
  alter VO12 dc = $v12
  let x25 = ($lo25 + $hi25) / 2
  let v25 = $base25 + x25 / $gain25
  set x25 = "$&x25"
  set v25 = "$&v25"
  alter VO25 dc = $v25
  let x32 = ($lo32 + $hi32) / 2
  let v32 = $base32 + x32 / $gain32
  set x32 = "$&x32"
  set v32 = "$&v32"
  alter VO32 dc = $v32
  let x38 = ($lo38 + $hi38) / 2
  let v38 = $base38 + x38 / $gain38
  set x38 = "$&x38"
  set v38 = "$&v38"
  alter VO38 dc = $v38
  let x50 = ($lo50 + $hi50) / 2
  let v50 = $base50 + x50 / $gain50
  set x50 = "$&x50"
  set v50 = "$&v50"
  alter VO50 dc = $v50
  let xs = ($los + $his) / 2
  let vsp = 62m + xs
  set xs = "$&xs"
  set vsp = "$&vsp"
  alter VSP dc = $vsp

  * keep the half on the side of the last decision
  save v(out12) v(out25) v(out32) v(out38) v(out50) v(outs)
  tran 0.1n $tstop
  let decision = v(out12)[length(v(out12)) - 1]
  if decision > 0.5 * supply
    set hi12 = $x12
  else
    set lo12 = $x12
  end
  let decision = v(out25)[length(v(out25)) - 1]
  if decision > 0.5 * supply
    set hi25 = $x25
  else
    set lo25 = $x25
  end
  let decision = v(out32)[length(v(out32)) - 1]
  if decision > 0.5 * supply
    set hi32 = $x32
  else
    set lo32 = $x32
  end
  let decision = v(out38)[length(v(out38)) - 1]
  if decision > 0.5 * supply
    set hi38 = $x38
  else
    set lo38 = $x38
  end
  let decision = v(out50)[length(v(out50)) - 1]
  if decision > 0.5 * supply
    set hi50 = $x50
  else
    set lo50 = $x50
  end
  let decision = v(outs)[length(v(outs)) - 1]
  if decision > 0.5 * supply
    set his = $xs
  else
    set los = $xs
  end
  echo "step done: thresholds within $lo12 to $hi12 (SET 12), $lo25 to $hi25 (SET 25), $lo32 to $hi32 (SET 32), $lo38 to $hi38 (SET 38), $lo50 to $hi50 (SET 50), $los to $his (own)"
  destroy all
end

* report each threshold as static TAP minus VT
let edge = 1000 * $span * (1 - 1 / 2^$steps)
let kick_12_mv = 1000 * ($lo12 + $hi12) / 2
let kick_25_mv = 1000 * ($lo25 + $hi25) / 2
let kick_32_mv = 1000 * ($lo32 + $hi32) / 2
let kick_38_mv = 1000 * ($lo38 + $hi38) / 2
let kick_50_mv = 1000 * ($lo50 + $hi50) / 2
let offset_mv = 1000 * ($los + $his) / 2
if abs(kick_12_mv) >= edge or abs(kick_25_mv) >= edge or abs(kick_32_mv) >= edge or abs(kick_38_mv) >= edge or abs(kick_50_mv) >= edge or abs(offset_mv) >= edge
  echo "threshold outside the search span, no figures printed"
  quit 1
end
print kick_12_mv kick_25_mv kick_32_mv kick_38_mv kick_50_mv offset_mv

* decide 1 mV either side of the thresholds
let v12 = $base12 + (kick_12_mv + 1) * 1m / $gain12
let v50 = $base50 + (kick_50_mv - 1) * 1m / $gain50
set v12 = "$&v12"
set v50 = "$&v50"
alter VO12 dc = $v12
alter VO50 dc = $v50
save v(ck) v(outp12) v(outn12) v(outp50) v(outn50) i(VDDC)
tran 25p 172n
meas tran wrong_skip max v(outn12) from=162n to=172n
meas tran wrong_pump max v(outp50) from=162n to=172n

* A wrong decision prints no decision time, so that row fails while the
* thresholds above keep their figures. The edges are measured only after
* this check, because a failed measure voids every figure of the run.
if wrong_skip > 0.5 * supply or wrong_pump > 0.5 * supply
  echo "wrong decision at 1 mV overdrive, no decision time printed"
  quit
end
meas tran clock_edge when v(ck)=0.5*supply rise=7
meas tran pump_edge when v(outp12)=0.5*supply rise=7
meas tran skip_edge when v(outn50)=0.5*supply rise=7
let tdec_ns = 1e9 * (pump_edge - clock_edge)
if skip_edge > pump_edge
  let tdec_ns = 1e9 * (skip_edge - clock_edge)
end
meas tran icmp avg i(VDDC) from=62.1n to=162.1n
let icmp_ua = -1e6 * icmp
print tdec_ns icmp_ua
quit
.endc
.end
