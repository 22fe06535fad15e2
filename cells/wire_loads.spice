* Renvra estimated wire loads
*
* Estimates for the wires between blocks, and the junctions of the isolated
* p-wells. The drawn stage carries its own wiring in its extracted netlist.

* isolated p-well to deep n-well junction
* The kit's pw2dn diode carried 200 uA in reverse in the first cut's pump
* transient (design notes), so these junctions use its capacitance and
* saturation terms in a plain diode without breakdown. Area in um2,
* perimeter in um.
.model renvra_pwell_junction d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tref=30

* the same junction without its capacitance, for the drawn stage
.model renvra_pwell_forward d level=3 tlevc=1 cj=0 cjsw=0
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tref=30

* stage wells
* The three pump p-wells at PWELL together and the bypass p-well at the
* stage output, with areas and edges read from the drawn stage (deep n-well
* less n-well). The input switches' p-wells at A and B get no diode here,
* because those nodes stay below VDD. Their junction capacitance is in the
* extracted stage.
.subckt stage_wells PWELL VOUT VDD
DPUMP PWELL VDD renvra_pwell_forward area=1835 pj=326
DBYPASS VOUT VDD renvra_pwell_forward area=1852 pj=264
.ends stage_wells

* storage capacitor wells
* C_OUT is 100,000 um2 of gate in one p-well of about 332 x 332 um, and each
* node capacitor 20,000 um2 in a well of about 150 x 150 um.
.subckt storage_wells VOUT VL2 VL3 VL4 VDD
DOUT VOUT VDD renvra_pwell_junction area=110000 pj=1330
DVL2 VL2 VDD renvra_pwell_junction area=22500 pj=600
DVL3 VL3 VDD renvra_pwell_junction area=22500 pj=600
DVL4 VL4 VDD renvra_pwell_junction area=22500 pj=600
.ends storage_wells

* long control wires to the stages
.subckt control_wires CLKEN1 CLKEN2 CLKEN3 CLKEN4 BYP1 BYP2 BYP3 BYP4 CMPCLK TAP VT VSS
C1 CLKEN1 VSS 20f
C2 CLKEN2 VSS 20f
C3 CLKEN3 VSS 20f
C4 CLKEN4 VSS 20f
C5 BYP1 VSS 30f
C6 BYP2 VSS 30f
C7 BYP3 VSS 30f
C8 BYP4 VSS 30f
C9 CMPCLK VSS 10f
C10 TAP VSS 5f
C11 VT VSS 5f
.ends control_wires
