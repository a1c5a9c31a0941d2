.subckt trim_return VDD VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VRETURN

* The grounded body returns to VSS through this path instead of a bare switch. It has the trim
* DAC's output resistance at the same code (2.4 to 24 kOhm, within 0.7 kOhm at every code and
* corner) and about the DAC's node capacitance, so the junction charge that the input pair kicks
* into both p-wells at every evaluation moves both bodies alike. Behind a bare switch the grounded
* body recovered within a cycle while the trimmed one did not, and at full rate the trimmed body
* sat 5.5 mV higher than at one edge in 16 (ss_cold, code 48), about 0.9 mV at the input.
* Each segment carries no current, so the path draws no power.

* FIXED PART
* the tree's switches and the lower string, less the six bypass switches
XRF VRETURN S5 VSS sky130_fd_pr__res_high_po w=0.69 l=2.94

* BINARY SEGMENTS
* Each segment is one bit's step of the DAC's output resistance (about 320 Ohm a code at tt) plus
* the on-resistance of the switch that shorts it while the bit is low.
XR5 S5 S4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.47
XMB5 S5 CODEB5 S4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 160 Ohm
XR4 S4 S3 VSS sky130_fd_pr__res_high_po w=0.35 l=4.33
XMB4 S4 CODEB4 S3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 S3 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.81
XMB3 S3 CODEB3 S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 S2 S1 VSS sky130_fd_pr__res_high_po w=0.69 l=1.94
XMB2 S2 CODEB2 S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 S1 S0 VSS sky130_fd_pr__res_high_po w=1.41 l=2.27
XMB1 S1 CODEB1 S0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR0 S0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=0.88
XMB0 S0 CODEB0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NODE CAPACITANCE
* stands for the selector tree's junctions on VTRIM; with none the grounded body moved 20 %
* more than the trimmed one
XCR VRETURN VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* COMPLEMENTS
XMN5 CODEB5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 CODEB5 CODE5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 CODEB4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4 CODEB4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 CODEB3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 CODEB3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 CODEB2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 CODEB2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 CODEB1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 CODEB1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN0 CODEB0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP0 CODEB0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_return
