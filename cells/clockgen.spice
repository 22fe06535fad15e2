* clock generator

.subckt clockgen CLK PUMPD CLKEN1 CLKEN2 CLKEN3 CLKEN4 GATE_EN CMPCLK GCLK
+ CA1 CB1 BA1 BB1 RA1 RB1 CA2 CB2 BA2 BB2 RA2 RB2
+ CA3 CB3 BA3 BB3 RA3 RB3 CA4 CB4 BA4 BB4 RA4 RB4 VDD VSS

* buffer the bench clock
Xclockin CLK clock_n VDD VSS clockgen_inv wn=0.42 wp=0.84
Xclockbuf clock_n clock VDD VSS clockgen_inv wn=0.65 wp=1.3 $ clock gate, XOR and delay

* gate the logic clock
Xclockgate clock GATE_EN VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1

* make the comparator clock
* CMPCLK is low while the clock and its delayed copy differ, about 2 ns after
* each edge. Its complement also clocks the enable registers.
Xclockdelay clock late_n late VDD VSS clockgen_delay length=62
Xcompare clock late clock_n late_n compare_n VDD VSS clockgen_xor
Xcomparebuf compare_n CMPCLK VDD VSS clockgen_inv wn=0.84 wp=2 $ as the kit clkbuf_2 output

* close the transfer start after the cut-off
* A decision that arrives after the cut-off starts no transfer in that half
* period, so every transfer that starts lasts at least about 17 ns.
Xcutoff CMPCLK admit VDD VSS clockgen_cutoff $ cut-off about 7 ns after the edge

* start a transfer on a pump decision
* A transfer starts when the decision arrives and always ends at the next clock
* edge. A transfer that has started holds its own start open past the cut-off.
Xfire PUMPD CMPCLK enabled1 enabled2 enabled3 enabled4 admit fire fire_n VDD VSS clockgen_fire
Xfireinv fire_n fire VDD VSS clockgen_inv wn=0.42 wp=0.84

* time the toggle
* Every enabled stage toggles its branches on a transfer. The boosts of the
* toggling stages are held low from the decision until the new high node has
* settled, and the toggle itself waits about 0.6 ns so that the old boost is
* gone before its flying node moves. The reset window of the rising branch
* ends about 1.5 ns before the boost returns.
Xtoggledelay fire fire_n toggle_n toggle VDD VSS clockgen_delay_rise length=12 $ about 0.6 ns
Xresetdelay fire fire_n reset_late_n reset_late VDD VSS clockgen_delay_rise length=150 $ window end about 4.5 ns after the decision
Xboostdelay fire fire_n boost_late_n boost_late VDD VSS clockgen_delay_rise length=210 $ boost about 6 ns after the decision
Xwindowfirst toggle_n window_start VDD VSS clockgen_inv wn=0.42 wp=0.42 $ the window opens after the state has turned over
Xwindowsecond window_start window_start_n VDD VSS clockgen_inv wn=0.42 wp=0.42
Xresetwindow window_start_n reset_late window VDD VSS clockgen_nor2 wn=0.84 wp=1.68
Xboostblank fire_n boost_late blank VDD VSS clockgen_nor2 wn=0.84 wp=1.68

* load the shared timing lines
* The generator sits beside the four stages, so each line is short.
Cwiretoggle toggle VSS 20f
Cwirewindow window VSS 20f
Cwireblank blank VSS 20f

* drive the four stages
Xstage1 CLKEN1 CMPCLK compare_n toggle window blank
+ enabled1 CA1 CB1 BA1 BB1 RA1 RB1 VDD VSS clockgen_stage
Xstage2 CLKEN2 CMPCLK compare_n toggle window blank
+ enabled2 CA2 CB2 BA2 BB2 RA2 RB2 VDD VSS clockgen_stage
Xstage3 CLKEN3 CMPCLK compare_n toggle window blank
+ enabled3 CA3 CB3 BA3 BB3 RA3 RB3 VDD VSS clockgen_stage
Xstage4 CLKEN4 CMPCLK compare_n toggle window blank
+ enabled4 CA4 CB4 BA4 BB4 RA4 RB4 VDD VSS clockgen_stage
.ends clockgen

* one stage's drivers
* A skipped transfer, or a stage whose enable is low, leaves every phase
* where it was.
.subckt clockgen_stage CLKEN CMPCLK CMPCLK_N toggle window blank
+ enabled CA CB BA BB RA RB VDD VSS

* register the enable
* CLKEN is taken on the rise of CMPCLK, before any decision of that half
* period can arrive.
Xregister CLKEN CMPCLK CMPCLK_N enabled VDD VSS clockgen_register

* gate the shared timing at the stage
Xtogglegate toggle enabled step_n VDD VSS clockgen_nand2 wn=0.84 wp=0.84
Xtoggleinv step_n step VDD VSS clockgen_inv wn=0.42 wp=0.84
Xwindowgate window enabled window_n VDD VSS clockgen_nand2 wn=0.84 wp=0.84
Xblankgate blank enabled blank_n VDD VSS clockgen_nand2 wn=0.84 wp=0.84
Xblankinv blank_n held VDD VSS clockgen_inv wn=0.42 wp=0.84

* hold the branch state
* q high means node A is the high node.
Xstate state_n step step_n state VDD VSS clockgen_register
Xstateinv state state_n VDD VSS clockgen_inv wn=0.84 wp=1.68

* reset and boost lines
* The reset of the rising branch lasts through the shared window and until
* its own bottom plate has risen, and its boost waits for the reset to end,
* so a slow corner cannot boost a gate node that has not followed its node.
Xwindowinv window_n window_held VDD VSS clockgen_inv wn=0.42 wp=0.84
Xrisinga window_held ca_low rising_a_n VDD VSS clockgen_nor2 wn=0.42 wp=1.68
Xrisingb window_held cb_low rising_b_n VDD VSS clockgen_nor2 wn=0.42 wp=1.68
Xreseta state_n rising_a_n RA VDD VSS clockgen_nor2 wn=0.84 wp=3 $ 80 fF in about 0.6 ns
Xresetb state rising_b_n RB VDD VSS clockgen_nor2 wn=0.84 wp=3
Xboosta state_n held RA BA VDD VSS clockgen_nor3 wn=1 wp=9 $ 0.3 pF in about 1 ns
Xboostb state held RB BB VDD VSS clockgen_nor3 wn=1 wp=9

* flying capacitor drivers
Xchargea state CB CA cb_low VDD VSS clockgen_charge_driver
Xchargeb state_n CA CB ca_low VDD VSS clockgen_charge_driver
.ends clockgen_stage

* flying capacitor driver
* The pull-up waits until the other branch's bottom plate has fallen, so the
* delivering output switch is off before this node rises. The two output
* devices have their own gate chains, each quick to switch its device off
* and slower to switch it on, so they never conduct together.
.subckt clockgen_charge_driver phase other out other_low VDD VSS
XR other late VSS sky130_fd_pr__res_high_po w=0.35 l=40
XC late VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xsense late other_low VDD VSS clockgen_inv wn=1.5 wp=0.42 $ trips near 0.35 V
Xgate phase other_low pull_n VDD VSS clockgen_nand2 wn=1 wp=1
Xpfirst pull_n pull VDD VSS clockgen_inv wn=2.5 wp=5
Xpsecond pull pgate VDD VSS clockgen_inv wn=6 wp=20 $ switches XP off fast
XP out pgate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=320 l=0.15 nf=44 ad=46.4 as=49.2 pd=335 ps=356 $ 31 pF rise in about 1.85 ns at ss_cold, nA off at 85 C
Xnfirst phase push_n VDD VSS clockgen_inv wn=0.42 wp=0.84
Xnsecond push_n push VDD VSS clockgen_inv wn=1.5 wp=3
Xnthird push ngate VDD VSS clockgen_inv wn=4 wp=4 $ switches XN off fast, on within the 2 ns edge at ff, 1.62 V, 85 C
XN out ngate VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=12 ad=10.4 as=12.2 pd=76 ps=86 $ 31 pF fall in about 1.9 ns at ss_hot
.ends clockgen_charge_driver

* RC delay of the rising edge, both polarities out
* A transfer may follow 2 ns after the last one ended, so the falling edge
* clears the delay at once.
.subckt clockgen_delay_rise in in_n out_n out VDD VSS length=50
XR in slow VSS sky130_fd_pr__res_high_po w=0.35 l={length}
XC slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XM slow in_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst slow out_n VDD VSS clockgen_inv wn=0.42 wp=0.84
Xsecond out_n out VDD VSS clockgen_inv wn=0.42 wp=0.84
.ends clockgen_delay_rise

* transfer start cut-off
* admit is high from the rise of cmpclk until the slow node has fallen through
* the resistor and the long NMOS in series. The poly's resistance is low at
* the slow corners, where the NMOS is weak, so the two hold the cut-off between
* about 6.7 ns and 7.5 ns after the edge at every corner. The NMOS gate is
* tied high, so cmpclk does not charge its large gate every half period.
.subckt clockgen_cutoff cmpclk admit VDD VSS
XM slow cmpclk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ outpulls the discharge path during the comparator reset
XR slow discharge VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ cut-off about 4.5 ns after cmpclk rises
XN discharge VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, so its share of the delay grows at the slow corners
XC slow VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest unit, because it charges every half period
Xfirst slow late VDD VSS clockgen_inv wn=0.42 wp=0.42 l=0.5 $ long channel limits the current while the slow node passes mid
Xsecond late admit VDD VSS clockgen_inv wn=0.42 wp=0.84
.ends clockgen_cutoff

* RC delay with both polarities out
.subckt clockgen_delay in out_n out VDD VSS length=50 wn1=0.42 wp1=0.84 wn2=0.42 wp2=0.84
XR in slow VSS sky130_fd_pr__res_high_po w=0.35 l={length}
XC slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xfirst slow out_n VDD VSS clockgen_inv wn={wn1} wp={wp1}
Xsecond out_n out VDD VSS clockgen_inv wn={wn2} wp={wp2}
.ends clockgen_delay

* register, taken on the rise of clock
* Both latches hold their state through a weak long-channel keeper that the
* transmission gate overrides. The gate PMOS is 1 um, because at 0.42 um a
* rising input fought the keeper and the output fell 1 ns late.
* Its inverters keep the standard-threshold PMOS, because with high-threshold
* ones the branch state missed its toggle at ss_cold.
.subckt clockgen_register d clock clock_n q VDD VSS
XNmaster d clock_n master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPmaster d clock master VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPmasterinv master_n master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNmasterinv master_n master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmasterkeep master_n master VDD VSS clockgen_keeper
XNslave master_n clock slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPslave master_n clock_n slave VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPslaveinv q slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNslaveinv q slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslavekeep q slave VDD VSS clockgen_keeper
.ends clockgen_register

* weak keeper inverter
.subckt clockgen_keeper in out VDD VSS
XP out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clockgen_keeper

* exclusive or, from both polarities of each input
.subckt clockgen_xor a b a_n b_n out VDD VSS
XP1 upper a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 upper b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 out a_n upper VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 out b_n upper VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 out a both VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 both b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 out a_n neither VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 neither b_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clockgen_xor

* transfer start, low when pumpd, cmpclk and any enable are high
* and either admit or fire is high
* The series pull-ups of the four enables and of admit with fire only hold
* fire_n, so they stay at minimum size. The admit and fire pair sits next to
* fire_n, so a late decision that finds them both off shares no charge with
* the discharged stack below.
.subckt clockgen_fire pumpd cmpclk enabled1 enabled2 enabled3 enabled4 admit fire fire_n VDD VSS
XPpump fire_n pumpd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPadmit fire_n admit closed VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPhold closed fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNadmit fire_n admit admitted VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNhold fire_n fire admitted VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a low fire_n
XPclock fire_n cmpclk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPenable1 fire_n enabled1 parked1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPenable2 parked1 enabled2 parked2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPenable3 parked2 enabled3 parked3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPenable4 parked3 enabled4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNpump admitted pumpd pumped VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNclock pumped cmpclk clocked VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNenable1 clocked enabled1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNenable2 clocked enabled2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNenable3 clocked enabled3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNenable4 clocked enabled4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends clockgen_fire

* inverter
* The gates carry high-threshold PMOS, because a standard one of minimum
* length leaks about 45 nA/um at ff, 1.98 V and 85 C.
.subckt clockgen_inv in out VDD VSS wn=0.42 wp=0.84 l=0.15
XP out in VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN out in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_inv

* two-input nand
.subckt clockgen_nand2 a b out VDD VSS wn=0.84 wp=0.84
XPa out a VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPb out b VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XNa out a stack VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNb stack b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_nand2

* three-input nor
.subckt clockgen_nor3 a b c out VDD VSS wn=0.42 wp=2.5
XPa upper a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPb lower b upper VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPc out c lower VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XNa out a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNb out b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNc out c VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_nor3

* two-input nor
.subckt clockgen_nor2 a b out VDD VSS wn=0.42 wp=1.68
XPa stack a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPb out b stack VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XNa out a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNb out b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_nor2
