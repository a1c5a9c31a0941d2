* Supply power in operation, controller pins held as after READY, alternating +-2 mV inputs
.param vdd=1.8 lownoise=0
.include $ROOT/benches/after_ready.spice
.include $ROOT/benches/tolerance.spice

* After READY no flip-flop of the controller is clocked and its outputs are static, so the bench
* runs the macro after READY without a calibration, which would cost nine tenths of the run.
.param tclk=5n

* SUPPLIES
* the output loads belong to the next stage and have their own supply
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* CLOCK
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})

* INPUTS THROUGH 1 KOHM
* +-2 mV, moving while CLK is low
vcm_source cm_source 0 {vdd/2}
rcm cm_source vcm 1k
vdiff vdiff 0 pulse(-2m 2m {0.7*tclk} 100p 100p {tclk-100p} {2*tclk})
einp inp_source cm_source vdiff 0 0.5
einn inn_source cm_source vdiff 0 -0.5
rinp inp_source inp 1k
rinn inn_source inn 1k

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
