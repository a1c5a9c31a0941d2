piatrim block runs for the real-number model: delay against overdrive, trim gain and DAC tap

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
* The low-noise runs change the pulse to 25 MHz and PERIOD, the period in ns, with it.
VCLK CLK 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
VPERIOD PERIOD 0 5

* CONTROLLER PINS
* Held as after READY: gates in operation and the controller clock stopped. Both bodies are
* grounded until the trim search moves BP onto code 32 of the DAC.
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VLP LP 0 0
VCODE5 CODE5 0 0
VSELP SELP 0 0
VGNDP GNDP 0 {vdd}

* INPUTS
* Cycle k sees vcm + OFFSET + STEP * k + AMP * SIGN, with SIGN = -1 on even and +1 on odd
* cycles. The input changes a quarter period before each rising edge, in the reset phase.
VOFFSET OFFSET 0 0
VSTEP STEP 0 0
VAMP AMP 0 0
BCYCLE CYCLE 0 V = floor((time * 1e9 + v(PERIOD) / 4) / v(PERIOD))
BSIGN SIGN 0 V = 4 * (v(CYCLE) / 2 - floor(v(CYCLE) / 2)) - 1
BINP INPS 0 V = {vcm} + v(OFFSET) + v(STEP) * v(CYCLE) + v(AMP) * v(SIGN)
VINN INNS 0 {vcm}
VCMS CMS 0 {vcm}
RSP INPS INP 1k
RSN INNS INN 1k
RCM CMS VCM 1k

* MACRO WITHOUT ITS CONTROLLER
XINPUT VDD VSS INP INN VCM GP GN LOW HIGH input_short
XSLICE VDD VSS GP GN CLK HIGH LP CODE5 LOW LOW LOW LOW LOW LOW
+ SELP LOW GNDP HIGH LOW GCLK OUTP OUTN VALID SLOW piatrim_slice

* NEXT STAGE
XFP CLK OUTP 0 0 VFF VFF QP sky130_fd_sc_hd__dfxtp_1
XFN CLK OUTN 0 0 VFF VFF QN sky130_fd_sc_hd__dfxtp_1
XFV CLK VALID 0 0 VFF VFF QV sky130_fd_sc_hd__dfxtp_1

* Search 0 finds the trip with both bodies grounded and search 1 with BP on code 32. Each runs
* staircases of finer and finer steps, each starting just below the trip of the one before. A
* decision is read just before the next rising edge, and the first one after power-up is left
* out. Values that outlive a plot are kept in shell variables, because a vector made while a
* transient plot is current dies with that plot.
.control
let half = supply / 2
compose steps values 1m 0.1m 0.02m
* staircase lengths, three entries for each search
compose counts values 18 16 12 12 16 0
set search = 0
while $search < 2

  * START OF EACH SEARCH
  * Search 1 starts 5.5 mV below the trip that a trim gain of 0.16 would give.
  if $search = 0
    set levels = 3
    set start = -8.5m
  else
    alter VGNDP dc = 0
    alter VSELP dc = $&supply
    alter VCODE5 dc = $&supply
    op
    let guess = $trip - 0.16 * v(XSLICE.XCORE.BP) - 5.5m
    set start = $&guess
    set levels = 2
  end

  * STAIRCASES
  set level = 0
  while $level < $levels
    destroy all
    let stair = steps[$level]
    let cycles = counts[3 * $search + $level]
    alter VOFFSET dc = $start
    alter VSTEP dc = $&stair
    let stop = (cycles + 0.9) * 5n
    tran 20p $&stop
    let k = 1
    let first = -1
    while k < cycles
      let tread = 0.4n + (k + 1) * 5n
      meas tran decision find v(OUTP) at = $&tread
      if decision > half
        if first < 0
          let first = k
        end
      end
      let k = k + 1
    end
    if first < 2
      echo "search $search: trip point not in the staircase of $&stair V steps"
      quit 1
    end
    let below = $start + (first - 1) * stair
    let trip = below + stair / 2
    set trip = $&trip
    let next = $level + 1
    set level = $&next
    if $level < $levels
      let start = below - 0.3 * stair - steps[$level]
      set start = $&start
    end
  end

  if $search = 0
    write staircase.raw v(CLK) v(OUTP) v(OUTN) v(VALID) v(INPS) v(INNS) v(XSLICE.XCORE.BP) v(XSLICE.XCORE.BN)
    set trip0 = $trip
  else
    write trim.raw v(CLK) v(OUTP) v(OUTN) v(VALID) v(INPS) v(INNS) v(XSLICE.XCORE.BP) v(XSLICE.XCORE.BN) v(XSLICE.XDAC.VTAP)
  end
  destroy all
  let next = $search + 1
  set search = $&next
end

* BODIES GROUNDED AGAIN
alter VCODE5 dc = 0
alter VSELP dc = 0
alter VGNDP dc = $&supply
alter VOFFSET dc = $trip0
alter VSTEP dc = 0

* FAST-MODE DELAY
* Cycles 1 to 4 alternate between trip - AMP and trip + AMP.
set index = 0
foreach amplitude 0.3m 1m 3m 10m
  alter VAMP dc = $amplitude
  tran 20p 24.5n
  write fast_{$index}.raw v(CLK) v(OUTP) v(OUTN) v(INPS) v(INNS)
  destroy all
  let next = $index + 1
  set index = $&next
end

* LOW-NOISE DELAY
* 25 MHz at the low-noise reltol. Cycles 1 and 2 alternate about the trip of search 0, which was
* found in fast mode.
alter VLP dc = $&supply
alter @VCLK[pulse] = [ 0 $&supply 0.5n 50p 50p 19.95n 40n ]
alter VPERIOD dc = 40
option reltol=1e-4
set index = 0
foreach amplitude 1m 3m 10m
  alter VAMP dc = $amplitude
  tran 50p 100.5n
  write lownoise_{$index}.raw v(CLK) v(OUTP) v(OUTN) v(INPS) v(INNS)
  destroy all
  let next = $index + 1
  set index = $&next
end
quit
.endc

.end
