.subckt rate_detect VDD VSS CLK EN SLOW

* While EN is high the ramp charges in each low phase of CLK and is reset in each high phase, so
* SLOW tells at the enabled edge whether the low phase before it lasted longer than about 7 ns (tt).
* With EN low the ramp is held at VSS and nothing switches, so the detector costs one ramp a vote.
* After READY, EN is high and CLK is stopped low, so the ramp rests at VDD and only leakage flows.

* ENABLE
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* DELAYED CLOCK
* The reset follows CLK by two slow stages, so SLOW still shows the low phase at the rising edge
* that samples it.
XMD1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for delay
XMD1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for delay
XMD2N CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for delay
XMD2P CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for delay

* RAMP
XMC CHARGE CLKD STACK VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small beside the resistor
XMCE STACK ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small beside the resistor
XRC CHARGE RAMP VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ about 37 kOhm, centres the delay between the two low phases
XMR RAMP CLKD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the ramp within 1 ns
XMRE RAMP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the ramp between votes
XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF

* OUTPUT
XMO1N SLOWB RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ threshold near VDD/2
XMO1P SLOWB RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near VDD/2
XMO2N SLOW SLOWB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one buffer input
XMO2P SLOW SLOWB VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives one buffer input

.ends rate_detect
