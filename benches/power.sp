* Supply power in operation after calibration, alternating +-2 mV inputs
.param vdd=1.8 lownoise=0 vos=5m window_cycles=50.5

* Without mismatch and added offset the comparator sits exactly on its trip, where a noiseless
* calibration can vote for ever, so a small offset is added.
.include $ROOT/benches/harness.spice

vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
vmode mode 0 {lownoise*vdd}
vdiff vdiff 0 pulse(-2m 2m {0.7*tclk} 100p 100p {tclk-100p} {2*tclk})

.tran {tclk/19.3} {tcal+51*tclk} 0 {step_max}
.control
set filetype=binary
stop when v(left) > 0
run
write bench.raw v(clk) v(outp) v(outn) v(valid) v(ready) v(vdiff) v(mark) i(vsupply)
quit
.endc
.end
