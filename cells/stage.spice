* Renvra pump stage

.subckt stage VIN VOUT CA CB BA BB RA RB PWELL BYP VDD VSS
XPUMP VIN VOUT CA CB BA BB RA RB PWELL pump_cell
XBYPASS VOUT BYP VDD VSS bypass
.ends stage
