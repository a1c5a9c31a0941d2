piatrim VALID timing against OUTP, 200 MHz

.include $ROOT/circuits/input_short.spice
.include $ROOT/circuits/piatrim_slice.spice
.include $ROOT/circuits/piatrim_core.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/side_select.spice
.include $ROOT/circuits/clock_driver.spice
.include $ROOT/circuits/sr_latch.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/trim_return.spice
.include $ROOT/circuits/rate_detect.spice

.param vcm={vdd/2}
.csparam supply={vdd}

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
* The output flip-flops belong to the next stage and draw from their own supply.
VFF VFF 0 {vdd}

* CLOCK
VCLK CLK 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)

* CONTROLLER PINS
* Held as after READY: gates in operation, both bodies grounded, code 0 and the
* controller clock stopped.
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VLP LP 0 0

* INPUTS
* The input is vcm + OFFSET + STEP * (cycle number) + AMP * ALT. The staircase and the
* alternation change in the middle of the reset phase, and the control block sets the levels.
VOFFSET OFFSET 0 0
VSTEP STEP 0 0
VAMP AMP 0 0
VALT ALT 0 pulse(-1 1 3.75n 10p 10p 4.99n 10n)
BINP INPS 0 V = {vcm} + v(OFFSET) + v(STEP) * floor((time + 1.25n) / 5n) + v(AMP) * v(ALT)
VINN INNS 0 {vcm}
VCMS CMS 0 {vcm}
RSP INPS INP 1k
RSN INNS INN 1k
RCM CMS VCM 1k

* MACRO WITHOUT ITS CONTROLLER
XINPUT VDD VSS INP INN VCM GP GN LOW HIGH input_short
XSLICE VDD VSS GP GN CLK HIGH LP LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW HIGH HIGH LOW GCLK OUTP OUTN VALID SLOW piatrim_slice

* NEXT STAGE
XFP CLK OUTP 0 0 VFF VFF QP sky130_fd_sc_hd__dfxtp_1
XFN CLK OUTN 0 0 VFF VFF QN sky130_fd_sc_hd__dfxtp_1
XFV CLK VALID 0 0 VFF VFF QV sky130_fd_sc_hd__dfxtp_1

.control
let period = 5n
let half = supply / 2

* COARSE STAIRCASE
* Cycle k sees offset + k * step. A decision is read just before the next rising edge.
let cycles = 60
alter VOFFSET dc = -30m
alter VSTEP dc = 1m
tran 20p 306n
let k = 1
let first = -1
while k < cycles
  let tread = 0.5n + (k + 1) * period - 0.1n
  meas tran level find v(OUTP) at = $&tread
  if level > half
    if first < 0
      let first = k
    end
  end
  let k = k + 1
end
if first < 0
  echo "trip point not found in the coarse staircase"
  quit 1
end
let start = -30m + (first - 0.5) * 1m - 1.5m
set start = $&start

* FINE STAIRCASE
let cycles = 30
alter VOFFSET dc = $start
alter VSTEP dc = 0.1m
tran 20p 156n
write staircase.raw v(CLK) v(OUTP) v(OUTN) v(VALID) v(INPS) v(INNS)
let k = 1
let first = -1
while k < cycles
  let tread = 0.5n + (k + 1) * period - 0.1n
  meas tran level find v(OUTP) at = $&tread
  if level > half
    if first < 0
      let first = k
    end
  end
  let k = k + 1
end
if first < 0
  echo "trip point not found in the fine staircase"
  quit 1
end
let trip = $start + (first - 0.5) * 0.1m
set trip = $&trip

* ALTERNATING DECISIONS
* Cycles 2 to 17 alternate between trip + 1 mV and trip - 1 mV, first with LP low and then
* with LP high, where a decision may outlast the clock phase and must then raise no VALID.
alter VOFFSET dc = $trip
alter VSTEP dc = 0
alter VAMP dc = 1m
tran 20p 91n
write alternate.raw v(CLK) v(OUTP) v(OUTN) v(VALID) v(INPS) v(INNS) v(XSLICE.OP) v(XSLICE.ON)
alter VLP dc = $&supply
tran 20p 91n
write lownoise.raw v(CLK) v(OUTP) v(OUTN) v(VALID) v(INPS) v(INNS) v(XSLICE.OP) v(XSLICE.ON)
quit
.endc

.end
