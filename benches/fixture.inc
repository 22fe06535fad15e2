* Renvra testbench fixture

* solve with KLU
* KLU factors the whole macro's matrix in half the time of Sparse and gives
* the same figures on the stage bench.
.options klu

* supply with the 50 MHz aggressor, through the bond and package
Vsupply vdd_source 0 sin({vdd} {aggressor} 50meg)
Rsupply vdd_source VDD 0.2

* start with the supply up
* A supply that steps from 0 V at the first time point drives its edge
* through the p-well junctions onto every well and stage output.
.ic v(VDD)={vdd}

* reference from the bench, with its output impedance
Vreference vref_source 0 {vref}
Rreference vref_source VREF 100

* 20 MHz clock with real edges, buffered in the kit
Vclock clock_source 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
Rclock clock_source clock_in 100
XCLOCK1 clock_in 0 0 VDD VDD clock_mid sky130_fd_sc_hd__inv_2
XCLOCK2 clock_mid 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_4

* control pins, each through 1 kOhm
Rrst rst_source RST_N 1k
Ren en_source EN 1k
Rall all_source ALL_STAGES 1k
Rset0 set_source0 SET0 1k
Rset1 set_source1 SET1 1k
Rset2 set_source2 SET2 1k
Rset3 set_source3 SET3 1k
Rset4 set_source4 SET4 1k
Rset5 set_source5 SET5 1k
Rtrim0 trim_source0 TRIM0 1k
Rtrim1 trim_source1 TRIM1 1k
Rtrim2 trim_source2 TRIM2 1k
Rtrim3 trim_source3 TRIM3 1k
Rtrim4 trim_source4 TRIM4 1k
Vtrim0 trim_source0 0 {vdd*(floor(trimcode/1)-2*floor(trimcode/2))}
Vtrim1 trim_source1 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
Vtrim2 trim_source2 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
Vtrim3 trim_source3 0 {vdd*(floor(trimcode/8)-2*floor(trimcode/16))}
Vtrim4 trim_source4 0 {vdd*(floor(trimcode/16)-2*floor(trimcode/32))}

* load: current sink with 220 pF
Iload 0 VOUT {load}
Cload VOUT 0 220p

* status pins see a small digital load
Cstages0 STAGES0 0 5f
Cstages1 STAGES1 0 5f
Cstages2 STAGES2 0 5f
Cready READY 0 5f

XDUT VDD 0 VOUT VREF CLK RST_N EN SET0 SET1 SET2 SET3 SET4 SET5
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ALL_STAGES STAGES0 STAGES1 STAGES2 READY renvra

.include $ROOT/cells/wire_loads.spice
.include $ROOT/cells/renvra.spice
