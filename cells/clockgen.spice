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

* start a transfer on a pump decision
* A transfer starts when the decision arrives and always ends at the next clock
* edge.
Xfire PUMPD CMPCLK enabled1 enabled2 enabled3 enabled4 fire_n VDD VSS clockgen_fire
Xfireinv fire_n fire VDD VSS clockgen_inv wn=0.42 wp=0.84

* toggle the branch after each transfer
* The branch starts below are gated by fire_n itself, so they are low before the
* register turns the branch select over at the end of a transfer.
Xtoggle select_b fire_n fire select_a VDD VSS clockgen_register
Xselect select_a select_b VDD VSS clockgen_inv wn=0.42 wp=0.84
Xfirea fire_n select_b fire_a VDD VSS clockgen_nor2 wn=0.84 wp=1.68
Xfireb fire_n select_a fire_b VDD VSS clockgen_nor2 wn=0.84 wp=1.68

* time the branch A phases
* The charge and boost lines leave active high and the reset line active low,
* to suit the gates in each stage. The first inverter of each charge delay has
* a low threshold, so the delay is longer for the end of CA than for its start,
* which keeps BA low before CA falls.
Xfireinva fire_a fire_a_n VDD VSS clockgen_inv wn=0.65 wp=1.3
Xchargedelaya fire_a charge_early_a_n charge_a VDD VSS clockgen_delay length=28 wn1=1 wp1=0.42 wn2=2 wp2=4 $ CA about 1.3 ns after RA, line of 100 fF and four NAND2
Xresetdelaya charge_a reset_end_a_n VDD VSS clockgen_delay_n length=75 $ RA high for about 3.6 ns
Xboostdelaya reset_end_a_n boost_early_a boost_start_a_n VDD VSS clockgen_delay length=86 $ BA 2.3 ns after RA ends at tt, 1.6 ns at ss_hot
Xreseta fire_a reset_end_a_n reset_a_n VDD VSS clockgen_nand2 wn=3 wp=4 $ line of 100 fF and four NOR2
Xboosta fire_a_n boost_start_a_n boost_a VDD VSS clockgen_nor2 wn=2 wp=8 $ line of 100 fF and four NAND2

* time the branch B phases
Xfireinvb fire_b fire_b_n VDD VSS clockgen_inv wn=0.65 wp=1.3
Xchargedelayb fire_b charge_early_b_n charge_b VDD VSS clockgen_delay length=28 wn1=1 wp1=0.42 wn2=2 wp2=4
Xresetdelayb charge_b reset_end_b_n VDD VSS clockgen_delay_n length=75
Xboostdelayb reset_end_b_n boost_early_b boost_start_b_n VDD VSS clockgen_delay length=86
Xresetb fire_b reset_end_b_n reset_b_n VDD VSS clockgen_nand2 wn=3 wp=4
Xboostb fire_b_n boost_start_b_n boost_b VDD VSS clockgen_nor2 wn=2 wp=8

* load the phase lines
* These are estimated wire loads, about 0.7 mm of metal 2 for each line that
* reaches all four stages.
Cwirechargea charge_a VSS 100f
Cwirechargeb charge_b VSS 100f
Cwireboosta boost_a VSS 100f
Cwireboostb boost_b VSS 100f
Cwirereseta reset_a_n VSS 100f
Cwireresetb reset_b_n VSS 100f

* drive the four stages
Xstage1 CLKEN1 CMPCLK compare_n charge_a charge_b boost_a boost_b reset_a_n reset_b_n
+ enabled1 CA1 CB1 BA1 BB1 RA1 RB1 VDD VSS clockgen_stage
Xstage2 CLKEN2 CMPCLK compare_n charge_a charge_b boost_a boost_b reset_a_n reset_b_n
+ enabled2 CA2 CB2 BA2 BB2 RA2 RB2 VDD VSS clockgen_stage
Xstage3 CLKEN3 CMPCLK compare_n charge_a charge_b boost_a boost_b reset_a_n reset_b_n
+ enabled3 CA3 CB3 BA3 BB3 RA3 RB3 VDD VSS clockgen_stage
Xstage4 CLKEN4 CMPCLK compare_n charge_a charge_b boost_a boost_b reset_a_n reset_b_n
+ enabled4 CA4 CB4 BA4 BB4 RA4 RB4 VDD VSS clockgen_stage
.ends clockgen

* one stage's drivers
.subckt clockgen_stage CLKEN CMPCLK CMPCLK_N charge_a charge_b boost_a boost_b
+ reset_a_n reset_b_n enabled CA CB BA BB RA RB VDD VSS

* register the enable
* CLKEN is taken on the rise of CMPCLK and reaches the gates about 1 ns later,
* because the charge phase of the previous transfer is still ending when CMPCLK
* rises. Taken straight to the gates, a falling CLKEN could cut CA short.
Xregister CLKEN CMPCLK CMPCLK_N enabled VDD VSS clockgen_register
Xenabledelay enabled enable_late_n enable_late VDD VSS clockgen_delay length=25 wn1=0.65 wp1=1.3 wn2=1 wp2=2 $ about 1 ns

* gate the six phases
Xreseta reset_a_n enable_late_n RA VDD VSS clockgen_nor2 wn=2 wp=3 $ 0.3 pF, rise in about 0.8 ns as with the kit and2_2
Xresetb reset_b_n enable_late_n RB VDD VSS clockgen_nor2 wn=2 wp=3
Xboosta boost_a enable_late BA VDD VSS clockgen_boost_driver
Xboostb boost_b enable_late BB VDD VSS clockgen_boost_driver
Xchargea charge_a enable_late CA VDD VSS clockgen_charge_driver
Xchargeb charge_b enable_late CB VDD VSS clockgen_charge_driver
.ends clockgen_stage

* flying capacitor driver
.subckt clockgen_charge_driver phase enable out VDD VSS
Xgate phase enable gate_n VDD VSS clockgen_nand2 wn=1.3 wp=2 $ fan-out 5 into XP1 and XN1
XP1 first gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ fan-out 4 into XP2 and XN2
XN1 first gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of XP1 for equal edges
XP2 second first VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ fan-out 6 into XP3 and XN3
XN2 second first VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ a third of XP2
XP3 out second VDD VDD sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.2 $ 31 pF rise in 1.6 ns at ss_cold
XN3 out second VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 31 pF fall in 1.6 ns at ss_hot
.ends clockgen_charge_driver

* boost capacitor driver
.subckt clockgen_boost_driver phase enable out VDD VSS
Xgate phase enable first VDD VSS clockgen_nand2 wn=4 wp=4 $ fan-out 5 into XP2 and XN2
XP2 out first VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 1 pF edge well under 1 ns
XN2 out first VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ BA low before CA starts to fall
.ends clockgen_boost_driver

* RC delay with both polarities out
.subckt clockgen_delay in out_n out VDD VSS length=50 wn1=0.42 wp1=0.84 wn2=0.42 wp2=0.84
XR in slow VSS sky130_fd_pr__res_high_po w=0.35 l={length}
XC slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xfirst slow out_n VDD VSS clockgen_inv wn={wn1} wp={wp1}
Xsecond out_n out VDD VSS clockgen_inv wn={wn2} wp={wp2}
.ends clockgen_delay

* RC delay, inverted
.subckt clockgen_delay_n in out VDD VSS length=50
XR in slow VSS sky130_fd_pr__res_high_po w=0.35 l={length}
XC slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xinv slow out VDD VSS clockgen_inv wn=0.42 wp=0.84
.ends clockgen_delay_n

* register, taken on the rise of clock
* Both latches hold their state through a weak long-channel keeper that the
* transmission gate overrides. The gate PMOS is 1 um, because at 0.42 um a
* rising input fought the keeper and the output fell 1 ns late.
.subckt clockgen_register d clock clock_n q VDD VSS
XNmaster d clock_n master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPmaster d clock master VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmasterinv master master_n VDD VSS clockgen_inv wn=0.42 wp=0.84
Xmasterkeep master_n master VDD VSS clockgen_keeper
XNslave master_n clock slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPslave master_n clock_n slave VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslaveinv slave q VDD VSS clockgen_inv wn=0.42 wp=0.84
Xslavekeep q slave VDD VSS clockgen_keeper
.ends clockgen_register

* weak keeper inverter
.subckt clockgen_keeper in out VDD VSS
XP out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clockgen_keeper

* exclusive or, from both polarities of each input
.subckt clockgen_xor a b a_n b_n out VDD VSS
XP1 upper a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 upper b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 out a_n upper VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 out b_n upper VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 out a both VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 both b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 out a_n neither VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 neither b_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clockgen_xor

* transfer start, low when pumpd, cmpclk and any enable are high
* The series pull-up of the four enables only holds fire_n while every stage is
* parked, so it stays at minimum size.
.subckt clockgen_fire pumpd cmpclk enabled1 enabled2 enabled3 enabled4 fire_n VDD VSS
XPpump fire_n pumpd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPclock fire_n cmpclk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPenable1 fire_n enabled1 parked1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPenable2 parked1 enabled2 parked2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPenable3 parked2 enabled3 parked3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPenable4 parked3 enabled4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNpump fire_n pumpd pumped VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNclock pumped cmpclk clocked VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNenable1 clocked enabled1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNenable2 clocked enabled2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNenable3 clocked enabled3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNenable4 clocked enabled4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends clockgen_fire

* inverter
.subckt clockgen_inv in out VDD VSS wn=0.42 wp=0.84
XP out in VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN out in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_inv

* two-input nand
.subckt clockgen_nand2 a b out VDD VSS wn=0.84 wp=0.84
XPa out a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPb out b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XNa out a stack VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNb stack b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_nand2

* two-input nor
.subckt clockgen_nor2 a b out VDD VSS wn=0.42 wp=1.68
XPa stack a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPb out b stack VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XNa out a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNb out b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_nor2
