* Fast calibration and decisions, MODE raised 1 us before CLK slows, low-noise recalibration and decisions
.param vdd=1.8 lownoise=0 vos=20m window_cycles=0
.include $ROOT/benches/harness.spice

* TOLERANCE
* The fast half runs at the fast-mode reltol (3e-4, benches/tolerance.spice) and the low-noise
* half at the low-noise one (1e-4): the run stops 2 fast cycles before MODE rises, sets the
* low-noise reltol, and resumes, so the mode change, the low-noise recalibration and its decisions
* all run at 1e-4.

* TIMING
* MODE rises in a low phase 30 cycles after the longest fast calibration at tt
.param tfast=5n tslow=40n
.param tmode={4u+30.7*tfast}
.param tswitch={tmode+1u}
.param tcal_slow=18u
.csparam t_lownoise_tol={tmode-2*tfast}
.csparam reltol_after_mode={tolerance*reltol_lownoise}

* CLOCK
* 200 MHz until tswitch, then 25 MHz
vclk_fast clk clk_slow pulse(0 {vdd} 0 50p 50p {tfast/2-50p} {tfast} {floor(tswitch/tfast+0.5)})
vclk_slow clk_slow 0 pulse(0 {vdd} {tswitch} 50p 50p {tslow/2-50p} {tslow})

* MODE rises while CLK is still fast
vmode mode 0 pwl(0 0 {tmode} 0 {tmode+50p} {vdd})

* INPUTS
* alternating +-2 mV at each rate, moving while CLK is low
vdiff_base vdiff vdiff_fast -2m
vdiff_fast vdiff_fast vdiff_slow pulse(0 4m {0.7*tfast} 100p 100p {tfast-100p} {2*tfast}
+ {floor(tswitch/(2*tfast))-1})
vdiff_slow vdiff_slow 0 pulse(0 4m {tswitch+0.7*tslow} 100p 100p {tslow-100p} {2*tslow})

* LOW-NOISE OPERATION
* counts like the harness's timer, but only while MODE is high, so the run ends 20 slow cycles
* after the second READY; the harness's own end of run (window_cycles) is not used here
blownoise_since 0 lownoise_since i = (v(ready) > {vdd/2}) * (v(mode) > {vdd/2})
clownoise_since lownoise_since 0 1u
rlownoise_since lownoise_since 0 1T
bleft_lownoise left_lownoise 0 v = v(lownoise_since) - {20.5*tslow/1u}

.tran {tfast/19.3} {tswitch+tcal_slow+21*tslow} 0 {tfast/4.83}
.control
set filetype=binary
stop when time > $&t_lownoise_tol
run
option reltol=$&reltol_after_mode
delete all
stop when v(left_lownoise) > 0
resume
write bench.raw v(clk) v(outp) v(outn) v(valid) v(ready) v(vdiff) v(mark) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc
.end
