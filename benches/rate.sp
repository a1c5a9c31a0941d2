Clock-rate detector behind the controller's clock gate, 200 MHz then 25 MHz

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0
VHIGH HIGH 0 {vdd}

* CLOCK
* 40 cycles at 200 MHz, then 25 MHz from 200 ns
VFAST CLK CLKS pulse(0 {vdd} 0 50p 50p 2.45n 5n 40)
VSLOW CLKS 0 pulse(0 {vdd} 200n 50p 50p 19.95n 40n)

* DETECTOR
* EN held high, as after READY or in every cycle of a vote
XGATE CLK HIGH VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
XRATE VDD VSS GCLK HIGH SLOW rate_detect
XLOAD SLOW VSS VSS VDD VDD SLOWBUF sky130_fd_sc_hd__buf_1

.tran 0.1n 400n

* FIGURES
* delay from the fall of GCLK into a long low phase to the rise of SLOW
.meas tran gclk_fall when v(GCLK)={vdd/2} fall=1 td=300n
.meas tran slow_rise when v(SLOW)={vdd/2} rise=1 td=300n
.meas tran delay_ns param='(slow_rise-gclk_fall)*1e9'
* SLOW must fall only after the rising edge that reads it
.meas tran gclk_rise when v(GCLK)={vdd/2} rise=1 td=330n
.meas tran slow_fall when v(SLOW)={vdd/2} fall=1 td=330n
.meas tran hold_ns param='(slow_fall-gclk_rise)*1e9'
* lowest SLOWB, relative to VDD, over the last 30 fast cycles
.meas tran fast_slowb_v min v(XRATE.SLOWB) from=50n to=199n
.meas tran fast_slowb_frac param='fast_slowb_v/vdd'

.end
