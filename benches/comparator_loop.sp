Renvra comparator in the loop's timing

.param span=10m ramp=1.2u settle=0.15u
.csparam supply = {vdd}
.csparam span = {span}
.csparam ramp = {ramp}
.csparam settle = {settle}

* supply, reference and bench clock, as the macro's fixture drives them
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.2
VREF vref_source 0 {vref}
RREF vref_source vref 100
Vclock clock_source 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
Rclock clock_source clock_in 100
XCLOCK1 clock_in 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_2
XCLOCK2 clock_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* setpoint pins, set for each run, and mid trim, each through 1 kOhm
Vcode0 code_source0 0 0
Vcode1 code_source1 0 0
Vcode2 code_source2 0 0
Vcode3 code_source3 0 0
Vcode4 code_source4 0 0
Vcode5 code_source5 0 0
Rcode0 code_source0 code0 1k
Rcode1 code_source1 code1 1k
Rcode2 code_source2 code2 1k
Rcode3 code_source3 code3 1k
Rcode4 code_source4 code4 1k
Rcode5 code_source5 code5 1k
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

* stages parked and the logic clock gated
* The clock generator then runs its comparator clock and registers only.
Rclken1 0 clken1 1k
Rclken2 0 clken2 1k
Rclken3 0 clken3 1k
Rclken4 0 clken4 1k
Rgate 0 gate_en 1k

* output near its target, then a slow ramp up and back down
* The ramp source is set for each run; VOUT follows it through 100 Ohm into
* the output capacitance.
Vbase vbase 0 0
Vramp vramp vbase pwl(0 0 1u 0)
Rramp vramp vout 100
Cout vout 0 520p

* clock generator, comparator and divider as in the macro
Xclockgen clk pumpd clken1 clken2 clken3 clken4 gate_en cmpclk gclk
+ ca1 cb1 ba1 bb1 ra1 rb1 ca2 cb2 ba2 bb2 ra2 rb2
+ ca3 cb3 ba3 bb3 ra3 rb3 ca4 cb4 ba4 bb4 ra4 rb4 vdd 0 clockgen
Xcomparator tap vt cmpclk pumpd skipd pump vdd 0 comparator
Xdivider vref vout tap vt code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 vdd 0 divider

* wire loads as in the macro, and a logic input on PUMP
Cwirecmpclk cmpclk 0 10f
Cwiretap tap 0 5f
Cwirevt vt 0 5f
Xpumpload pump 0 0 vdd vdd pump_n sky130_fd_sc_hd__inv_1

* KLU, and a tight truncation tolerance
* At the default trtol of 7 a step of a nanosecond crosses the latch's
* regeneration, and the decisions near the trip point follow numerical error.
.options klu trtol=1

.control
save v(cmpclk) v(vout) v(pumpd) v(skipd) v(tap) v(vt)
let mid = 0.5 * supply
let up_start = settle
let up_stop = settle + ramp
let down_start = settle + ramp + 50n
let down_stop = settle + 2 * ramp + 50n
let tstop = down_stop + 50n
set tstop = "$&tstop"

* keep the running results in variables, which outlive the plots
set failed = 0
set tdec_max = 0

foreach code 12 32 50

  * set the pins and find the static balance and gain of the divider
  let setcode = $code
  let target = -0.1 * setcode
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor(setcode / 2^$bit) - 2 * floor(setcode / 2^($bit + 1)))
    set level = "$&level"
    alter Vcode$bit dc = $level
  end
  set target = "$&target"
  alter Vbase dc = $target
  alter @Vramp[pwl] = [ 0 0 1u 0 ]
  op
  let tap_low = v(tap)
  let vt_low = v(vt)
  set tap_low = "$&tap_low"
  set vt_low = "$&vt_low"
  let shifted = setcode * -0.1 + 0.01
  set shifted = "$&shifted"
  alter Vbase dc = $shifted
  op
  let gain = (v(tap) - $tap_low) / 0.01
  let base = $target + ($vt_low - $tap_low) / gain
  set gain = "$&gain"
  set base = "$&base"
  echo "SET $code: static balance at VOUT $base V, TAP gain $gain"
  destroy all

  * ramp the output across the balance and back, the same input-referred span at every code
  let amplitude = span / $gain
  let centre = $base - $target
  let low = centre - amplitude
  let high = centre + amplitude
  set low = "$&low"
  set high = "$&high"
  let t1 = settle
  let t2 = settle + ramp
  let t3 = settle + ramp + 50n
  let t4 = settle + 2 * ramp + 50n
  set t1 = "$&t1"
  set t2 = "$&t2"
  set t3 = "$&t3"
  set t4 = "$&t4"
  alter Vbase dc = $target
  alter @Vramp[pwl] = [ 0 $low $t1 $low $t2 $high $t3 $high $t4 $low ]
  tran 1n $tstop
  echo "SET $code: transient done"

  * read every decision after the settling time
  * A decision is the one of PUMPD and SKIPD that is high at the end of its
  * evaluation phase, and its time is that output's first crossing of half
  * supply. One that does not arrive counts as a skip and takes the whole
  * phase as its decision time.
  let up_before = 0
  let up_after = 0
  let down_before = 0
  let down_after = 0
  let up_first = -1
  let up_final = -1
  let down_first = -1
  let down_final = -1
  let x_previous = 0
  let d_previous = -1
  let number = 0
  let start = 0
  let glitches = 0
  dowhile start lt down_stop and number lt 1000
    let number = number + 1
    meas tran start when v(cmpclk)=$&mid rise=$&number
    let inside = start ge up_start and start lt down_stop
    if inside
      meas tran stop when v(cmpclk)=$&mid fall=1 from=$&start
      meas tran vin find v(vout) at=$&start
      let x = 1000 * $gain * (vin - $base)
      let near_end = stop - 0.2n
      meas tran pump_end find v(pumpd) at=$&near_end
      meas tran skip_end find v(skipd) at=$&near_end
      meas tran pump_peak max v(pumpd) from=$&start to=$&stop
      meas tran skip_peak max v(skipd) from=$&start to=$&stop
      let decision = 0
      let tdec = stop - start
      if pump_end gt mid and skip_end gt mid
        let count = $failed + 1
        set failed = "$&count"
        echo "SET $code: both outputs high at the end of the phase at $&start s"
      end
      if pump_end gt mid
        let decision = 1
        meas tran pump_at when v(pumpd)=$&mid rise=1 from=$&start
        let tdec = pump_at - start
        if skip_peak gt mid
          let glitches = glitches + 1
        end
      end
      if skip_end gt mid
        meas tran skip_at when v(skipd)=$&mid rise=1 from=$&start
        let tdec = skip_at - start
        if pump_peak gt mid
          let glitches = glitches + 1
        end
      end
      if pump_end le mid and skip_end le mid
        echo "SET $code: no decision in the phase at $&start s"
      end
      if tdec gt $tdec_max
        set tdec_max = "$&tdec"
      end

      * up ramp: skip first, pump last, the trip at the last change
      if start ge up_start and start lt up_stop
        if up_first lt 0
          let up_first = decision
        end
        if d_previous = 0 and decision = 1
          let up_before = x_previous
          let up_after = x
        end
        let up_final = decision
      end

      * down ramp: pump first, skip last
      if start ge down_start and start lt down_stop
        if down_first lt 0
          let down_first = decision
        end
        if d_previous = 1 and decision = 0
          let down_before = x_previous
          let down_after = x
        end
        let down_final = decision
      end
      let x_previous = x
      let d_previous = decision
    end
  end

  * trip points midway between the two decisions around the last change
  if up_first = 0 and up_final = 1 and down_first = 1 and down_final = 0
    let trip_up = (up_before + up_after) / 2
    let trip_down = (down_before + down_after) / 2
    let offset = (trip_up + trip_down) / 2
    let hysteresis = abs(trip_up - trip_down)
    let step = abs(up_after - up_before)
    set offset_$code = "$&offset"
    set hysteresis_$code = "$&hysteresis"
    set trip_up_$code = "$&trip_up"
    set trip_down_$code = "$&trip_down"
    echo "SET $code: trips at $&trip_up mV up and $&trip_down mV down, $&step mV between decisions"
    echo "SET $code: $&glitches decisions in which the other output also crossed half supply"
  else
    let count = $failed + 1
    set failed = "$&count"
    echo "SET $code: a ramp found no trip point (up ramp $&up_first to $&up_final, down ramp $&down_first to $&down_final)"
  end
  destroy all
end

if $failed gt 0
  echo "comparator_loop: no figures printed"
  quit 1
end

* figures in mV at the comparator input, and the slowest decision
let tdec_max_ns = 1e9 * $tdec_max
echo "offset_12_mv = $offset_12"
echo "offset_32_mv = $offset_32"
echo "offset_50_mv = $offset_50"
echo "hysteresis_12_mv = $hysteresis_12"
echo "hysteresis_32_mv = $hysteresis_32"
echo "hysteresis_50_mv = $hysteresis_50"
echo "trip_up_12_mv = $trip_up_12"
echo "trip_down_12_mv = $trip_down_12"
echo "trip_up_32_mv = $trip_up_32"
echo "trip_down_32_mv = $trip_down_32"
echo "trip_up_50_mv = $trip_up_50"
echo "trip_down_50_mv = $trip_down_50"
echo "tdec_max_ns = $&tdec_max_ns"
quit
.endc
.end
