* Supply power in operation, controller pins held as after READY, alternating +-2 mV inputs
.param vdd=1.8 lownoise=0
.include $ROOT/circuits/piatrim_core.spice
.include $ROOT/circuits/piatrim_slice.spice
.include $ROOT/benches/tolerance.spice

* After READY no flip-flop of the controller is clocked and its outputs are static, so the
* controller is replaced by the levels it holds and by the gate loads of its input pins, which
* the decisions switch. A calibration would cost nine tenths of the run and no power figure.
.param tclk=5n

* SUPPLIES
* the output loads belong to the next stage and have their own supply
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* CLOCK
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})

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

* INPUTS THROUGH 1 KOHM
* +-2 mV, moving while CLK is low
vcm_source cm_source 0 {vdd/2}
rcm cm_source vcm 1k
vdiff vdiff 0 pulse(-2m 2m {0.7*tclk} 100p 100p {tclk-100p} {2*tclk})
einp inp_source cm_source vdiff 0 0.5
einn inn_source cm_source vdiff 0 -0.5
rinp inp_source inp 1k
rinn inn_source inn 1k

* MACRO WITHOUT ITS CONTROLLER
xinput vdd 0 inp inn vcm gp gn low high input_short
xslice vdd 0 gp gn clk high low low low low low low low low
+ high low low high low gclk outp outn valid slow piatrim_slice

* OUTPUT LOADS
xload_outp clk outp 0 0 vdd_load vdd_load load_outp sky130_fd_sc_hd__dfxtp_1
xload_outn clk outn 0 0 vdd_load vdd_load load_outn sky130_fd_sc_hd__dfxtp_1
xload_valid clk valid 0 0 vdd_load vdd_load load_valid sky130_fd_sc_hd__dfxtp_1
xload_ready clk ready 0 0 vdd_load vdd_load load_ready sky130_fd_sc_hd__dfxtp_1

* WINDOW
* 10 cycles to settle the trim node and the latch, then 41 edges for the last 40 whole cycles
vmark mark 0 pwl(0 0 {10*tclk-0.5*tclk} 0 {10*tclk-0.5*tclk+1p} 1)

.tran {tclk/19.3} {51.3*tclk} 0 {tclk/4.83}
.control
set filetype=binary
run
write bench.raw v(clk) v(outp) v(outn) v(valid) v(ready) v(vdiff) v(mark) i(vsupply)
quit
.endc
.end
