* clockgen block bench

* supplies
* The stand-ins run from their own supply so that VDD carries the clock
* generator's current alone.
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* bench clock, 20 MHz, edges at 12.8 ns + n x 25 ns
Vclock clock_source 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 24.5n 50n)
XRclock clock_source clock_in 0 sky130_fd_pr__res_high_po w=0.35 l=10
Xclockinv clock_in 0 0 bench bench clk sky130_fd_sc_hd__inv_2

* comparator decisions, one bit a half period, changed during reset
* Half periods 2 to 5 ask to pump with every stage parked, 9 to 16 hold six
* transfers for the energy, and 18 to 21 carry the CLKEN2 changes. From 22 on
* the comparator answers no with every stage enabled, the logic clock gate
* opens in 28, and in 29 a decision to pump arrives 12 ns after the edge.
Vpattern pattern_source 0 pwl(0 0 63.8n 0 64.1n {vdd} 213.8n {vdd} 214.1n 0
+ 238.8n 0 239.1n {vdd} 338.8n {vdd} 339.1n 0 363.8n 0 364.1n {vdd} 413.8n {vdd}
+ 414.1n 0 463.8n 0 464.1n {vdd} 563.8n {vdd} 564.1n 0)
XRpattern pattern_source pattern_in 0 sky130_fd_pr__res_high_po w=0.35 l=10
Xpatternbuf pattern_in 0 0 bench bench pattern sky130_fd_sc_hd__buf_2

* stand-in comparator
* OUTP answers about 2 ns after CMPCLK rises, the fast end of the comparator,
* and the decision node is cleared at once when CMPCLK falls.
Xcmpinv cmpclk 0 0 bench bench cmpclk_n sky130_fd_sc_hd__inv_1
XRdecide cmpclk decide 0 sky130_fd_pr__res_high_po w=0.35 l=60
XCdecide decide 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMclear decide cmpclk_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdecidebuf decide 0 0 bench bench decided sky130_fd_sc_hd__buf_2
Xoutp cmpclk decided pattern 0 0 bench bench early sky130_fd_sc_hd__and3_1

* late decision, past the cut-off at every corner
Vlate late_source 0 pwl(0 0 749.8n 0 750.1n {vdd} 763.5n {vdd} 763.8n 0)
XRlate late_source late_in 0 sky130_fd_pr__res_high_po w=0.35 l=10
Xlatebuf late_in 0 0 bench bench late sky130_fd_sc_hd__buf_2
Xlateoutp cmpclk late 0 0 bench bench late_pumpd sky130_fd_sc_hd__and2_1
Xdecision early late_pumpd 0 0 bench bench pumpd sky130_fd_sc_hd__or2_1

* comparator clock input load
XCcmpclk cmpclk 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage enables and clock-gate enable
* CLKEN2 falls and rises again in the middle of a transfer.
Vclken clken_source 0 pwl(0 0 170.8n 0 171.1n {vdd})
Vclken2 clken2_source 0 pwl(0 0 170.8n 0 171.1n {vdd} 474.8n {vdd} 475.1n 0
+ 524.8n 0 525.1n {vdd})
Vgate gate_source 0 pwl(0 0 717.8n 0 718.1n {vdd})
XRclken clken_source clken_in 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRclken2 clken2_source clken2_in 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRgate gate_source gate_in 0 sky130_fd_pr__res_high_po w=0.35 l=10
Xclken1buf clken_in 0 0 bench bench clken1 sky130_fd_sc_hd__buf_2
Xclken2buf clken2_in 0 0 bench bench clken2 sky130_fd_sc_hd__buf_2
Xclken3buf clken_in 0 0 bench bench clken3 sky130_fd_sc_hd__buf_2
Xclken4buf clken_in 0 0 bench bench clken4 sky130_fd_sc_hd__buf_2
Xgatebuf gate_in 0 0 bench bench gate_en sky130_fd_sc_hd__buf_2

* device under test
Xdut clk pumpd clken1 clken2 clken3 clken4 gate_en cmpclk gclk
+ ca1 cb1 ba1 bb1 ra1 rb1 ca2 cb2 ba2 bb2 ra2 rb2
+ ca3 cb3 ba3 bb3 ra3 rb3 ca4 cb4 ba4 bb4 ra4 rb4 vdd 0 clockgen

* logic clock load
Xgclkload gclk 0 0 bench bench gclk_n sky130_fd_sc_hd__inv_1

* pump cell loads
* The top plates of the flying capacitors are tied to ground, the heaviest
* case for the edge. The other loads are the bottom plate (0.45 pF), the boost
* capacitor with its line (0.29 pF) and the reset capacitor with its line.
* Each branch returns through its own 0 V sense source so that the energy
* left in the loads can be taken out of the driver energy.
Vreturna return_a 0 0
Vreturnb return_b 0 0
Vreseta reset_return_a 0 0
Vresetb reset_return_b 0 0
XCA1a ca1_mid ca1 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCA1b return_a ca1_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCA1p ca1 return_a sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCB1a cb1_mid cb1 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCB1b return_b cb1_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCB1p cb1 return_b sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XBA1 ba1 return_a sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XBB1 bb1 return_b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRA1 ra1 reset_return_a sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRB1 rb1 reset_return_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCA2a ca2_mid ca2 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCA2b return_a ca2_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCA2p ca2 return_a sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCB2a cb2_mid cb2 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCB2b return_b cb2_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCB2p cb2 return_b sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XBA2 ba2 return_a sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XBB2 bb2 return_b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRA2 ra2 reset_return_a sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRB2 rb2 reset_return_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCA3a ca3_mid ca3 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCA3b return_a ca3_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCA3p ca3 return_a sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCB3a cb3_mid cb3 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCB3b return_b cb3_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCB3p cb3 return_b sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XBA3 ba3 return_a sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XBB3 bb3 return_b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRA3 ra3 reset_return_a sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRB3 rb3 reset_return_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCA4a ca4_mid ca4 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCA4b return_a ca4_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCA4p ca4 return_a sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCB4a cb4_mid cb4 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCB4b return_b cb4_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCB4p cb4 return_b sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XBA4 ba4 return_a sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XBB4 bb4 return_b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRA4 ra4 reset_return_a sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRB4 rb4 reset_return_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* start the series midpoints discharged
* They have no DC path, so the operating point is singular without this.
.ic v(ca1_mid)=0 v(cb1_mid)=0 v(ca2_mid)=0 v(cb2_mid)=0 v(ca3_mid)=0 v(cb3_mid)=0
+ v(ca4_mid)=0 v(cb4_mid)=0

.options klu
.tran 0.05n 765n

.control
save v(vdd) v(clk) v(gclk) v(cmpclk) i(vdd) i(vreturna) i(vreturnb) i(vreseta) i(vresetb)
+ v(ca1) v(cb1) v(ba1) v(bb1) v(ra1) v(rb1) v(ca2) v(cb2) v(xdut.admit) v(xdut.fire)
run
echo "clockgen bench: transient done"

* set thresholds from the supply
meas tran supply avg v(vdd) from=10n to=60n
let low = 0.1 * supply
let mid = 0.5 * supply
let high = 0.9 * supply
let period = 25e-9
let first = 12.8e-9

* merge each branch pair, both low only while the larger is low
let charge = (v(ca1) + v(cb1) + abs(v(ca1) - v(cb1))) / 2
let boost = (v(ba1) + v(bb1) + abs(v(ba1) - v(bb1))) / 2
let reset = (v(ra1) + v(rb1) + abs(v(ra1) - v(rb1))) / 2

* edges into the flying capacitors
echo "clockgen bench: edges"
let start = first + 9 * period
meas tran edge_ca_rise trig v(ca1) val=$&low rise=1 from=$&start targ v(ca1) val=$&high rise=1 from=$&start
meas tran edge_ca_fall trig v(ca1) val=$&high fall=1 from=$&start targ v(ca1) val=$&low fall=1 from=$&start
meas tran edge_cb_rise trig v(cb1) val=$&low rise=1 from=$&start targ v(cb1) val=$&high rise=1 from=$&start
meas tran edge_cb_fall trig v(cb1) val=$&high fall=1 from=$&start targ v(cb1) val=$&low fall=1 from=$&start
let edge = edge_ca_rise
foreach name edge_ca_fall edge_cb_rise edge_cb_fall
  let edge = (edge + $name + abs(edge - $name)) / 2
end

* non-overlap between back-to-back transfers
echo "clockgen bench: non-overlap"
let nonoverlap = 1
foreach index 10 11 12 15
  let start = first + $index * period
  meas tran charge_low when charge=$&low fall=1 from=$&start
  meas tran charge_high when charge=$&low rise=1 from=$&start
  let gap = charge_high - charge_low
  let nonoverlap = (nonoverlap + gap - abs(nonoverlap - gap)) / 2
end

* phase order within each transfer
echo "clockgen bench: phase order"
let gap_reset_boost = 1
let gap_boost_charge = 1
foreach index 9 10 11 12 14 15
  let start = first + $index * period + 3e-9
  meas tran reset_low when reset=$&low fall=1 from=$&start
  meas tran boost_rise when boost=$&low rise=1 from=$&start
  let gap = boost_rise - reset_low
  let gap_reset_boost = (gap_reset_boost + gap - abs(gap_reset_boost - gap)) / 2
  let start = first + ($index + 1) * period - 1e-9
  meas tran boost_low when boost=$&low fall=1 from=$&start
  meas tran charge_fall when charge=$&high fall=1 from=$&start
  let gap = charge_fall - boost_low
  let gap_boost_charge = (gap_boost_charge + gap - abs(gap_boost_charge - gap)) / 2
end

* comparator reset time, both clock edges
echo "clockgen bench: comparator clock"
let cmpclk_low = 1
foreach index 9 10
  let start = first + $index * period - 0.2e-9
  meas tran cmpclk_fall when v(cmpclk)=$&mid fall=1 from=$&start
  meas tran cmpclk_rise when v(cmpclk)=$&mid rise=1 from=$&cmpclk_fall
  let gap = cmpclk_rise - cmpclk_fall
  let cmpclk_low = (cmpclk_low + gap - abs(cmpclk_low - gap)) / 2
end

* transfer start cut-off, both clock edges
* The cut-off is the fall of admit, timed from the clock edge at the
* generator's input. The later edge is printed, because it sets the shortest
* transfer.
echo "clockgen bench: cut-off"
let cutoff = 0
foreach index 9 10
  let start = first + $index * period - 0.5e-9
  meas tran clock_edge when v(clk)=$&mid cross=1 from=$&start
  meas tran admit_fall when v(xdut.admit)=$&mid fall=1 from=$&clock_edge
  let delay = admit_fall - clock_edge
  let cutoff = (cutoff + delay + abs(cutoff - delay)) / 2
end

* late decision, which must start no transfer
let start = first + 29 * period
let stop = start + period - 0.5e-9
meas tran late_fire max v(xdut.fire) from=$&start to=$&stop
meas tran late_before find v(ca1) at=$&start
meas tran late_after find v(ca1) at=$&stop
let late_move = abs(late_after - late_before)

* fixed power, all stages parked while the comparator asks to pump
echo "clockgen bench: energy"
let start = first + 2 * period
let stop = first + 6 * period
meas tran fixed_charge integ i(vdd) from=$&start to=$&stop
let fixed_power = -fixed_charge * supply / (stop - start)

* charge that each transfer leaves in its branch's loads
* Each window holds one rising edge of the active branch and none of its
* falling edges, so the integral is that edge's charge.
let load_charge = 0
foreach index 9 10 11 12 14 15
  let start = first + $index * period
  let stop = start + period - 0.5e-9
  meas tran branch_level find v(ca1) at=$&stop
  meas tran reset_rise when reset=$&mid rise=1 from=$&start
  meas tran reset_fall when reset=$&mid fall=1 from=$&reset_rise
  let reset_top = (reset_rise + reset_fall) / 2
  if branch_level gt mid
    meas tran rise_charge integ i(vreturna) from=$&start to=$&stop
    meas tran reset_charge integ i(vreseta) from=$&start to=$&reset_top
  else
    meas tran rise_charge integ i(vreturnb) from=$&start to=$&stop
    meas tran reset_charge integ i(vresetb) from=$&start to=$&reset_top
  end
  let load_charge = load_charge + rise_charge + reset_charge
end

* energy of six transfers on four stages, less fixed power and load energy
let start = first + 9 * period
let stop = first + 17 * period
meas tran transfer_charge integ i(vdd) from=$&start to=$&stop
let load_energy = load_charge * supply
let total_energy = -transfer_charge * supply - fixed_power * (stop - start)
let driver_energy = (total_energy - load_energy) / 24

* enable dropped in mid-transfer, then raised in mid-transfer
* A stage toggles completely or not at all, so at the end of every half
* period its two bottom plates sit a whole supply apart.
echo "clockgen bench: enable changes"
let enable_split = 10
foreach index 18 19 20 21 22
  let stop = first + ($index + 1) * period - 0.5e-9
  meas tran split_a find v(ca2) at=$&stop
  meas tran split_b find v(cb2) at=$&stop
  let split = abs(split_a - split_b)
  let enable_split = (enable_split + split - abs(enable_split - split)) / 2
end

* clock running with every stage enabled and no transfer
* The window holds whole clock periods and starts a half period after the last
* transfer. The figure is left out if a phase moves or the clock stops.
echo "clockgen bench: clock power"
let start = first + 23 * period
let stop = first + 27 * period
meas tran idle_cmpclk_fall when v(cmpclk)=$&mid fall=4 from=$&start
meas tran idle_swing_a pp v(ca1) from=$&start to=$&stop
meas tran idle_swing_b pp v(cb1) from=$&start to=$&stop
meas tran idle_charge integ i(vdd) from=$&start to=$&stop
let clock_power = -idle_charge * supply / (stop - start)
let idle_swing = (idle_swing_a + idle_swing_b + abs(idle_swing_a - idle_swing_b)) / 2

* logic clock after its gate opens
let start = first + 28 * period
meas tran gclk_delay trig v(clk) val=$&mid rise=1 from=$&start targ v(gclk) val=$&mid rise=1 from=$&start

* figures
let edge_ns = edge * 1e9
let nonoverlap_ns = nonoverlap * 1e9
let gap_r_b_ns = gap_reset_boost * 1e9
let gap_b_c_ns = gap_boost_charge * 1e9
let etransfer_pj = driver_energy * 1e12
let eload_pj = load_energy / 24 * 1e12
let pfixed_uw = fixed_power * 1e6
let enable_split_v = enable_split
let gclk_delay_ns = gclk_delay * 1e9
let cmpclk_low_ns = cmpclk_low * 1e9
echo "edge_ns = $&edge_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "gap_r_b_ns = $&gap_r_b_ns"
echo "gap_b_c_ns = $&gap_b_c_ns"
echo "etransfer_pj = $&etransfer_pj"
echo "eload_pj = $&eload_pj"
echo "pfixed_uw = $&pfixed_uw"
let pclock_uw = clock_power * 1e6
if idle_swing lt low
  echo "pclock_uw = $&pclock_uw"
else
  echo "clockgen bench: a phase moved in the clock power window, no pclock_uw"
end
echo "enable_split_v = $&enable_split_v"
echo "gclk_delay_ns = $&gclk_delay_ns"
echo "cmpclk_low_ns = $&cmpclk_low_ns"
let cutoff_ns = cutoff * 1e9
let late_ok = 0
if late_fire lt low
  if late_move lt low
    let late_ok = 1
  end
end
if late_ok gt 0
  echo "cutoff_ns = $&cutoff_ns"
else
  echo "clockgen bench: the late decision started a transfer, no cutoff_ns"
end
quit
.endc

.end
