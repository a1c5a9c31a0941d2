* Macro after READY without its controller: the controller is replaced by the levels it holds
* and by the gate loads of its input pins. The deck supplies vdd, vdd_load, clk, inp, inn and vcm.
.include $ROOT/circuits/piatrim_core.spice
.include $ROOT/circuits/piatrim_slice.spice

* CONTROLLER LEVELS AFTER READY
* gates in operation, every edge enabled, the controller's clock gate closed, BP on code 0 without
* the half step, so the nominal comparator trips at 0 mV and every decision flips the latch
vhigh high 0 {vdd}
vlow low 0 0
vready ready 0 {vdd}

* CONTROLLER INPUT PINS
* the same kit buffers that load these nets in the controller's co-simulation wrapper
xpin_gclk gclk 0 0 vdd vdd pin_gclk sky130_fd_sc_hd__buf_1
xpin_outp outp 0 0 vdd vdd pin_outp sky130_fd_sc_hd__buf_1
xpin_valid valid 0 0 vdd vdd pin_valid sky130_fd_sc_hd__buf_1
xpin_slow slow 0 0 vdd vdd pin_slow sky130_fd_sc_hd__buf_1

* MACRO WITHOUT ITS CONTROLLER
xinput vdd 0 inp inn vcm gp gn low high input_short
xslice vdd 0 gp gn clk high low low low low low low low low
+ high low low high low gclk outp outn valid slow piatrim_slice

* OUTPUT LOADS
xload_outp clk outp 0 0 vdd_load vdd_load load_outp sky130_fd_sc_hd__dfxtp_1
xload_outn clk outn 0 0 vdd_load vdd_load load_outn sky130_fd_sc_hd__dfxtp_1
xload_valid clk valid 0 0 vdd_load vdd_load load_valid sky130_fd_sc_hd__dfxtp_1
xload_ready clk ready 0 0 vdd_load vdd_load load_ready sky130_fd_sc_hd__dfxtp_1

