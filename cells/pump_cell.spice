* Renvra pump cell

.subckt pump_cell VIN VOUT CA CB BA BB RA RB PWELL

* output switches, cross-coupled
* The low flying node waits on its output switch between transfers, so these
* carry the delivery for the whole half period. 60 um keeps the stage near
* 0.8 kOhm at tt and 20 MHz.
XMOA A B VOUT PWELL sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=72 ps=72
XMOB B A VOUT PWELL sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=72 ps=72

* input switches, boosted gates, each in a p-well of its own at its flying node
* With the body at the flying node the gate lift beats the threshold at the
* slow corners, where a body VDD below the source left almost no overdrive.
* 28 um holds the drawn stage under 1.2 kOhm at ss_hot with a 0.27 pF boost.
XMIA VIN GA A A sky130_fd_pr__nfet_g5v0d10v5 w=28 l=0.5 ad=14 as=14 pd=36 ps=36
XMIB VIN GB B B sky130_fd_pr__nfet_g5v0d10v5 w=28 l=0.5 ad=14 as=14 pd=36 ps=36

* gate tracking, in the input switch's well
* HA is pulsed above VIN while A rises, so GA follows A up to VIN before the
* boost. With HA back at VIN the switch still pulls GA down with a falling A.
* Its drive then is only VIN - A, and while GA lags, the input switch conducts
* from VIN into the delivering node, so it is wide.
XMXA GA HA A A sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65
XMXB GB HB B B sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65

* reset-pulse nodes, cross-coupled to VIN
XMHA VIN HB HA PWELL sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMHB VIN HA HB PWELL sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* well selector
* The p-well follows the low flying node, which is the lowest node of the
* stage. A delivering node starts below VOUT, and a stage that starts or
* pumps into its closed bypass takes its low node far below its output.
XMWA PWELL B A PWELL sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMWB PWELL A B PWELL sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* flying capacitors, 30 pF as two 60 pF halves
* Stage 1 holds VDD + |VIN| (up to 5.8 V), so no single MIM dielectric may carry it.
XCFA1 FA CA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
XCFA2 A FA sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=33
XCFB1 FB CB sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
XCFB2 B FB sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=33

* boost capacitors, 0.27 pF as two 0.54 pF halves
* 0.27 pF lifts GA about 1.5 V above VIN at ss_cold, past the input switch's
* threshold with its body at the flying node.
XCBA1 SA BA sky130_fd_pr__cap_mim_m3_1 w=9 l=30
XCBA2 GA SA sky130_fd_pr__cap_mim_m3_2 w=9 l=30
XCBB1 SB BB sky130_fd_pr__cap_mim_m3_1 w=9 l=30
XCBB2 GB SB sky130_fd_pr__cap_mim_m3_2 w=9 l=30

* reset-pulse capacitors, 0.36 pF as two 0.72 pF halves
* HA carries about 28 fF of drawn wiring and the 32 um gate of MXA. The
* stack sets HA's lift while A rises and so MXA's drive, which the slow
* corners need to bring GA up with its node.
XCRA1 TA RA sky130_fd_pr__cap_mim_m3_1 w=12 l=30
XCRA2 HA TA sky130_fd_pr__cap_mim_m3_2 w=12 l=30
XCRB1 TB RB sky130_fd_pr__cap_mim_m3_1 w=12 l=30
XCRB2 HB TB sky130_fd_pr__cap_mim_m3_2 w=12 l=30

.ends pump_cell
