* Input offset before trim: bodies grounded, controller held off
.param vdd=1.8 lownoise=0
.include $ROOT/circuits/piatrim_core.spice
.include $ROOT/circuits/piatrim_slice.spice
.include $ROOT/benches/tolerance.spice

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

* RAMPS
* A coarse ramp up over +-60 mV at 3 mV a cycle finds the trip, then a fine ramp up and down
* over +-10 mV about it at 1 mV a cycle measures it. The control block sets the levels. The
* fine span is wide because low-noise decisions can wander over about 5 mV below the trip.
.param t0={tops-0.3*tclk}
vcenter center 0 0
vcoarse coarse 0 60m
vfine fine 0 0
vshape_coarse shape_coarse 0 pwl(0 -1 {t0} -1 {t0+40*tclk} 1)
vshape_fine shape_fine 0 pwl(0 -1 {t0} -1 {t0+20*tclk} 1 {t0+40*tclk} -1)
bdiff vdiff 0 v = v(center) + v(coarse) * v(shape_coarse) + v(fine) * v(shape_fine)
vmark mark 0 pwl(0 0 {tops-0.5*tclk} 0 {tops-0.5*tclk+1p} 1)

xinput vdd 0 inp inn vcm gp gn 0 high input_short
xslice vdd 0 gp gn clk high lp 0 0 0 0 0 0 0
+ 0 0 high high 0 gclk outp outn valid slow piatrim_slice

xload_outp clk outp 0 0 vdd_load vdd_load load_outp sky130_fd_sc_hd__dfxtp_1
xload_outn clk outn 0 0 vdd_load vdd_load load_outn sky130_fd_sc_hd__dfxtp_1
xload_valid clk valid 0 0 vdd_load vdd_load load_valid sky130_fd_sc_hd__dfxtp_1

.csparam period={tclk}
.csparam first_edge={tops}
.csparam half={vdd/2}
.control
set filetype=binary
let tstep = period / 19.3

* COARSE RAMP
* The trip lies after the last low decision, so a stray high one below it is passed over.
let tstop = first_edge + 41 * period
tran $&tstep $&tstop
let k = 0
let last_low = -1
let ends_high = 0
while k < 40
  let tread = first_edge + (k + 1) * period - 0.1n
  meas tran level find v(outp) at = $&tread
  let ends_high = 1
  if level < half
    let last_low = k
    let ends_high = 0
  end
  let k = k + 1
end
if last_low < 0
  echo "no low decision in the coarse ramp"
  quit 1
end
if ends_high < 1
  echo "trip point not found in the coarse ramp"
  quit 1
end
let tedge = first_edge + (last_low + 1) * period
meas tran input find v(vdiff) at = $&tedge
let trip = input - 1.5m

* FINE RAMP
alter vcenter dc = $&trip
alter vcoarse dc = 0
alter vfine dc = 10m
let tstop = first_edge + 41 * period
tran $&tstep $&tstop
write bench.raw v(clk) v(outp) v(outn) v(valid) v(vdiff) v(mark)
quit
.endc
.end
