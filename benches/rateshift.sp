* Offset of one trim code under calibration and under operating conditions
.param trim_code=48 trim_half=1 trim_on_bp=1 lownoise=0
.param tclk={lownoise > 0.5 ? 40n : 5n}
.include $ROOT/circuits/piatrim_core.spice
.include $ROOT/circuits/piatrim_slice.spice
.csparam supply={vdd}
.csparam period={tclk}

* Tighten reltol, because at the default the decisions within about 0.6 mV of the trip
* alternated from numerical error alone (tt, nominal sample).
.option reltol=1e-4

* SUPPLIES
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* CLOCK
* Edge k rises at (k + 0.1) periods. EN for calibration rises a quarter period before
* edge 15 and every sixteenth edge after it, and stays high for exactly one period.
vclk clk 0 pulse(0 {vdd} {0.1*tclk} 50p 50p {tclk/2-50p} {tclk})
venpulse enpulse 0 pulse(0 {vdd} {14.85*tclk} 50p 50p {tclk-50p} {16*tclk})

* CONDITION
* CALIBRATE is 0 for operation and 1 for calibration, set by the control part
vcalibrate calibrate 0 0
bshort short 0 V = {vdd} * v(calibrate)
bshortb shortb 0 V = {vdd} * (1 - v(calibrate))
ben en 0 V = {vdd} - v(calibrate) * ({vdd} - v(enpulse))

* STATIC TRIM
vhigh high 0 {vdd}
vlp lp 0 {lownoise*vdd}
.include $ROOT/benches/trim_code.spice
vhalf half 0 {vdd*trim_half}
vselp selp 0 {vdd*trim_on_bp}
vseln seln 0 {vdd*(1-trim_on_bp)}
vgndp gndp 0 {vdd*(1-trim_on_bp)}
vgndn gndn 0 {vdd*trim_on_bp}

* TEST INPUT
* Decision n of a ramp sees RAMP_START + RAMP_STEP * min(n, 2 RAMP_TURN - n). It counts
* the edges that reach the comparator, RAMP_SPACING periods apart from edge RAMP_FIRST on,
* and the input moves RAMP_LEAD periods ahead of each, while CLK is low.
vramp_start ramp_start 0 0
vramp_step ramp_step 0 0
vramp_turn ramp_turn 0 1e6
vramp_first ramp_first 0 2
vramp_spacing ramp_spacing 0 1
vramp_lead ramp_lead 0 0.3
btest test 0 V = v(ramp_start) + v(ramp_step) * min(max(floor((time/{tclk} - 0.1 - v(ramp_first) + v(ramp_lead)) / v(ramp_spacing)), 0),
+ 2*v(ramp_turn) - max(floor((time/{tclk} - 0.1 - v(ramp_first) + v(ramp_lead)) / v(ramp_spacing)), 0))

* INPUTS THROUGH 1 KOHM
* In operation the test input is the pin differential. In calibration it sits in series
* with GP behind the input gates, where shorting the pins cannot remove it. It is put on
* INP alone, so GP and GN sit at the same levels at the trip in both conditions. Split
* across both pins, a trip of 20 mV would move the common mode by 10 mV between them.
vcm_source cm_source 0 {vdd/2}
rcm cm_source vcm 1k
bpins inp_source cm_source V = v(test) * (1 - v(calibrate))
rinp inp_source inp 1k
rinn cm_source inn 1k

* MACRO
xinput vdd 0 inp inn vcm gp_gate gn short shortb input_short
badded gp gp_gate V = v(test) * v(calibrate)
xslice vdd 0 gp gn clk en lp code5 code4 code3 code2 code1 code0 half
+ selp seln gndp gndn 0 gclk outp outn valid slow piatrim_slice

* OUTPUT LOADS
xload_outp clk outp 0 0 vdd_load vdd_load load_outp sky130_fd_sc_hd__dfxtp_1
xload_outn clk outn 0 0 vdd_load vdd_load load_outn sky130_fd_sc_hd__dfxtp_1
xload_valid clk valid 0 0 vdd_load vdd_load load_valid sky130_fd_sc_hd__dfxtp_1

.control
set filetype=binary
let threshold = supply / 2

* OPERATION, COARSE
* One way up over +-64 mV at 2 mV a cycle. The trip is taken from the first decision that
* reads high, which is enough to centre the fine ramps. Numbers that must outlive a tran
* are kept with set, because let vectors belong to the plot of the last analysis.
set first = 2
set count = 64
set step = 2m
set start = -64m
alter vcalibrate dc = 0
alter vramp_first dc = $first
alter vramp_spacing dc = 1
alter vramp_lead dc = 0.3
alter vramp_turn dc = 1e6
alter vramp_start dc = $start
alter vramp_step dc = $step
let stop = ($first + $count + 0.2) * period
tran 250p $&stop
let read_first = ($first + 1.1) * period - 50p
let read_last = ($first + $count + 0.1) * period - 50p
meas tran coarse_low find v(outp) at = $&read_first
meas tran coarse_high find v(outp) at = $&read_last
if coarse_low > threshold
  echo "rateshift: the coarse ramp starts above the trip point"
  quit 1
end
if coarse_high < threshold
  echo "rateshift: the coarse ramp ends below the trip point"
  quit 1
end
meas tran coarse_flip when v(outp) = $&threshold rise = 1 from = $&read_first
let index = floor(coarse_flip / period - 0.1) - $first
let centre = $start + (index - 0.5) * $step
set centre = $&centre

* OPERATION, FINE
* Up and down over +-4 mV at 0.05 mV a cycle. The window is wide because at ss_cold the
* decisions alternated over a band of 3 to 4 mV about the trip.
set count = 160
set step = 0.05m
let start = $centre - $count * $step / 2
set start = $&start
alter vramp_start dc = $start
alter vramp_step dc = $step
alter vramp_turn dc = $count
let stop = ($first + 2 * $count + 1.2) * period
tran 250p $&stop
write rateshift_op.raw v(clk) v(en) v(outp) v(valid) v(test) v(xslice.xcore.bp) v(xslice.xcore.bn)

* CALIBRATION, MEDIUM
* One vote every 16 cycles with the pins shorted. One way up over +-16 mV about the
* operating trip at 1 mV a decision finds the calibration trip for the fine ramps.
set first = 15
set count = 32
set step = 1m
let start = $centre - $count * $step / 2
set start = $&start
alter vcalibrate dc = 1
alter vramp_first dc = $first
alter vramp_spacing dc = 16
alter vramp_lead dc = 8.3
alter vramp_turn dc = 1e6
alter vramp_start dc = $start
alter vramp_step dc = $step
let stop = ($first + 16 * $count + 0.2) * period
tran 250p $&stop
let read_first = ($first + 16 + 0.1) * period - 50p
let read_last = ($first + 16 * $count + 0.1) * period - 50p
meas tran medium_low find v(outp) at = $&read_first
meas tran medium_high find v(outp) at = $&read_last
if medium_low > threshold
  echo "rateshift: the calibration trip lies more than 16 mV below the coarse operating trip"
  quit 1
end
if medium_high < threshold
  echo "rateshift: the calibration trip lies more than 16 mV above the coarse operating trip"
  quit 1
end
meas tran medium_flip when v(outp) = $&threshold rise = 1 from = $&read_first
let index = floor((medium_flip / period - 0.1 - $first) / 16)
let centre = $start + (index - 0.5) * $step
set centre = $&centre

* CALIBRATION, FINE
* Up and down over +-1.25 mV at 0.1 mV a decision
set count = 25
set step = 0.1m
let start = $centre - $count * $step / 2
set start = $&start
alter vramp_start dc = $start
alter vramp_step dc = $step
alter vramp_turn dc = $count
let stop = ($first + 16 * (2 * $count + 1) + 0.2) * period
tran 250p $&stop
write rateshift_cal.raw v(clk) v(en) v(outp) v(valid) v(test) v(xslice.xcore.bp) v(xslice.xcore.bn)
quit
.endc
.end
