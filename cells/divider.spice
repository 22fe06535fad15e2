* Setpoint divider and trim ladder
.subckt divider VREF VOUT TAP VT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* setpoint DAC, binary branches
* Lengths are fitted to the kit model at tt and 27 C, which gives 347 Ohm/sq and a 714 Ohm head for w=0.35.
XB0 VREF N0 VSS divider_chain32 $ one unit, 11.38 MOhm
XB1 VREF N1 VSS divider_chain16
XB2 VREF N2 VSS divider_chain8
XB3 VREF N3 VSS divider_chain4
XB4 VREF N4 VSS divider_chain2
XB5 VREF N5 VSS divider_segment

* fixed branch of 0.62 units
XBF1 VREF F1 VSS divider_chain32
XBF2 F1 F2 VSS divider_chain16
XBF3 F2 F3 VSS divider_chain2
XBF4 F3 F4 VSS divider_segment
XRF F4 NF VSS sky130_fd_pr__res_high_po w=0.35 l=218.09 $ last 0.61 segment

* branch switches and feed-forward that follows the code
* Each branch carries about 75 fF per unit from its node to a plate held at VREF, so the capacitive ratio at TAP follows the resistive one at every code.
* The sides are 3 % under the exact unit because the branch lines and the comparator add about 0.2 pF at TAP.
* Bits 0 to 3 hold their line end at VSS while off, because their long resistor lines would otherwise rest at VREF and drain into TAP for about a microsecond after a carry.
XS0 CODE0 N0 TAP VT VREF VDD VSS divider_held_branch switch_width=0.68 cap_side=6 hold_width=0.84 hold_length=0.15 pull_width=0.42 pull_length=1
XS1 CODE1 N1 TAP VT VREF VDD VSS divider_held_branch switch_width=1.36 cap_side=8.5 hold_width=1.68 hold_length=0.15 pull_width=0.42 pull_length=0.5
XS2 CODE2 N2 TAP VT VREF VDD VSS divider_held_branch switch_width=2.72 cap_side=12.1 hold_width=3.36 hold_length=0.15 pull_width=0.42 pull_length=0.3
XS3 CODE3 N3 TAP VT VREF VDD VSS divider_held_branch switch_width=5.44 cap_side=17.2 hold_width=6.72 hold_length=0.15 pull_width=1.26 pull_length=0.15
* Bits 4 and 5 pull their far plates through 0.5 um devices, so at a carry toward a shallower code the small branches that close bring their charge before the large one takes its own, which keeps TAP off the switch junctions.
XS4 CODE4 N4 TAP VT VREF VDD VSS divider_branch switch_width=10.88 cap_side=24.2 hold_width=13.44 hold_length=0.15 pull_width=2.52 pull_length=0.5
XS5 CODE5 N5 TAP VT VREF VDD VSS divider_branch switch_width=21.76 cap_side=34.3 hold_width=26.88 hold_length=0.15 pull_width=5.04 pull_length=0.5
XMF TAP VDD NF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.62 units, always on

* bottom resistor and feed-forward capacitor
* The middle of R_BOT holds the middle plate of the MIM stack, so each half of C_FF carries half of the 5.4 V and the plate has a DC path.
XRB1 TAP B1 VSS sky130_fd_pr__res_high_po w=0.35 l=250.29 $ R_BOT is 1 MOhm, 5 uA at -5.0 V
XRB2 B1 CM VSS sky130_fd_pr__res_high_po w=0.35 l=250.29
XRB3 CM B3 VSS sky130_fd_pr__res_high_po w=0.35 l=250.29
XRB4 B3 VOUT VSS sky130_fd_pr__res_high_po w=0.35 l=250.29
XCF2 TAP CM sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ C_FF 0.91 pF, 11.38 units of the branch capacitors
XCF1 CM VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30


* trim ladder
XRL0 T0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.85 $ tap 0 at 2.8 mV
XRL1 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75 $ 3.7 mV steps at 1 uA
XRL2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL7 T6 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL8 T7 T8 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL9 T8 T9 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL10 T9 T10 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL11 T10 T11 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL12 T11 T12 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL13 T12 T13 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL14 T13 T14 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL15 T14 T15 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL16 T15 T16 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL17 T16 T17 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL18 T17 T18 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL19 T18 T19 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL20 T19 T20 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL21 T20 T21 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL22 T21 T22 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL23 T22 T23 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL24 T23 T24 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL25 T24 T25 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL26 T25 T26 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL27 T26 T27 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL28 T27 T28 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL29 T28 T29 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL30 T29 T30 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRL31 T30 T31 VSS sky130_fd_pr__res_high_po w=0.35 l=2.75
XRT1 T31 U1 VSS sky130_fd_pr__res_high_po w=0.35 l=271.02 $ tap 16 at 62 mV
XRT2 U1 U2 VSS sky130_fd_pr__res_high_po w=0.35 l=271.02
XRT3 U2 U3 VSS sky130_fd_pr__res_high_po w=0.35 l=271.02
XRT4 U3 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=271.02

* trim select inverters
XIT0 TRIM0 TRIMB0 VDD VSS divider_inverter
XIT1 TRIM1 TRIMB1 VDD VSS divider_inverter
XIT2 TRIM2 TRIMB2 VDD VSS divider_inverter
XIT3 TRIM3 TRIMB3 VDD VSS divider_inverter
XIT4 TRIM4 TRIMB4 VDD VSS divider_inverter

* trim select tree
XS0_0 T0 T1 S0_0 TRIM0 TRIMB0 VSS divider_select
XS0_1 T2 T3 S0_1 TRIM0 TRIMB0 VSS divider_select
XS0_2 T4 T5 S0_2 TRIM0 TRIMB0 VSS divider_select
XS0_3 T6 T7 S0_3 TRIM0 TRIMB0 VSS divider_select
XS0_4 T8 T9 S0_4 TRIM0 TRIMB0 VSS divider_select
XS0_5 T10 T11 S0_5 TRIM0 TRIMB0 VSS divider_select
XS0_6 T12 T13 S0_6 TRIM0 TRIMB0 VSS divider_select
XS0_7 T14 T15 S0_7 TRIM0 TRIMB0 VSS divider_select
XS0_8 T16 T17 S0_8 TRIM0 TRIMB0 VSS divider_select
XS0_9 T18 T19 S0_9 TRIM0 TRIMB0 VSS divider_select
XS0_10 T20 T21 S0_10 TRIM0 TRIMB0 VSS divider_select
XS0_11 T22 T23 S0_11 TRIM0 TRIMB0 VSS divider_select
XS0_12 T24 T25 S0_12 TRIM0 TRIMB0 VSS divider_select
XS0_13 T26 T27 S0_13 TRIM0 TRIMB0 VSS divider_select
XS0_14 T28 T29 S0_14 TRIM0 TRIMB0 VSS divider_select
XS0_15 T30 T31 S0_15 TRIM0 TRIMB0 VSS divider_select
XS1_0 S0_0 S0_1 S1_0 TRIM1 TRIMB1 VSS divider_select
XS1_1 S0_2 S0_3 S1_1 TRIM1 TRIMB1 VSS divider_select
XS1_2 S0_4 S0_5 S1_2 TRIM1 TRIMB1 VSS divider_select
XS1_3 S0_6 S0_7 S1_3 TRIM1 TRIMB1 VSS divider_select
XS1_4 S0_8 S0_9 S1_4 TRIM1 TRIMB1 VSS divider_select
XS1_5 S0_10 S0_11 S1_5 TRIM1 TRIMB1 VSS divider_select
XS1_6 S0_12 S0_13 S1_6 TRIM1 TRIMB1 VSS divider_select
XS1_7 S0_14 S0_15 S1_7 TRIM1 TRIMB1 VSS divider_select
XS2_0 S1_0 S1_1 S2_0 TRIM2 TRIMB2 VSS divider_select
XS2_1 S1_2 S1_3 S2_1 TRIM2 TRIMB2 VSS divider_select
XS2_2 S1_4 S1_5 S2_2 TRIM2 TRIMB2 VSS divider_select
XS2_3 S1_6 S1_7 S2_3 TRIM2 TRIMB2 VSS divider_select
XS3_0 S2_0 S2_1 S3_0 TRIM3 TRIMB3 VSS divider_select
XS3_1 S2_2 S2_3 S3_1 TRIM3 TRIMB3 VSS divider_select
XS4_0 S3_0 S3_1 SEL TRIM4 TRIMB4 VSS divider_select

* reference output
XRS SEL VT VSS sky130_fd_pr__res_high_po w=0.35 l=233.21 $ VT source near 0.3 MOhm, between TAP's at SET 12 and 50
XCT1 VT VSS sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 $ 0.7 pF in all, less than C_FF, so SET 12 does not carry a positive kick offset
XCT2 VT VSS sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
.ends

.subckt divider_segment A B VSS
XR A B VSS sky130_fd_pr__res_high_po w=0.35 l=356.45 $ 1/32 unit
.ends

.subckt divider_chain2 A B VSS
X1 A M VSS divider_segment
X2 M B VSS divider_segment
.ends

.subckt divider_chain4 A B VSS
X1 A M VSS divider_chain2
X2 M B VSS divider_chain2
.ends

.subckt divider_chain8 A B VSS
X1 A M VSS divider_chain4
X2 M B VSS divider_chain4
.ends

.subckt divider_chain16 A B VSS
X1 A M VSS divider_chain8
X2 M B VSS divider_chain8
.ends

.subckt divider_chain32 A B VSS
X1 A M VSS divider_chain16
X2 M B VSS divider_chain16
.ends

.subckt divider_select A B Y S SB VSS
XMA A SB Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XMB B S Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt divider_inverter A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static select
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt divider_branch CODE N TAP VT VREF VDD VSS switch_width=0.68 cap_side=6 hold_width=0.84 hold_length=0.15 pull_width=0.42 pull_length=1

* switch, on at once and off late
* The gate falls through RG, so an opening switch still conducts while its far plate is pulled low, and a closing one lets TAP take its share at once.
XM TAP GATE N VSS sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={0.29*switch_width} as={0.29*switch_width} pd={2*switch_width+0.58} ps={2*switch_width+0.58}
XI CODE CODEB VDD VSS divider_inverter
XPG GATE CODEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG CODE GATE VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ 0.4 MOhm, the gate falls with about 30 ns
XCG GATE VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, fixes the fall for the small switches

* far plate, held at VREF and pulled low while an opening switch still conducts
* Pulling the plate low before the switch opens moves TAP by the branch's resistive step, and the plate returns to VREF through RF once the switch is open.
* An off branch then rests with both plates at VREF, so it brings no charge when it closes.
XPF FAR CODEB VREF VREF sky130_fd_pr__pfet_01v8 w={hold_width} l={hold_length} ad={0.29*hold_width} as={0.29*hold_width} pd={2*hold_width+0.58} ps={2*hold_width+0.58} $ 0.84 um a unit, about 0.7 ns with the branch capacitor
XNF1 FAR CODEB MID VSS sky130_fd_pr__nfet_01v8 w={pull_width} l={pull_length} ad={0.29*pull_width} as={0.29*pull_width} pd={2*pull_width+0.58} ps={2*pull_width+0.58}
XNF2 MID GATE VSS VSS sky130_fd_pr__nfet_01v8 w={pull_width} l={pull_length} ad={0.29*pull_width} as={0.29*pull_width} pd={2*pull_width+0.58} ps={2*pull_width+0.58} $ pulls the plate low in a few ns, slower than a closing switch
XRF FAR VREF VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 MOhm, 2.4 uA only while the plate is pulled low
XC N FAR sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side} $ holds at most 1.3 V

* matching load on VT
* VT takes a switched capacitance that grows with the code as TAP's does, so the kickback of the comparator stays common-mode at every code.
XMV VT GATE VN VSS sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={0.29*switch_width} as={0.29*switch_width} pd={2*switch_width+0.58} ps={2*switch_width+0.58}
XCV VN VSS sky130_fd_pr__cap_mim_m3_1 w={1.22*cap_side} l={1.22*cap_side} $ about 1.5 times the branch capacitor, which centres the kick offset at every code with the smaller fixed load
.ends

.subckt divider_held_branch CODE N TAP VT VREF VDD VSS switch_width=0.68 cap_side=6 hold_width=0.84 hold_length=0.15 pull_width=0.42 pull_length=1

* switch, on at once and off late
XM TAP GATE N VSS sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={0.29*switch_width} as={0.29*switch_width} pd={2*switch_width+0.58} ps={2*switch_width+0.58}
XI CODE CODEB VDD VSS divider_inverter
XPG GATE CODEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG CODE GATE VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ 0.4 MOhm, the gate falls with about 30 ns
XCG GATE VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* far plate, held at VREF while on and at VSS while off
XPF FAR CODEB VREF VREF sky130_fd_pr__pfet_01v8 w={hold_width} l={hold_length} ad={0.29*hold_width} as={0.29*hold_width} pd={2*hold_width+0.58} ps={2*hold_width+0.58}
XNF FAR CODEB VSS VSS sky130_fd_pr__nfet_01v8 w={pull_width} l={2*pull_length} ad={0.29*pull_width} as={0.29*pull_width} pd={2*pull_width+0.58} ps={2*pull_width+0.58} $ the series pair of the plain branch in one device
XC N FAR sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}

* line end held at VSS once the switch is open
* The inverter has an LVT pull-down and a weak load, so the hold starts to conduct only when GATE has fallen to about 0.6 V and the switch is nearly off.
* The off branch then rests with both plates at VSS and its line near its conducting profile, at the cost of its own current from VREF.
XLP GATEB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the low threshold
XLN GATEB GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND N GATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds bit 3's node at about 5 mV

* matching load on VT
XMV VT GATE VN VSS sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={0.29*switch_width} as={0.29*switch_width} pd={2*switch_width+0.58} ps={2*switch_width+0.58}
XCV VN VSS sky130_fd_pr__cap_mim_m3_1 w={1.22*cap_side} l={1.22*cap_side}
.ends
