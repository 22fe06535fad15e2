* Renvra estimated wire loads
*
* Estimates for the schematic only. The extracted stage carries its own.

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

* stage bottom plates, flying nodes and wells
* Metal 3 under each 30 pF stack: 29,700 um2 at 12.4 aF/um2 and 730 um of
* edge at 41 aF/um, with the driver's route, about 0.45 pF. The wells are
* estimated from the device list until the stage is extracted: pump p-well
* 70 x 30 um, bypass p-well (at VOUT) 160 x 20 um.
.subckt stage_wires CA CB BA BB RA RB VIN VOUT PWELL VDD VSS
CCA CA VSS 0.45p
CCB CB VSS 0.45p
CBA BA VSS 0.05p
CBB BB VSS 0.05p
CRA RA VSS 0.02p
CRB RB VSS 0.02p
CIN VIN VSS 0.2p
COUT VOUT VSS 0.2p
DPUMP PWELL VDD renvra_pwell_junction area=2100 pj=200
DBYPASS VOUT VDD renvra_pwell_junction area=3200 pj=360
.ends stage_wires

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
