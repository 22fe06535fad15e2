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

* stress on every MIM half, gate oxide and p-well junction
* Each pump p-well follows its stage's low flying node, and each input switch
* sits in a p-well at its flying node, so the junctions are read against the
* well node itself.
.meas tran mim_fa1_top max par('abs(v(xdut.xstage1.xpump_a)-v(xdut.xstage1.xpump_fa))') from=0 to=11u
.meas tran mim_fa1_bot max par('abs(v(xdut.xstage1.xpump_fa)-v(xdut.ca1))') from=0 to=11u
.meas tran mim_ga1_top max par('abs(v(xdut.xstage1.xpump_ga)-v(xdut.xstage1.xpump_sa))') from=0 to=11u
.meas tran mim_ga1_bot max par('abs(v(xdut.xstage1.xpump_sa)-v(xdut.ba1))') from=0 to=11u
.meas tran gate_ia1 max par('v(xdut.xstage1.xpump_ga)-v(xdut.xstage1.xpump_a)') from=0 to=11u
.meas tran fwd_ia1 max par('v(xdut.xstage1.xpump_a)-v(xdut.vl2)') from=0 to=11u
.meas tran fwd_ga1 max par('v(xdut.xstage1.xpump_a)-v(xdut.xstage1.xpump_ga)') from=0 to=11u
.meas tran fwd_a1 max par('v(xdut.pw1)-v(xdut.xstage1.xpump_a)') from=0 to=11u
.meas tran mim_fb1_top max par('abs(v(xdut.xstage1.xpump_b)-v(xdut.xstage1.xpump_fb))') from=0 to=11u
.meas tran mim_fb1_bot max par('abs(v(xdut.xstage1.xpump_fb)-v(xdut.cb1))') from=0 to=11u
.meas tran mim_gb1_top max par('abs(v(xdut.xstage1.xpump_gb)-v(xdut.xstage1.xpump_sb))') from=0 to=11u
.meas tran mim_gb1_bot max par('abs(v(xdut.xstage1.xpump_sb)-v(xdut.bb1))') from=0 to=11u
.meas tran gate_ib1 max par('v(xdut.xstage1.xpump_gb)-v(xdut.xstage1.xpump_b)') from=0 to=11u
.meas tran fwd_ib1 max par('v(xdut.xstage1.xpump_b)-v(xdut.vl2)') from=0 to=11u
.meas tran fwd_gb1 max par('v(xdut.xstage1.xpump_b)-v(xdut.xstage1.xpump_gb)') from=0 to=11u
.meas tran fwd_b1 max par('v(xdut.pw1)-v(xdut.xstage1.xpump_b)') from=0 to=11u
.meas tran fwd_w1 max par('v(xdut.pw1)-v(VOUT)') from=0 to=11u
.meas tran gate_byp1 max par('abs(v(xdut.xstage1.xbypass_x)-v(VOUT))') from=0 to=11u
.meas tran gate_bypd1 max par('abs(v(xdut.xstage1.xbypass_x))') from=0 to=11u
.meas tran drain_byp1 max par('abs(v(VOUT))') from=0 to=11u
.meas tran fwd_vl1 max par('v(VOUT)') from=0 to=11u
.meas tran mim_fa2_top max par('abs(v(xdut.xstage2.xpump_a)-v(xdut.xstage2.xpump_fa))') from=0 to=11u
.meas tran mim_fa2_bot max par('abs(v(xdut.xstage2.xpump_fa)-v(xdut.ca2))') from=0 to=11u
.meas tran mim_ga2_top max par('abs(v(xdut.xstage2.xpump_ga)-v(xdut.xstage2.xpump_sa))') from=0 to=11u
.meas tran mim_ga2_bot max par('abs(v(xdut.xstage2.xpump_sa)-v(xdut.ba2))') from=0 to=11u
.meas tran gate_ia2 max par('v(xdut.xstage2.xpump_ga)-v(xdut.xstage2.xpump_a)') from=0 to=11u
.meas tran fwd_ia2 max par('v(xdut.xstage2.xpump_a)-v(xdut.vl3)') from=0 to=11u
.meas tran fwd_ga2 max par('v(xdut.xstage2.xpump_a)-v(xdut.xstage2.xpump_ga)') from=0 to=11u
.meas tran fwd_a2 max par('v(xdut.pw2)-v(xdut.xstage2.xpump_a)') from=0 to=11u
.meas tran mim_fb2_top max par('abs(v(xdut.xstage2.xpump_b)-v(xdut.xstage2.xpump_fb))') from=0 to=11u
.meas tran mim_fb2_bot max par('abs(v(xdut.xstage2.xpump_fb)-v(xdut.cb2))') from=0 to=11u
.meas tran mim_gb2_top max par('abs(v(xdut.xstage2.xpump_gb)-v(xdut.xstage2.xpump_sb))') from=0 to=11u
.meas tran mim_gb2_bot max par('abs(v(xdut.xstage2.xpump_sb)-v(xdut.bb2))') from=0 to=11u
.meas tran gate_ib2 max par('v(xdut.xstage2.xpump_gb)-v(xdut.xstage2.xpump_b)') from=0 to=11u
.meas tran fwd_ib2 max par('v(xdut.xstage2.xpump_b)-v(xdut.vl3)') from=0 to=11u
.meas tran fwd_gb2 max par('v(xdut.xstage2.xpump_b)-v(xdut.xstage2.xpump_gb)') from=0 to=11u
.meas tran fwd_b2 max par('v(xdut.pw2)-v(xdut.xstage2.xpump_b)') from=0 to=11u
.meas tran fwd_w2 max par('v(xdut.pw2)-v(xdut.vl2)') from=0 to=11u
.meas tran gate_byp2 max par('abs(v(xdut.xstage2.xbypass_x)-v(xdut.vl2))') from=0 to=11u
.meas tran gate_bypd2 max par('abs(v(xdut.xstage2.xbypass_x))') from=0 to=11u
.meas tran drain_byp2 max par('abs(v(xdut.vl2))') from=0 to=11u
.meas tran fwd_vl2 max par('v(xdut.vl2)') from=0 to=11u
.meas tran mim_fa3_top max par('abs(v(xdut.xstage3.xpump_a)-v(xdut.xstage3.xpump_fa))') from=0 to=11u
.meas tran mim_fa3_bot max par('abs(v(xdut.xstage3.xpump_fa)-v(xdut.ca3))') from=0 to=11u
.meas tran mim_ga3_top max par('abs(v(xdut.xstage3.xpump_ga)-v(xdut.xstage3.xpump_sa))') from=0 to=11u
.meas tran mim_ga3_bot max par('abs(v(xdut.xstage3.xpump_sa)-v(xdut.ba3))') from=0 to=11u
.meas tran gate_ia3 max par('v(xdut.xstage3.xpump_ga)-v(xdut.xstage3.xpump_a)') from=0 to=11u
.meas tran fwd_ia3 max par('v(xdut.xstage3.xpump_a)-v(xdut.vl4)') from=0 to=11u
.meas tran fwd_ga3 max par('v(xdut.xstage3.xpump_a)-v(xdut.xstage3.xpump_ga)') from=0 to=11u
.meas tran fwd_a3 max par('v(xdut.pw3)-v(xdut.xstage3.xpump_a)') from=0 to=11u
.meas tran mim_fb3_top max par('abs(v(xdut.xstage3.xpump_b)-v(xdut.xstage3.xpump_fb))') from=0 to=11u
.meas tran mim_fb3_bot max par('abs(v(xdut.xstage3.xpump_fb)-v(xdut.cb3))') from=0 to=11u
.meas tran mim_gb3_top max par('abs(v(xdut.xstage3.xpump_gb)-v(xdut.xstage3.xpump_sb))') from=0 to=11u
.meas tran mim_gb3_bot max par('abs(v(xdut.xstage3.xpump_sb)-v(xdut.bb3))') from=0 to=11u
.meas tran gate_ib3 max par('v(xdut.xstage3.xpump_gb)-v(xdut.xstage3.xpump_b)') from=0 to=11u
.meas tran fwd_ib3 max par('v(xdut.xstage3.xpump_b)-v(xdut.vl4)') from=0 to=11u
.meas tran fwd_gb3 max par('v(xdut.xstage3.xpump_b)-v(xdut.xstage3.xpump_gb)') from=0 to=11u
.meas tran fwd_b3 max par('v(xdut.pw3)-v(xdut.xstage3.xpump_b)') from=0 to=11u
.meas tran fwd_w3 max par('v(xdut.pw3)-v(xdut.vl3)') from=0 to=11u
.meas tran gate_byp3 max par('abs(v(xdut.xstage3.xbypass_x)-v(xdut.vl3))') from=0 to=11u
.meas tran gate_bypd3 max par('abs(v(xdut.xstage3.xbypass_x))') from=0 to=11u
.meas tran drain_byp3 max par('abs(v(xdut.vl3))') from=0 to=11u
.meas tran fwd_vl3 max par('v(xdut.vl3)') from=0 to=11u
.meas tran mim_fa4_top max par('abs(v(xdut.xstage4.xpump_a)-v(xdut.xstage4.xpump_fa))') from=0 to=11u
.meas tran mim_fa4_bot max par('abs(v(xdut.xstage4.xpump_fa)-v(xdut.ca4))') from=0 to=11u
.meas tran mim_ga4_top max par('abs(v(xdut.xstage4.xpump_ga)-v(xdut.xstage4.xpump_sa))') from=0 to=11u
.meas tran mim_ga4_bot max par('abs(v(xdut.xstage4.xpump_sa)-v(xdut.ba4))') from=0 to=11u
.meas tran gate_ia4 max par('v(xdut.xstage4.xpump_ga)-v(xdut.xstage4.xpump_a)') from=0 to=11u
.meas tran fwd_ia4 max par('v(xdut.xstage4.xpump_a)-0') from=0 to=11u
.meas tran fwd_ga4 max par('v(xdut.xstage4.xpump_a)-v(xdut.xstage4.xpump_ga)') from=0 to=11u
.meas tran fwd_a4 max par('v(xdut.pw4)-v(xdut.xstage4.xpump_a)') from=0 to=11u
.meas tran mim_fb4_top max par('abs(v(xdut.xstage4.xpump_b)-v(xdut.xstage4.xpump_fb))') from=0 to=11u
.meas tran mim_fb4_bot max par('abs(v(xdut.xstage4.xpump_fb)-v(xdut.cb4))') from=0 to=11u
.meas tran mim_gb4_top max par('abs(v(xdut.xstage4.xpump_gb)-v(xdut.xstage4.xpump_sb))') from=0 to=11u
.meas tran mim_gb4_bot max par('abs(v(xdut.xstage4.xpump_sb)-v(xdut.bb4))') from=0 to=11u
.meas tran gate_ib4 max par('v(xdut.xstage4.xpump_gb)-v(xdut.xstage4.xpump_b)') from=0 to=11u
.meas tran fwd_ib4 max par('v(xdut.xstage4.xpump_b)-0') from=0 to=11u
.meas tran fwd_gb4 max par('v(xdut.xstage4.xpump_b)-v(xdut.xstage4.xpump_gb)') from=0 to=11u
.meas tran fwd_b4 max par('v(xdut.pw4)-v(xdut.xstage4.xpump_b)') from=0 to=11u
.meas tran fwd_w4 max par('v(xdut.pw4)-v(xdut.vl4)') from=0 to=11u
.meas tran gate_byp4 max par('abs(v(xdut.xstage4.xbypass_x)-v(xdut.vl4))') from=0 to=11u
.meas tran gate_bypd4 max par('abs(v(xdut.xstage4.xbypass_x))') from=0 to=11u
.meas tran drain_byp4 max par('abs(v(xdut.vl4))') from=0 to=11u
.meas tran fwd_vl4 max par('v(xdut.vl4)') from=0 to=11u
.meas tran gate_cout max par('-v(VOUT)') from=0 to=11u
.meas tran tap_min_v min v(xdut.tap) from=0 to=11u
.meas tran vout_deepest min v(VOUT) from=0 to=11u

* the same junctions in regulation at -5.3 V, before EN falls
.meas tran reg_a1 max par('v(xdut.pw1)-v(xdut.xstage1.xpump_a)') from=7u to=9u
.meas tran reg_b1 max par('v(xdut.pw1)-v(xdut.xstage1.xpump_b)') from=7u to=9u
.meas tran reg_w1 max par('v(xdut.pw1)-v(VOUT)') from=7u to=9u
.meas tran reg_ia1 max par('v(xdut.xstage1.xpump_a)-v(xdut.vl2)') from=7u to=9u
.meas tran reg_ga1 max par('v(xdut.xstage1.xpump_a)-v(xdut.xstage1.xpump_ga)') from=7u to=9u
.meas tran reg_ib1 max par('v(xdut.xstage1.xpump_b)-v(xdut.vl2)') from=7u to=9u
.meas tran reg_gb1 max par('v(xdut.xstage1.xpump_b)-v(xdut.xstage1.xpump_gb)') from=7u to=9u
.meas tran reg_a2 max par('v(xdut.pw2)-v(xdut.xstage2.xpump_a)') from=7u to=9u
.meas tran reg_b2 max par('v(xdut.pw2)-v(xdut.xstage2.xpump_b)') from=7u to=9u
.meas tran reg_w2 max par('v(xdut.pw2)-v(xdut.vl2)') from=7u to=9u
.meas tran reg_ia2 max par('v(xdut.xstage2.xpump_a)-v(xdut.vl3)') from=7u to=9u
.meas tran reg_ga2 max par('v(xdut.xstage2.xpump_a)-v(xdut.xstage2.xpump_ga)') from=7u to=9u
.meas tran reg_ib2 max par('v(xdut.xstage2.xpump_b)-v(xdut.vl3)') from=7u to=9u
.meas tran reg_gb2 max par('v(xdut.xstage2.xpump_b)-v(xdut.xstage2.xpump_gb)') from=7u to=9u
.meas tran reg_a3 max par('v(xdut.pw3)-v(xdut.xstage3.xpump_a)') from=7u to=9u
.meas tran reg_b3 max par('v(xdut.pw3)-v(xdut.xstage3.xpump_b)') from=7u to=9u
.meas tran reg_w3 max par('v(xdut.pw3)-v(xdut.vl3)') from=7u to=9u
.meas tran reg_ia3 max par('v(xdut.xstage3.xpump_a)-v(xdut.vl4)') from=7u to=9u
.meas tran reg_ga3 max par('v(xdut.xstage3.xpump_a)-v(xdut.xstage3.xpump_ga)') from=7u to=9u
.meas tran reg_ib3 max par('v(xdut.xstage3.xpump_b)-v(xdut.vl4)') from=7u to=9u
.meas tran reg_gb3 max par('v(xdut.xstage3.xpump_b)-v(xdut.xstage3.xpump_gb)') from=7u to=9u
.meas tran reg_a4 max par('v(xdut.pw4)-v(xdut.xstage4.xpump_a)') from=7u to=9u
.meas tran reg_b4 max par('v(xdut.pw4)-v(xdut.xstage4.xpump_b)') from=7u to=9u
.meas tran reg_w4 max par('v(xdut.pw4)-v(xdut.vl4)') from=7u to=9u
.meas tran reg_ia4 max par('v(xdut.xstage4.xpump_a)-0') from=7u to=9u
.meas tran reg_ga4 max par('v(xdut.xstage4.xpump_a)-v(xdut.xstage4.xpump_ga)') from=7u to=9u
.meas tran reg_ib4 max par('v(xdut.xstage4.xpump_b)-0') from=7u to=9u
.meas tran reg_gb4 max par('v(xdut.xstage4.xpump_b)-v(xdut.xstage4.xpump_gb)') from=7u to=9u
.meas tran pwell_regulation_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(reg_a1, reg_b1), reg_w1), reg_ia1), reg_ga1), reg_ib1), reg_gb1), reg_a2), reg_b2), reg_w2), reg_ia2), reg_ga2), reg_ib2), reg_gb2), reg_a3), reg_b3), reg_w3), reg_ia3), reg_ga3), reg_ib3), reg_gb3), reg_a4), reg_b4), reg_w4), reg_ia4), reg_ga4), reg_ib4), reg_gb4)'

.meas tran mim_max_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(mim_fa1_top, mim_fa1_bot), mim_ga1_top), mim_ga1_bot), mim_fb1_top), mim_fb1_bot), mim_gb1_top), mim_gb1_bot), mim_fa2_top), mim_fa2_bot), mim_ga2_top), mim_ga2_bot), mim_fb2_top), mim_fb2_bot), mim_gb2_top), mim_gb2_bot), mim_fa3_top), mim_fa3_bot), mim_ga3_top), mim_ga3_bot), mim_fb3_top), mim_fb3_bot), mim_gb3_top), mim_gb3_bot), mim_fa4_top), mim_fa4_bot), mim_ga4_top), mim_ga4_bot), mim_fb4_top), mim_fb4_bot), mim_gb4_top), mim_gb4_bot)'
.meas tran gate_max_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(gate_ia1, gate_ib1), gate_byp1), gate_bypd1), gate_ia2), gate_ib2), gate_byp2), gate_bypd2), gate_ia3), gate_ib3), gate_byp3), gate_bypd3), gate_ia4), gate_ib4), gate_byp4), gate_bypd4), gate_cout)'
.meas tran drain_max_v param='max(max(drain_byp1, drain_byp2), max(drain_byp3, drain_byp4))'
.meas tran pwell_forward_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(fwd_a1, fwd_b1), fwd_w1), fwd_vl1), fwd_ia1), fwd_ga1), fwd_ib1), fwd_gb1), fwd_a2), fwd_b2), fwd_w2), fwd_vl2), fwd_ia2), fwd_ga2), fwd_ib2), fwd_gb2), fwd_a3), fwd_b3), fwd_w3), fwd_vl3), fwd_ia3), fwd_ga3), fwd_ib3), fwd_gb3), fwd_a4), fwd_b4), fwd_w4), fwd_vl4), fwd_ia4), fwd_ga4), fwd_ib4), fwd_gb4)'

.control
run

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
quit
.endc
.end
