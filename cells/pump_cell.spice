* Renvra pump cell

.subckt pump_cell VIN VOUT CA CB BA BB RA RB PWELL

* output switches, cross-coupled
* The low flying node waits on its output switch between transfers, so these
* carry the delivery for the whole half period. 60 um keeps the stage near
* 750 Ohm at tt and 20 MHz.
XMOA A B VOUT PWELL sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=72 ps=72
XMOB B A VOUT PWELL sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=72 ps=72

* input switches, boosted gates
* Each sits in a p-well of its own at its source, the flying node, which
* stays at or below VIN, so the switch has no body effect. 40 um gives the
* drawn stage 885 Ohm at ss_hot and 858 Ohm at ss_cold. A wider switch needs
* a larger boost capacitor, and that charge is lost on every transfer.
XMIA VIN GA A A sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=52 ps=52
XMIB VIN GB B B sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=52 ps=52

* gate tracking
* HA is pulsed above VIN while A rises, so GA follows A up to VIN before the
* boost. With HA back at VIN the switch still pulls GA down with a falling A.
* Its drive then is only VIN - A, and while GA lags, the input switch conducts
* from VIN into the delivering node. It shares the input switch's p-well. On
* the drawn stage at ss_hot, 32 um loses 3.2 % of VDD at no load.
XMXA GA HA A A sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65
XMXB GB HB B B sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65

* reset-pulse nodes, cross-coupled to VIN, in one p-well at VIN
XMHA VIN HB HA VIN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMHB VIN HA HB VIN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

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

* boost capacitors, 0.36 pF as two 0.72 pF halves
* With the earlier 8 um gate-tracking switch, 0.24 pF gave the drawn stage
* 1772 Ohm at ss_hot, and 0.54 pF a shallower output than 0.36 pF, because
* GA then carries more charge for that switch to pull down.
XCBA1 SA BA sky130_fd_pr__cap_mim_m3_1 w=12 l=30
XCBA2 GA SA sky130_fd_pr__cap_mim_m3_2 w=12 l=30
XCBB1 SB BB sky130_fd_pr__cap_mim_m3_1 w=12 l=30
XCBB2 GB SB sky130_fd_pr__cap_mim_m3_2 w=12 l=30

* reset-pulse capacitors, 0.36 pF as two 0.72 pF halves
* HA carries about 28 fF of drawn wiring and the 32 um gate of MXA. The
* stack sets HA's lift while A rises and so MXA's drive; 0.36 pF against
* 0.24 pF moved the extracted stage from -1.01 V to -1.07 V at 300 uA, ss_cold.
XCRA1 TA RA sky130_fd_pr__cap_mim_m3_1 w=12 l=30
XCRA2 HA TA sky130_fd_pr__cap_mim_m3_2 w=12 l=30
XCRB1 TB RB sky130_fd_pr__cap_mim_m3_1 w=12 l=30
XCRB2 HB TB sky130_fd_pr__cap_mim_m3_2 w=12 l=30

.ends pump_cell
