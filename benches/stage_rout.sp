Renvra pump stage output resistance at 20 MHz

* One stage from VSS to VOUT, every half period a transfer. PUMPD follows
* CMPCLK through a kit buffer, so the clock generator fires in every half.
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 0.2
Vclock clock_source 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
Rclock clock_source clock_in 100
XCLOCK1 clock_in 0 0 VDD VDD clock_mid sky130_fd_sc_hd__inv_2
XCLOCK2 clock_mid 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_4
XPUMP CMPCLK 0 0 VDD VDD PUMPD sky130_fd_sc_hd__buf_2
Ren1 VDD CLKEN1 1k
Ren2 CLKEN2 0 1k
Ren3 CLKEN3 0 1k
Ren4 CLKEN4 0 1k
Rgate GATE_EN 0 1k

XCLOCKGEN CLK PUMPD CLKEN1 CLKEN2 CLKEN3 CLKEN4 GATE_EN CMPCLK GCLK
+ CA1 CB1 BA1 BB1 RA1 RB1 CA2 CB2 BA2 BB2 RA2 RB2
+ CA3 CB3 BA3 BB3 RA3 RB3 CA4 CB4 BA4 BB4 RA4 RB4 VDD 0 clockgen
XSTAGE 0 VOUT CA1 CB1 BA1 BB1 RA1 RB1 PWELL 0 VDD 0 stage
XWELLS PWELL VOUT VDD stage_wells
.include $ROOT/cells/clockgen.spice
.include $ROOT/cells/wire_loads.spice

* load steps from 100 uA to 300 uA at 2 us, on the next stage's storage
Iload 0 VOUT pwl(0 100u 2u 100u 2.01u 300u)
XCOUT VOUT 0 VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 w=50 l=10 m=40 ad=25 as=25 pd=51 ps=51

.ic v(VOUT)=-1.6 v(xstage.xpump.a)=-1.6 v(xstage.xpump.b)=-1.6 v(xstage.xpump.fa)=-0.8 v(xstage.xpump.fb)=-0.8
.ic v(xstage.xpump.ga)=-1.6 v(xstage.xpump.gb)=-1.6 v(PWELL)=-1.6 v(xstage.xbypass.x)=-1.6 v(xstage.xbypass.y)={vdd}
.options klu
.tran 0.2n 4u uic

.meas tran v_light avg v(VOUT) from=1.4u to=2u
.meas tran v_heavy avg v(VOUT) from=3.4u to=4u
.meas tran i_heavy avg i(Vsupply) from=3.4u to=4u
.meas tran rout_ohm param='(v_heavy - v_light)/200e-6'
.meas tran alpha_pct param='100*(1 - (-v_light + 100e-6*rout_ohm)/vdd)'
* overhead per transfer: supply power beyond VDD times the load, 40 M transfers a second
.meas tran energy_pj param='1e12*(-i_heavy*vdd - vdd*300e-6)/40e6'
.end
