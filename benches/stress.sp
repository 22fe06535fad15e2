Renvra device stress through start-up to TRIM 0 and discharge

.param trimcode=0 load=200u aggressor=0
.csparam supply={vdd}

.include fixture.inc
.include $ROOT/cells/logic.spice

* SET = 50 at TRIM 0 (the deepest output), EN high at 2.2 us, low at 9 us
Vrst rst_source 0 pwl(0 0 0.05u 0 0.051u {vdd})
Ven en_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 9u {vdd} 9.001u 0)
Vall all_source 0 0
Vset0 set_source0 0 0
Vset1 set_source1 0 {vdd}
Vset2 set_source2 0 0
Vset3 set_source3 0 0
Vset4 set_source4 0 {vdd}
Vset5 set_source5 0 {vdd}

.tran 1n 11u 0 5n uic

* stress on every MIM half and gate oxide
.meas tran mim_fa1_top max par('abs(v(xdut.xstage1.xpump_a)-v(xdut.xstage1.xpump_fa))') from=0 to=11u
.meas tran mim_fa1_bot max par('abs(v(xdut.xstage1.xpump_fa)-v(xdut.ca1))') from=0 to=11u
.meas tran mim_ga1_top max par('abs(v(xdut.xstage1.xpump_ga)-v(xdut.xstage1.xpump_sa))') from=0 to=11u
.meas tran mim_ga1_bot max par('abs(v(xdut.xstage1.xpump_sa)-v(xdut.ba1))') from=0 to=11u
.meas tran gate_ia1 max par('v(xdut.xstage1.xpump_ga)-v(xdut.xstage1.xpump_a)') from=0 to=11u
.meas tran mim_fb1_top max par('abs(v(xdut.xstage1.xpump_b)-v(xdut.xstage1.xpump_fb))') from=0 to=11u
.meas tran mim_fb1_bot max par('abs(v(xdut.xstage1.xpump_fb)-v(xdut.cb1))') from=0 to=11u
.meas tran mim_gb1_top max par('abs(v(xdut.xstage1.xpump_gb)-v(xdut.xstage1.xpump_sb))') from=0 to=11u
.meas tran mim_gb1_bot max par('abs(v(xdut.xstage1.xpump_sb)-v(xdut.bb1))') from=0 to=11u
.meas tran gate_ib1 max par('v(xdut.xstage1.xpump_gb)-v(xdut.xstage1.xpump_b)') from=0 to=11u
.meas tran gate_byp1 max par('abs(v(xdut.xstage1.xbypass_x)-v(VOUT))') from=0 to=11u
.meas tran gate_bypd1 max par('abs(v(xdut.xstage1.xbypass_x))') from=0 to=11u
.meas tran drain_byp1 max par('abs(v(VOUT))') from=0 to=11u
.meas tran mim_fa2_top max par('abs(v(xdut.xstage2.xpump_a)-v(xdut.xstage2.xpump_fa))') from=0 to=11u
.meas tran mim_fa2_bot max par('abs(v(xdut.xstage2.xpump_fa)-v(xdut.ca2))') from=0 to=11u
.meas tran mim_ga2_top max par('abs(v(xdut.xstage2.xpump_ga)-v(xdut.xstage2.xpump_sa))') from=0 to=11u
.meas tran mim_ga2_bot max par('abs(v(xdut.xstage2.xpump_sa)-v(xdut.ba2))') from=0 to=11u
.meas tran gate_ia2 max par('v(xdut.xstage2.xpump_ga)-v(xdut.xstage2.xpump_a)') from=0 to=11u
.meas tran mim_fb2_top max par('abs(v(xdut.xstage2.xpump_b)-v(xdut.xstage2.xpump_fb))') from=0 to=11u
.meas tran mim_fb2_bot max par('abs(v(xdut.xstage2.xpump_fb)-v(xdut.cb2))') from=0 to=11u
.meas tran mim_gb2_top max par('abs(v(xdut.xstage2.xpump_gb)-v(xdut.xstage2.xpump_sb))') from=0 to=11u
.meas tran mim_gb2_bot max par('abs(v(xdut.xstage2.xpump_sb)-v(xdut.bb2))') from=0 to=11u
.meas tran gate_ib2 max par('v(xdut.xstage2.xpump_gb)-v(xdut.xstage2.xpump_b)') from=0 to=11u
.meas tran gate_byp2 max par('abs(v(xdut.xstage2.xbypass_x)-v(xdut.vl2))') from=0 to=11u
.meas tran gate_bypd2 max par('abs(v(xdut.xstage2.xbypass_x))') from=0 to=11u
.meas tran drain_byp2 max par('abs(v(xdut.vl2))') from=0 to=11u
.meas tran mim_fa3_top max par('abs(v(xdut.xstage3.xpump_a)-v(xdut.xstage3.xpump_fa))') from=0 to=11u
.meas tran mim_fa3_bot max par('abs(v(xdut.xstage3.xpump_fa)-v(xdut.ca3))') from=0 to=11u
.meas tran mim_ga3_top max par('abs(v(xdut.xstage3.xpump_ga)-v(xdut.xstage3.xpump_sa))') from=0 to=11u
.meas tran mim_ga3_bot max par('abs(v(xdut.xstage3.xpump_sa)-v(xdut.ba3))') from=0 to=11u
.meas tran gate_ia3 max par('v(xdut.xstage3.xpump_ga)-v(xdut.xstage3.xpump_a)') from=0 to=11u
.meas tran mim_fb3_top max par('abs(v(xdut.xstage3.xpump_b)-v(xdut.xstage3.xpump_fb))') from=0 to=11u
.meas tran mim_fb3_bot max par('abs(v(xdut.xstage3.xpump_fb)-v(xdut.cb3))') from=0 to=11u
.meas tran mim_gb3_top max par('abs(v(xdut.xstage3.xpump_gb)-v(xdut.xstage3.xpump_sb))') from=0 to=11u
.meas tran mim_gb3_bot max par('abs(v(xdut.xstage3.xpump_sb)-v(xdut.bb3))') from=0 to=11u
.meas tran gate_ib3 max par('v(xdut.xstage3.xpump_gb)-v(xdut.xstage3.xpump_b)') from=0 to=11u
.meas tran gate_byp3 max par('abs(v(xdut.xstage3.xbypass_x)-v(xdut.vl3))') from=0 to=11u
.meas tran gate_bypd3 max par('abs(v(xdut.xstage3.xbypass_x))') from=0 to=11u
.meas tran drain_byp3 max par('abs(v(xdut.vl3))') from=0 to=11u
.meas tran mim_fa4_top max par('abs(v(xdut.xstage4.xpump_a)-v(xdut.xstage4.xpump_fa))') from=0 to=11u
.meas tran mim_fa4_bot max par('abs(v(xdut.xstage4.xpump_fa)-v(xdut.ca4))') from=0 to=11u
.meas tran mim_ga4_top max par('abs(v(xdut.xstage4.xpump_ga)-v(xdut.xstage4.xpump_sa))') from=0 to=11u
.meas tran mim_ga4_bot max par('abs(v(xdut.xstage4.xpump_sa)-v(xdut.ba4))') from=0 to=11u
.meas tran gate_ia4 max par('v(xdut.xstage4.xpump_ga)-v(xdut.xstage4.xpump_a)') from=0 to=11u
.meas tran mim_fb4_top max par('abs(v(xdut.xstage4.xpump_b)-v(xdut.xstage4.xpump_fb))') from=0 to=11u
.meas tran mim_fb4_bot max par('abs(v(xdut.xstage4.xpump_fb)-v(xdut.cb4))') from=0 to=11u
.meas tran mim_gb4_top max par('abs(v(xdut.xstage4.xpump_gb)-v(xdut.xstage4.xpump_sb))') from=0 to=11u
.meas tran mim_gb4_bot max par('abs(v(xdut.xstage4.xpump_sb)-v(xdut.bb4))') from=0 to=11u
.meas tran gate_ib4 max par('v(xdut.xstage4.xpump_gb)-v(xdut.xstage4.xpump_b)') from=0 to=11u
.meas tran gate_byp4 max par('abs(v(xdut.xstage4.xbypass_x)-v(xdut.vl4))') from=0 to=11u
.meas tran gate_bypd4 max par('abs(v(xdut.xstage4.xbypass_x))') from=0 to=11u
.meas tran drain_byp4 max par('abs(v(xdut.vl4))') from=0 to=11u
.meas tran gate_cout max par('-v(VOUT)') from=0 to=11u
.meas tran tap_min_v min v(xdut.tap) from=0 to=11u
.meas tran vout_deepest min v(VOUT) from=0 to=11u


.meas tran mim_max_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(mim_fa1_top, mim_fa1_bot), mim_ga1_top), mim_ga1_bot), mim_fb1_top), mim_fb1_bot), mim_gb1_top), mim_gb1_bot), mim_fa2_top), mim_fa2_bot), mim_ga2_top), mim_ga2_bot), mim_fb2_top), mim_fb2_bot), mim_gb2_top), mim_gb2_bot), mim_fa3_top), mim_fa3_bot), mim_ga3_top), mim_ga3_bot), mim_fb3_top), mim_fb3_bot), mim_gb3_top), mim_gb3_bot), mim_fa4_top), mim_fa4_bot), mim_ga4_top), mim_ga4_bot), mim_fb4_top), mim_fb4_bot), mim_gb4_top), mim_gb4_bot)'
.meas tran gate_max_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(gate_ia1, gate_ib1), gate_byp1), gate_bypd1), gate_ia2), gate_ib2), gate_byp2), gate_bypd2), gate_ia3), gate_ib3), gate_byp3), gate_bypd3), gate_ia4), gate_ib4), gate_byp4), gate_bypd4), gate_cout)'
.meas tran drain_max_v param='max(max(drain_byp1, drain_byp2), max(drain_byp3, drain_byp4))'

.control
run

* forward bias of every isolated p-well junction
* The pump p-well is read against both flying nodes and the stage output,
* each input switch's well (its flying node) against VIN and GA, and the
* bypass well (the stage output) against VSS. The vectors stand in for .meas,
* whose par() calls ngspice caps at 99. The figure starts at 1 us, because
* the drivers settling from the all-zero start at time zero lift the
* uncharged flying nodes above VIN in a way that no supply ramp does. The
* regulation figure covers 7 us to 9 us, at -5.3 V before EN falls.
let out1 = v(VOUT)
let out2 = v(xdut.vl2)
let out3 = v(xdut.vl3)
let out4 = v(xdut.vl4)
let in1 = v(xdut.vl2)
let in2 = v(xdut.vl3)
let in3 = v(xdut.vl4)
let in4 = 0 * time
let settled_drivers = time ge 1e-6
let regulating = (time ge 7e-6) * (time le 9e-6)
let pwell_forward = -10
let pwell_regulation = -10
foreach stage 1 2 3 4
  let well = v(xdut.pw$stage)
  let node_a = v(xdut.xstage{$stage}.xpump_a)
  let node_b = v(xdut.xstage{$stage}.xpump_b)
  let gate_a = v(xdut.xstage{$stage}.xpump_ga)
  let gate_b = v(xdut.xstage{$stage}.xpump_gb)
  let output = out$stage
  let input = in$stage
  foreach junction 1 2 3 4 5 6 7 8
    if $junction = 1
      set junction_name = "PWELL over A"
      let bias = well - node_a
    end
    if $junction = 2
      set junction_name = "PWELL over B"
      let bias = well - node_b
    end
    if $junction = 3
      set junction_name = "PWELL over the output"
      let bias = well - output
    end
    if $junction = 4
      set junction_name = "the bypass well over VSS"
      let bias = output
    end
    if $junction = 5
      set junction_name = "A over VIN"
      let bias = node_a - input
    end
    if $junction = 6
      set junction_name = "B over VIN"
      let bias = node_b - input
    end
    if $junction = 7
      set junction_name = "A over GA"
      let bias = node_a - gate_a
    end
    if $junction = 8
      set junction_name = "B over GB"
      let bias = node_b - gate_b
    end
    let largest = vecmax(bias * settled_drivers - 10 * (1 - settled_drivers))
    let settled = vecmax(bias * regulating - 10 * (1 - regulating))
    echo "stage $stage, $junction_name: $&largest V, $&settled V in regulation"
    if largest > pwell_forward
      let pwell_forward = largest
    end
    if settled > pwell_regulation
      let pwell_regulation = settled
    end
  end
end

* count transfers into a closed bypass
* A transfer toggles both bottom plates of a stage, CA and CB. The count starts
* at 1 us, after reset, so that the drivers settling from time zero are not
* taken for transfers. A stage that never transferred with BYP low shows that
* the count saw nothing, so the figure is left out.
let last = length(time) - 1
let level = supply/2
let after_reset = time gt 1e-6
let total = 0
let unmeasured = 0
if time[last] < 10.99e-6
  echo "the run ended at $&time[$&last] s, before 11 us"
  let unmeasured = 1
end
foreach stage 1 2 3 4
  let bypassed = (v(xdut.byp$stage) gt level) * after_reset
  let running = (v(xdut.byp$stage) lt level) * after_reset
  let plate_a = v(xdut.ca$stage) gt level
  let plate_b = v(xdut.cb$stage) gt level
  let toggles_a = abs(plate_a[1,$&last] - plate_a[0,$&last - 1])
  let toggles_b = abs(plate_b[1,$&last] - plate_b[0,$&last - 1])
  let closed_a = mean(toggles_a * bypassed[1,$&last]) * length(toggles_a)
  let closed_b = mean(toggles_b * bypassed[1,$&last]) * length(toggles_b)
  let open_a = mean(toggles_a * running[1,$&last]) * length(toggles_a)
  let closed = closed_a + (closed_b - closed_a) * (closed_b gt closed_a)
  echo "stage $stage: $&closed transfers with BYP high, $&open_a with BYP low"
  if open_a < 1
    echo "stage $stage made no transfer with BYP low, so its count saw nothing"
    let unmeasured = 1
  end
  let total = total + closed
end
if unmeasured = 0
  echo "bypassed_transfers = $&total"
end
if time[last] > 10.99e-6
  echo "pwell_forward_v = $&pwell_forward"
  echo "pwell_regulation_v = $&pwell_regulation"
end
quit
.endc
.end
