.subckt sr_latch VDD VSS OP ON OUTP OUTN VALID

* INPUT INVERTERS
* Each comparator output sees exactly the same gates whatever the latch holds. OPH and ONH
* both set the latch and mark a side as high for VALID.
XMNIP OPH OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on the comparator latch
XMPIP OPH OP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only the falling edge sets
XMNIN ONH ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the OP side
XMPIN ONH ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the OP side

* LATCH
* NAND form of the SR latch, so the inverted inputs set and reset it directly.
XMNP1 OUTP OPH XP VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ reset edge, paired with the set edge of OUTN
XMNP2 XP OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, OUTN is already low before OUTP must fall
XMPP1 OUTP OPH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set edge, inside the 0.2 ns budget at ss_cold
XMPP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only
XMNN1 OUTN ONH XN VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ reset edge, paired with the set edge of OUTP
XMNN2 XN OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, OUTP is already low before OUTN must fall
XMPN1 OUTN ONH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set edge, inside the 0.2 ns budget at ss_cold
XMPN2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only

* DECISION TERMS
* SETP = OP high, ON low and OUTN already low. The ON input has a strong pull-down and a weak
* stack above it, so it reads ON as low only near ground.
XMS1 S1 ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VALID has the whole evaluation phase to rise
XMS2 S1 OUTN S2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VALID has the whole evaluation phase to rise
XMS3 S2 OPH SETP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VALID has the whole evaluation phase to rise
XMS4 SETP ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the stack above it, so ON reads low only near ground
XMS5 SETP OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMS6 SETP OPH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears VALID in reset
XMR1 R1 OP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VALID has the whole evaluation phase to rise
XMR2 R1 OUTP R2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VALID has the whole evaluation phase to rise
XMR3 R2 ONH SETN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VALID has the whole evaluation phase to rise
XMR4 SETN OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the stack above it, so OP reads low only near ground
XMR5 SETN OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror
XMR6 SETN ONH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror

* VALID
XMV1 V1 SETP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR of the two terms
XMV2 V1 SETN VALIDB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR of the two terms
XMV3 VALIDB SETP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR of the two terms
XMV4 VALIDB SETN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR of the two terms
XMV5 VALID VALIDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one flip-flop input
XMV6 VALID VALIDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one flip-flop input

* WIRE LOADS
CWOUTP OUTP VSS 2f
CWOUTN OUTN VSS 2f
CWVALID VALID VSS 2f

.ends sr_latch
