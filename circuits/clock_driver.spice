.subckt clock_driver VDD VSS CLK EN CLKC CLKCB

* GATE
XMNA GATED CLK MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ series pair, twice the inverter width
XMNB MID EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ series pair, twice the inverter width
XMPA GATED CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ GATED only drives the two stages below
XMPB GATED EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ EN is static while CLK toggles

* CLKC
XMNC CLKC GATED VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ falling edge only ends the evaluation
XMPC CLKC GATED VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rising edge starts the evaluation, about 12 fF of load

* LATE EDGE
* LATE rises through a long pull-up some 0.3 ns after CLK at tt, which holds off the fall of CLKCB
* until the first stage has started to discharge (CLKCB falls 0.42 ns after CLK at tt, DIP passes
* mid-supply at 0.78 ns, extracted core), so the release devices and the latch tail conduct
* together for less time. At ss_cold the latch tail must be on before DIP and DIN leave VDD, or the
* second stage follows the coupling of DIP and DIN rather than their difference: in the circuits
* of the first review L = 1 um came 0.1 ns late and decisions inverted for inputs under 50 mV. On the
* compact layout with the tail follower, L = 1 um keeps the delay at 1.84 ns and the six
* fast-mode offset samples at ss_cold calibrate within 0.61 mV. LATE falls through one minimum
* NMOS, so CLKCB rises with CLKC falling and needs no input from CLKC.
XMNX LATE GATED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, fast falling edge
XMPX LATE GATED VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the delay of the falling CLKCB against the extracted first stage; 0.7 um cost 6 uW of crowbar at tt, 1.3 um 0.26 ns at ss_cold

* CLKCB
XMNJ CLKCB LATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the latch tail gate is the only load
XMPJ CLKCB LATE VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ turns the latch tail off quickly at the start of reset

* WIRE LOADS
CWC CLKC VSS 3f
CWCB CLKCB VSS 2f

.ends clock_driver
