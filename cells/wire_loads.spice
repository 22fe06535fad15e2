* Renvra estimated wire loads
*
* Estimates for the wires between blocks. The drawn stage carries its own
* in its extracted netlist.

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
