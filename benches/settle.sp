trim node settling through the string and the hold switch during two searches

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

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0

* CODE SOURCES
* The first search ends at 47 and the second at 63, each with the HALF raise.
* Bit 4 landing on 48 is the slowest step, ahead of the MSB, because the string
* resistance there is high for a 16 LSB step.
VCODE5 CODE5_SRC 0 pwl(0n 0 200n 0 200.05n {vdd} 760n {vdd} 760.05n 0 1000n 0 1000.05n {vdd})
VCODE4 CODE4_SRC 0 pwl(0n 0 280n 0 280.05n {vdd} 360n {vdd} 360.05n 0 1080n 0 1080.05n {vdd})
VCODE3 CODE3_SRC 0 pwl(0n 0 360n 0 360.05n {vdd} 760n {vdd} 760.05n 0 1160n 0 1160.05n {vdd})
VCODE2 CODE2_SRC 0 pwl(0n 0 440n 0 440.05n {vdd} 760n {vdd} 760.05n 0 1240n 0 1240.05n {vdd})
VCODE1 CODE1_SRC 0 pwl(0n 0 520n 0 520.05n {vdd} 760n {vdd} 760.05n 0 1320n 0 1320.05n {vdd})
VCODE0 CODE0_SRC 0 pwl(0n 0 600n 0 600.05n {vdd} 760n {vdd} 760.05n 0 1400n 0 1400.05n {vdd})
VHALF HALF_SRC 0 pwl(0n 0 680n 0 680.05n {vdd} 760n {vdd} 760.05n 0 1480n 0 1480.05n {vdd})

* SIDE SOURCES
* Both bodies are grounded at the start of each search, then BP is trimmed.
VGNDP GNDP_SRC 0 pwl(0n {vdd} 100n {vdd} 100.05n 0 770n 0 770.05n {vdd} 900n {vdd} 900.05n 0)
VSELP SELP_SRC 0 pwl(0n 0 110n 0 110.05n {vdd} 760n {vdd} 760.05n 0 910n 0 910.05n {vdd})
VGNDN GNDN_SRC 0 {vdd}
VSELN SELN_SRC 0 0

* DRIVERS
XBCODE5 CODE5_SRC VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
XBCODE4 CODE4_SRC VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XBCODE3 CODE3_SRC VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XBCODE2 CODE2_SRC VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XBCODE1 CODE1_SRC VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XBCODE0 CODE0_SRC VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBHALF HALF_SRC VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2
XBGNDP GNDP_SRC VSS VSS VDD VDD GNDP sky130_fd_sc_hd__buf_2
XBSELP SELP_SRC VSS VSS VDD VDD SELP sky130_fd_sc_hd__buf_2
XBGNDN GNDN_SRC VSS VSS VDD VDD GNDN sky130_fd_sc_hd__buf_2
XBSELN SELN_SRC VSS VSS VDD VDD SELN sky130_fd_sc_hd__buf_2

* VOTES
* The comparator is clocked once at each vote, so the body carries the kickback of every
* earlier vote. CLK carries only those edges and EN stays high, which gives the comparator
* the clock that EN passes in calibration at a sixteenth of the time points.
VCLK CLK 0 pulse(0 {vdd} 275n 50p 50p 2.45n 80n)

* INPUTS SHORTED TO VCM THROUGH 1 KOHM
VCMS CMS 0 {vdd/2}
RINP CMS INP 1k
RINN CMS INN 1k
RCM CMS VCM 1k

* MACRO WITHOUT ITS CONTROLLER
* The slice holds the string, the switches, the hold capacitors, the well junctions
* and the comparator. The controller clock is held off because it does not reach the trim path.
XINPUT VDD VSS INP INN VCM GP GN HIGH LOW input_short
XSLICE VDD VSS GP GN CLK HIGH LOW CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF
+ SELP SELN GNDP GNDN LOW GCLK OUTP OUTN VALID SLOW piatrim_slice

* NEXT STAGE
VFF VFF 0 {vdd}
XFP CLK OUTP 0 0 VFF VFF QP sky130_fd_sc_hd__dfxtp_1
XFN CLK OUTN 0 0 VFF VFF QN sky130_fd_sc_hd__dfxtp_1
XFV CLK VALID 0 0 VFF VFF QV sky130_fd_sc_hd__dfxtp_1

* REFERENCE
* An unloaded copy takes each code just after the previous vote, so every vote
* is compared with a level that has had a whole step to settle.
VRCODE5 RCODE5 0 pwl(0n {vdd})
VRCODE4 RCODE4 0 pwl(0n 0 276n 0 276.05n {vdd} 356n {vdd} 356.05n 0 1076n 0 1076.05n {vdd})
VRCODE3 RCODE3 0 pwl(0n 0 356n 0 356.05n {vdd} 770n {vdd} 770.05n 0 1156n 0 1156.05n {vdd})
VRCODE2 RCODE2 0 pwl(0n 0 436n 0 436.05n {vdd} 770n {vdd} 770.05n 0 1236n 0 1236.05n {vdd})
VRCODE1 RCODE1 0 pwl(0n 0 516n 0 516.05n {vdd} 770n {vdd} 770.05n 0 1316n 0 1316.05n {vdd})
VRCODE0 RCODE0 0 pwl(0n 0 596n 0 596.05n {vdd} 770n {vdd} 770.05n 0 1396n 0 1396.05n {vdd})
VRHALF RHALF 0 pwl(0n 0 676n 0 676.05n {vdd} 770n {vdd} 770.05n 0 1476n 0 1476.05n {vdd})
XREF VDD VSS RCODE5 RCODE4 RCODE3 RCODE2 RCODE1 RCODE0 RHALF REF trim_dac

.tran 0.2n 1560n

* VOTES
.meas tran tap find v(XREF.VTAP) at=150n
.meas tran lsb param='tap/64'
.meas tran body1 find v(XSLICE.XCORE.BP) at=275n
.meas tran ref1 find v(REF) at=275n
.meas tran err_step1_lsb param='(body1-ref1)/lsb'
.meas tran body2 find v(XSLICE.XCORE.BP) at=355n
.meas tran ref2 find v(REF) at=355n
.meas tran err_step2_lsb param='(body2-ref2)/lsb'
.meas tran body3 find v(XSLICE.XCORE.BP) at=435n
.meas tran ref3 find v(REF) at=435n
.meas tran err_step3_lsb param='(body3-ref3)/lsb'
.meas tran body4 find v(XSLICE.XCORE.BP) at=515n
.meas tran ref4 find v(REF) at=515n
.meas tran err_step4_lsb param='(body4-ref4)/lsb'
.meas tran body5 find v(XSLICE.XCORE.BP) at=595n
.meas tran ref5 find v(REF) at=595n
.meas tran err_step5_lsb param='(body5-ref5)/lsb'
.meas tran body6 find v(XSLICE.XCORE.BP) at=675n
.meas tran ref6 find v(REF) at=675n
.meas tran err_step6_lsb param='(body6-ref6)/lsb'
.meas tran body7 find v(XSLICE.XCORE.BP) at=755n
.meas tran ref7 find v(REF) at=755n
.meas tran err_step7_lsb param='(body7-ref7)/lsb'
.meas tran body8 find v(XSLICE.XCORE.BP) at=1075n
.meas tran ref8 find v(REF) at=1075n
.meas tran err_step8_lsb param='(body8-ref8)/lsb'
.meas tran body9 find v(XSLICE.XCORE.BP) at=1155n
.meas tran ref9 find v(REF) at=1155n
.meas tran err_step9_lsb param='(body9-ref9)/lsb'
.meas tran body10 find v(XSLICE.XCORE.BP) at=1235n
.meas tran ref10 find v(REF) at=1235n
.meas tran err_step10_lsb param='(body10-ref10)/lsb'
.meas tran body11 find v(XSLICE.XCORE.BP) at=1315n
.meas tran ref11 find v(REF) at=1315n
.meas tran err_step11_lsb param='(body11-ref11)/lsb'
.meas tran body12 find v(XSLICE.XCORE.BP) at=1395n
.meas tran ref12 find v(REF) at=1395n
.meas tran err_step12_lsb param='(body12-ref12)/lsb'
.meas tran body13 find v(XSLICE.XCORE.BP) at=1475n
.meas tran ref13 find v(REF) at=1475n
.meas tran err_step13_lsb param='(body13-ref13)/lsb'
.meas tran body14 find v(XSLICE.XCORE.BP) at=1555n
.meas tran ref14 find v(REF) at=1555n
.meas tran err_step14_lsb param='(body14-ref14)/lsb'
.meas tran worst_err_lsb param='max(max(max(max(max(max(max(max(max(max(max(max(max(abs(err_step1_lsb),abs(err_step2_lsb)),abs(err_step3_lsb)),abs(err_step4_lsb)),abs(err_step5_lsb)),abs(err_step6_lsb)),abs(err_step7_lsb)),abs(err_step8_lsb)),abs(err_step9_lsb)),abs(err_step10_lsb)),abs(err_step11_lsb)),abs(err_step12_lsb)),abs(err_step13_lsb)),abs(err_step14_lsb))'

.end
