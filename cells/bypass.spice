* Renvra bypass switch

.subckt bypass VL BYP VDD VSS

* bypass switch
* 150 um keeps the on-resistance under 50 Ohm at 1.62 V, 85 C.
XMN VSS X VL VL sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 ad=75 as=75 pd=160 ps=160

* invert BYP
XIN BYPB BYP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP BYPB BYP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the switch side
* PX stays on for as long as BYP is high, so the cell is bypassed from any
* start. Its current (35 uA at ss_cold, 105 uA at ff_cold) beats N1 with
* margin and holds X within 4 V of VL on the clamp. NX drags X down through
* the cascode when BYP falls.
XPX SX BYPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNX SX BYPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* time the set pulse
* D rises 105 ns (ff_cold) to 185 ns (ss_hot) after BYP falls, more than
* three times as long as X takes to fall to VL. D also starts at 0 V, so a
* start with BYP low gets the pulse too.
XDP D BYP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN D BYP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* drive the latch side
* PY limits the pulse to about half the current of PX, plenty with VL near
* 0 V, where a bypassed stage sits when BYP falls. The hold pair gives
* 0.06 uA to 0.2 uA, the only static current of a pumping stage, which keeps
* N1 on against leakage and ripple on VL.
XPYD PYM D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPY SY BYP PYM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHY1 HY BYP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XHY2 SY BYP HY VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNY SY BYP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascodes, gates at VSS
* They keep SX and SY between VSS and VDD, so the pull-ups can be 1.8 V
* devices. 10 um passes all but 10 % of the pull-up current.
XCX X VSS SX VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XCY Y VSS SY VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* latch in the p-well at VL
* At 4 um length PX still wins at a quarter of its current while Y sits on
* its clamp at ss_cold.
XN1 X Y VL VL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XN2 Y X VL VL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84

* clamps to VL
* 4 um diodes hold 105 uA within 4 V and leak under 20 nA with X at VDD.
XKX1 X X KX1 VL sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XKX2 KX1 KX1 KX2 VL sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XKX3 KX2 KX2 VL VL sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XKY1 Y Y KY1 VL sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XKY2 KY1 KY1 KY2 VL sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XKY3 KY2 KY2 VL VL sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

.ends bypass
