* Renvra top level

.subckt renvra VDD VSS VOUT VREF CLK RST_N EN SET0 SET1 SET2 SET3 SET4 SET5
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ALL_STAGES STAGES0 STAGES1 STAGES2 READY

* sequencer
XLOGIC GCLK CLK RST_N EN SET0 SET1 SET2 SET3 SET4 SET5 ALL_STAGES PUMP
+ CLKEN1 CLKEN2 CLKEN3 CLKEN4 BYP1 BYP2 BYP3 BYP4
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 STAGES0 STAGES1 STAGES2 READY GATE_EN VDD VSS logic

* phases and skip gating
XCLOCKGEN CLK PUMPD CLKEN1 CLKEN2 CLKEN3 CLKEN4 GATE_EN CMPCLK GCLK
+ CA1 CB1 BA1 BB1 RA1 RB1 CA2 CB2 BA2 BB2 RA2 RB2
+ CA3 CB3 BA3 BB3 RA3 RB3 CA4 CB4 BA4 BB4 RA4 RB4 VDD VSS clockgen

* regulation loop
XCOMPARATOR TAP VT CMPCLK PUMPD SKIPD PUMP VDD VSS comparator
XDIVIDER VREF VOUT TAP VT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS divider

* chain, input end first
XSTAGE4 VSS VL4 CA4 CB4 BA4 BB4 RA4 RB4 PW4 BYP4 VDD VSS stage
XSTAGE3 VL4 VL3 CA3 CB3 BA3 BB3 RA3 RB3 PW3 BYP3 VDD VSS stage
XSTAGE2 VL3 VL2 CA2 CB2 BA2 BB2 RA2 RB2 PW2 BYP2 VDD VSS stage
XSTAGE1 VL2 VOUT CA1 CB1 BA1 BB1 RA1 RB1 PW1 BYP1 VDD VSS stage

* output capacitor, HV NMOS in a p-well tied to VOUT
* 100,000 um2 of 5 V gate oxide gives about 300 pF and holds 5.4 V.
XCOUT VOUT VSS VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 w=50 l=10 m=200 ad=25 as=25 pd=51 ps=51

* storage on the nodes between stages, HV NMOS in p-wells tied to each node
* Without them two flying capacitors share charge through the node on every
* transfer, which swung it by 2 V and held VOUT at -4.9 V with no skipping.
XCVL2 VL2 VSS VL2 VL2 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=10 m=40 ad=25 as=25 pd=51 ps=51
XCVL3 VL3 VSS VL3 VL3 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=10 m=40 ad=25 as=25 pd=51 ps=51
XCVL4 VL4 VSS VL4 VL4 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=10 m=40 ad=25 as=25 pd=51 ps=51

* well junctions and wire load estimates
* The extracted stage carries its own wiring and junction capacitance, so
* each stage gets only the forward path of its two p-well junctions.
XWELLS VOUT VL2 VL3 VL4 VDD storage_wells
XWELLS4 PW4 VL4 VDD stage_wells
XWELLS3 PW3 VL3 VDD stage_wells
XWELLS2 PW2 VL2 VDD stage_wells
XWELLS1 PW1 VOUT VDD stage_wells
XWIRESC CLKEN1 CLKEN2 CLKEN3 CLKEN4 BYP1 BYP2 BYP3 BYP4 CMPCLK TAP VT VSS control_wires

.ends renvra
