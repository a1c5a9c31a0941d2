* Everything behind the input gates: core, clock driver, trim DAC and return path, output latch,
* controller clock gate
.subckt piatrim_slice VDD VSS GP GN CLK EN LP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF
+ SELP SELN GNDP GNDN CLK_ON GCLK OUTP OUTN VALID SLOW
xclock VDD VSS CLK EN CLKC CLKCB clock_driver
xcore VDD VSS GP GN CLKC CLKCB LP VTRIM VRETURN SELP SELN GNDP GNDN OP ON piatrim_core
xdac VDD VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VTRIM trim_dac
xreturn VDD VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VRETURN trim_return
xlatch VDD VSS OP ON OUTP OUTN VALID sr_latch

* controller clock, stopped by the controller after READY
xgate CLK CLK_ON VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1

* clock rate before each enabled edge of the calibration, quiet between votes and after READY
xrate VDD VSS GCLK EN SLOW rate_detect

* ESTIMATED WIRE LOADS
* the clock driver abuts the comparator, about 25 um of metal 2 between them
cwire_clkc CLKC VSS 2f
cwire_clkcb CLKCB VSS 2f
* VTRIM runs about 100 um from the string to the core
cwire_vtrim VTRIM VSS 8f
cwire_vreturn VRETURN VSS 8f
cwire_op OP VSS 2f
cwire_on ON VSS 2f
.ends piatrim_slice
