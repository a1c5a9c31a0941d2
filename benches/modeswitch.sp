* Fast calibration and decisions, MODE raised 1 us before CLK slows, low-noise recalibration and decisions
.param vdd=1.8 lownoise=0 vos=20m
.include $ROOT/benches/harness.spice

* TIMING
* the harness's tops is the fast one here; the low-noise window follows the slow clock
.param tfast=5n tslow=40n
.param tmode={tops+30*tfast}
.param tswitch={tmode+1u}
.param tops2={tswitch+290*tslow}

* CLOCK
* 200 MHz until tswitch, then 25 MHz
vclk_fast clk clk_slow pulse(0 {vdd} 0 50p 50p {tfast/2-50p} {tfast} {floor(tswitch/tfast+0.5)})
vclk_slow clk_slow 0 pulse(0 {vdd} {tswitch} 50p 50p {tslow/2-50p} {tslow})

* MODE rises while CLK is still fast
vmode mode 0 pwl(0 0 {tmode} 0 {tmode+50p} {vdd})

* INPUTS
* alternating +-2 mV in both windows
vdiff_base vdiff vdiff_fast -2m
vdiff_fast vdiff_fast vdiff_slow pulse(0 4m {tops-0.3*tfast} 100p 100p {tfast-100p} {2*tfast} 10)
vdiff_slow vdiff_slow 0 pulse(0 4m {tops2-0.3*tslow} 100p 100p {tslow-100p} {2*tslow})

* OPERATING WINDOWS
vmark mark 0 pwl(0 0 {tops-0.5*tfast} 0 {tops-0.5*tfast+1p} 1 {tops+20*tfast} 1 {tops+20*tfast+1p} 0
+ {tops2-0.5*tslow} 0 {tops2-0.5*tslow+1p} 1)

.tran {tfast/19.3} {tops2+20*tslow}
.control
set filetype=binary
run
write bench.raw v(clk) v(outp) v(outn) v(valid) v(ready) v(vdiff) v(mark) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc
.end
