* Whole macro: added offset, calibration, then 100 alternating decisions
.param vdd=1.8 lownoise=0 vos=20m window_cycles=101.5
.include $ROOT/benches/harness.spice

vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
vmode mode 0 {lownoise*vdd}

* +-2 mV alternating from the start; inputs move while CLK is low
vdiff vdiff 0 pulse(-2m 2m {0.7*tclk} 100p 100p {tclk-100p} {2*tclk})

.tran {tclk/19.3} {tcal+102*tclk} 0 {step_max}
.control
set filetype=binary
stop when v(left) > 0
run
write bench.raw v(clk) v(outp) v(outn) v(valid) v(ready) v(vdiff) v(mark) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc
.end
