piatrim trim gain through the body of the GP device

.param vcm={vdd/2}
.param period={lownoise ? 40n : 5n}
.csparam supply={vdd}
.csparam period={period}

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VFF VFF 0 {vdd}

* CLOCK AND MODE
VCLK CLK 0 pulse(0 {vdd} 0.5n 50p 50p {period/2 - 50p} {period})
VEN EN 0 {vdd}
VLP LP 0 {lownoise * vdd}

* BODIES
VBP BP 0 0
VBN BN 0 0

* INPUTS
* The input is vcm + OFFSET + STEP * (cycle number), changing in the middle of the reset phase.
VOFFSET OFFSET 0 0
VSTEP STEP 0 0
BINP INPS 0 V = {vcm} + v(OFFSET) + v(STEP) * floor((time + {period/4}) / {period})
VINN INNS 0 {vcm}
RSP INPS GP 1k
RSN INNS GN 1k

* DECISION PATH
XCLK VDD VSS CLK EN CLKC CLKCB clock_driver
XCMP VDD VSS GP GN BP BN CLKC CLKCB LP OP ON comparator
XSR VDD VSS OP ON OUTP OUTN VALID sr_latch

* NEXT STAGE
XFP CLK OUTP 0 0 VFF VFF QP sky130_fd_sc_hd__dfxtp_1
XFN CLK OUTN 0 0 VFF VFF QN sky130_fd_sc_hd__dfxtp_1
XFV CLK VALID 0 0 VFF VFF QV sky130_fd_sc_hd__dfxtp_1

* The trip point is found for BP at 0, 0.15 and 0.3 V with BN at 0, by a coarse staircase in
* 4 mV steps and a fine one in 0.2 mV steps. A decision is read just before the next rising edge.
.control
let half = supply / 2
set index = 0
foreach body 0 0.15 0.3
  alter VBP dc = $body

  * COARSE STAIRCASE
  let cycles = 38
  alter VOFFSET dc = -124m
  alter VSTEP dc = 4m
  let stop = (cycles + 1.2) * period
  tran 50p $&stop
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
  let start = -124m + (first - 0.5) * 4m - 4.2m
  set start = $&start

  * FINE STAIRCASE
  let cycles = 42
  alter VOFFSET dc = $start
  alter VSTEP dc = 0.2m
  let stop = (cycles + 1.2) * period
  tran 50p $&stop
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
  let trip = $start + (first - 0.5) * 0.2m
  set trip$index = $&trip
  let index = $index + 1
  set index = $&index
end

* TRIM GAIN
* Raising BP strengthens the GP side, so the trip point moves down.
let offset_mv = $trip0 * 1000
let eta_015 = ($trip0 - $trip1) / 0.15
let eta = ($trip0 - $trip2) / 0.3
echo "offset_mv = $&offset_mv"
echo "eta_015 = $&eta_015"
echo "eta = $&eta"
quit
.endc

.end
