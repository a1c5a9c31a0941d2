* Supply power in operation after calibration, alternating +-2 mV inputs
.param vdd=1.8 lownoise=0 vos=0
.include $ROOT/benches/harness.spice

vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
vmode mode 0 {lownoise*vdd}

* operation starts
vmark mark 0 pwl(0 0 {tops-0.5*tclk} 0 {tops-0.5*tclk+1p} 1)
vdiff vdiff 0 pulse(-2m 2m {tops-0.3*tclk} 100p 100p {tclk-100p} {2*tclk})

.tran {tclk/19.3} {tops+50*tclk}
.control
set filetype=binary
run
write bench.raw v(clk) v(outp) v(outn) v(valid) v(ready) v(vdiff) v(mark) i(vsupply)
quit
.endc
.end
