* Residual offset after calibration, by input search at the operating clock
.param vdd=1.8 lownoise=0 vos=0 window_cycles=122
.include $ROOT/benches/harness.spice

vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
vmode mode 0 {lownoise*vdd}

* SEARCH RAMPS
* coarse up and down over +-10 mV at 1 mV a cycle, then fine up and down over +-2 mV at 0.1 mV a
* cycle, in cycles after READY; the ramps are slow enough that each decision sees one input, and
* running both ways shows any memory
.param c={cycle_us}
bdiff vdiff 0 v = pwl(v(since), -1, -10m, {0.5*c}, -10m, {20.5*c}, 10m, {40.5*c}, -10m,
+ {41.5*c}, -2m, {81.5*c}, 2m, {121.5*c}, -2m, 1000, -2m)

.tran {tclk/19.3} {tcal+123*tclk} 0 {tolerance*step_max}
.control
set filetype=binary
stop when v(left) > 0
run
write bench.raw v(clk) v(outp) v(outn) v(valid) v(ready) v(vdiff) v(mark) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc
.end
