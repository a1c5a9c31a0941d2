.subckt side_select VDD VSS VTRIM VRETURN BP BN SELP SELN GNDP GNDN

* Hold capacitors are 0.45 pF at tt, half the planned 1 pF. With 11 uA in the
* string the trimmed body sees about 20 kOhm at code 48, and only the smaller
* capacitor settles bit 4 to a quarter step within 75 ns at ss_cold.
* The grounded body returns through VRETURN, which has the DAC's resistance at 0 V.

* BODY P
XMSELP VTRIM SELP BP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 300 Ohm, small beside the string
XMGNDP BP GNDP VRETURN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same junctions on both bodies
XCP BP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; settling at code 48 sets the size

* BODY N
XMSELN VTRIM SELN BN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 300 Ohm, small beside the string
XMGNDN BN GNDN VRETURN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same junctions on both bodies
XCN BN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; settling at code 48 sets the size

.ends
