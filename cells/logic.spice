* Sequencer logic in d_cosim

.subckt logic GCLK CLK RST_N EN SET0 SET1 SET2 SET3 SET4 SET5 ALL_STAGES PUMP
+ CLKEN1 CLKEN2 CLKEN3 CLKEN4 BYP1 BYP2 BYP3 BYP4 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ STAGES0 STAGES1 STAGES2 READY GATE_EN VDD VSS

* Sample the pins at half supply
AIN [GCLK CLK RST_N EN SET5 SET4 SET3 SET2 SET1 SET0 ALL_STAGES PUMP]
+ [d_gclk d_clk d_rst_n d_en d_set5 d_set4 d_set3 d_set2 d_set1 d_set0 d_all_stages d_pump]
+ pin_sample
.model pin_sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the RTL
* Icarus maps vectors MSB first and orders inputs, then outputs, as the module
* declares them, so SET and every output bus are listed from the top bit down.
* ivlng holds one Icarus simulation per ngspice process, and a second logic
* instance in the same netlist crashes ngspice.
* The 300 ps delay stands for a kit flop's clock-to-output time, and it is long
* enough that the reset values sent at time zero land after the first time step.
ASEQ [d_gclk d_clk d_rst_n d_en d_set5 d_set4 d_set3 d_set2 d_set1 d_set0 d_all_stages d_pump]
+ [d_clken4 d_clken3 d_clken2 d_clken1 d_byp4 d_byp3 d_byp2 d_byp1
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_stages2 d_stages1 d_stages0 d_ready d_gate_en]
+ sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+ delay=300p

* Drive the outputs to the supply
AOUT [d_clken4 d_clken3 d_clken2 d_clken1 d_byp4 d_byp3 d_byp2 d_byp1
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_stages2 d_stages1 d_stages0 d_ready d_gate_en]
+ [a_clken4 a_clken3 a_clken2 a_clken1 a_byp4 a_byp3 a_byp2 a_byp1
+ a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_stages2 a_stages1 a_stages0 a_ready a_gate_en]
+ pin_drive
.model pin_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Buffer every output
* Each output leaves through a two-inverter buffer, the drive of a kit buf_2.
XBCLKEN1 a_clken1 CLKEN1 VDD VSS logic_buffer
XBCLKEN2 a_clken2 CLKEN2 VDD VSS logic_buffer
XBCLKEN3 a_clken3 CLKEN3 VDD VSS logic_buffer
XBCLKEN4 a_clken4 CLKEN4 VDD VSS logic_buffer
XBBYP1 a_byp1 BYP1 VDD VSS logic_buffer
XBBYP2 a_byp2 BYP2 VDD VSS logic_buffer
XBBYP3 a_byp3 BYP3 VDD VSS logic_buffer
XBBYP4 a_byp4 BYP4 VDD VSS logic_buffer
XBCODE0 a_code0 CODE0 VDD VSS logic_buffer
XBCODE1 a_code1 CODE1 VDD VSS logic_buffer
XBCODE2 a_code2 CODE2 VDD VSS logic_buffer
XBCODE3 a_code3 CODE3 VDD VSS logic_buffer
XBCODE4 a_code4 CODE4 VDD VSS logic_buffer
XBCODE5 a_code5 CODE5 VDD VSS logic_buffer
XBSTAGES0 a_stages0 STAGES0 VDD VSS logic_buffer
XBSTAGES1 a_stages1 STAGES1 VDD VSS logic_buffer
XBSTAGES2 a_stages2 STAGES2 VDD VSS logic_buffer
XBREADY a_ready READY VDD VSS logic_buffer
XBGATE_EN a_gate_en GATE_EN VDD VSS logic_buffer

.ends logic

* Output buffer
.subckt logic_buffer A X VDD VSS
XP1 middle A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
XN1 middle A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 X middle VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XN2 X middle VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76
.ends logic_buffer
