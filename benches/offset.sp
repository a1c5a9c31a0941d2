* Residual offset after calibration, by input search at the operating clock
.param vdd=1.8 lownoise=0 vos=0
.include $ROOT/benches/harness.spice

vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
vmode mode 0 {lownoise*vdd}

* operation starts
vmark mark 0 pwl(0 0 {tops-0.5*tclk} 0 {tops-0.5*tclk+1p} 1)

* SEARCH RAMPS
* coarse up and down over +-10 mV at 1 mV a cycle, then fine up and down over +-2 mV at 0.1 mV a cycle;
* the ramps are slow enough that each decision sees one input, and running both ways shows any memory
.param t0={tops-0.3*tclk}
vdiff vdiff 0 pwl(0 -10m {t0} -10m {t0+20*tclk} 10m {t0+40*tclk} -10m {t0+41*tclk} -2m
+ {t0+81*tclk} 2m {t0+121*tclk} -2m)

.tran {tclk/19.3} {tops+122*tclk}
.control
set filetype=binary
run
write bench.raw v(clk) v(outp) v(outn) v(valid) v(ready) v(vdiff) v(mark) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc
.end
