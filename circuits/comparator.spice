.subckt comparator VDD VSS GP GN BP BN CLKC CLKCB LP OP ON

* INPUT PAIR
* Each side is two 3 um fingers sharing a drain, in its own p-well. Fingers stay at 3 um to keep
* the drain charge kicked into the 0.45 pF body hold node small.
XMP1 DIP GP TAIL BP sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low Vt for overdrive at 0.81 V cold
XMP2 DIP GP TAIL BP sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ second finger, shared drain
XMN1 DIN GN TAIL BN sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low Vt for overdrive at 0.81 V cold
XMN2 DIN GN TAIL BN sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ second finger, shared drain

* FIRST-STAGE TAIL
XMT1 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low-noise tail, long so it sets the current
XMT2 TAIL CLKC FTAIL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast-mode tail, minimum width keeps the window long for noise
XMTS FTAIL LPB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mode switch, wide so the stack is set by XMT2

* RESET
* The tail node is precharged in reset through a follower that stops near VDD - Vt, so every
* evaluation starts from the same state whatever the reset time, with the pair firmly off. A
* precharge to VDD cost 0.25 ns at ss_cold before the pair turned on, and its larger swing
* kicked the p-wells and the gates harder.
XMRP DIP CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ settles DIP within the 2.5 ns reset at ss_cold with margin, and loads CLKC little
XMRN DIN CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ settles DIN within the 2.5 ns reset at ss_cold with margin, and loads CLKC little
XMRT TPRE CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the tail node is small
XMLIM TPRE VDD TAIL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower, TAIL stops about 0.5 V above the pair's cut-off at ss_cold

* LOW-NOISE CAPACITANCE
XMLI LPB LP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static mode inverter
XMLIP LPB LP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static mode inverter
XMSPN DIP LP CAPP VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the low half of the swing
XMSPP DIP LPB CAPP VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the high half of the swing
XMSNN DIN LP CAPN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the low half of the swing
XMSNP DIN LPB CAPN VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the high half of the swing
XMCP VSS CAPP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate cap, inverted over the integration range
XMCN VSS CAPN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate cap, inverted over the integration range

* SECOND STAGE
* CLKCB falls well after CLKC rises (see the clock driver), so the tail turns on only once DIP
* and DIN have dropped. While they are high the release devices would hold OP and ON low
* against it, and that crowbar current was most of the switching energy.
XMLT LT CLKCB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerates in time at ss_cold against the extracted latch loads (1 um gave 2.18 ns)
XMPP OP ON LT VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pull-up
XMPN ON OP LT VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pull-up
XMNP OP ON VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pull-down
XMNN ON OP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pull-down
XMDP OP DIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DIP releases OP; narrow to cut the crowbar current, gain still enough at ss_cold
XMDN ON DIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DIN releases ON; narrow to cut the crowbar current, gain still enough at ss_cold

.ends comparator
