.subckt input_short VDD VSS INP INN VCM GP GN SHORT SHORTB

* Low-Vt gates, because standard-Vt gates passing VDD/2 at ss_cold reach tens of
* kOhm. 4/8 um measures 2.82 kOhm there against the 3 kOhm allowed (0.57 kOhm at tt,
* 0.38 kOhm at ff_hot, switch_res bench). The shorting
* gates repeat the series gates, so GP and GN see the same impedance and kickback
* path in calibration as in operation.

* SERIES GATES
XMNP INP SHORTB GP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP INP SHORT GP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; minimum length of the low-Vt PMOS
XMNN INN SHORTB GN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN INN SHORT GN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SHORTING GATES
XMNSP VCM SHORT GP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSP VCM SHORTB GP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNSN VCM SHORT GN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSN VCM SHORTB GN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
