* Input offset before trim: bodies grounded, controller held off
.param vdd=1.8 lownoise=0
.include $ROOT/circuits/piatrim_core.spice
.include $ROOT/circuits/piatrim_slice.spice

.param tclk={lownoise > 0.5 ? 40n : 5n}
.param tops={4*tclk}

vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})

* STATIC CONTROLS
* both bodies on VSS, gates in operation, every edge reaches the comparator
vhigh high 0 {vdd}
vlp lp 0 {lownoise*vdd}

* INPUTS THROUGH 1 KOHM
vcm_source cm_source 0 {vdd/2}
rcm cm_source vcm 1k
einp inp_source cm_source vdiff 0 0.5
einn inn_source cm_source vdiff 0 -0.5
rinp inp_source inp 1k
rinn inn_source inn 1k

* up and down over +-20 mV at 1 mV a cycle, which is fine enough for a spread of several mV
.param t0={tops-0.3*tclk}
vdiff vdiff 0 pwl(0 -20m {t0} -20m {t0+40*tclk} 20m {t0+80*tclk} -20m)
vmark mark 0 pwl(0 0 {tops-0.5*tclk} 0 {tops-0.5*tclk+1p} 1)

xinput vdd 0 inp inn vcm gp gn 0 high input_short
xslice vdd 0 gp gn clk high lp 0 0 0 0 0 0 0
+ 0 0 high high 0 gclk outp outn valid slow piatrim_slice

xload_outp clk outp 0 0 vdd_load vdd_load load_outp sky130_fd_sc_hd__dfxtp_1
xload_outn clk outn 0 0 vdd_load vdd_load load_outn sky130_fd_sc_hd__dfxtp_1
xload_valid clk valid 0 0 vdd_load vdd_load load_valid sky130_fd_sc_hd__dfxtp_1

.tran {tclk/19.3} {tops+81*tclk}
.control
set filetype=binary
run
write bench.raw v(clk) v(outp) v(outn) v(valid) v(vdiff) v(mark)
quit
.endc
.end
