.subckt input_short VDD VSS INP INN VCM GP GN SHORT SHORTB

* Low-Vt gates, because standard-Vt gates passing VDD/2 at ss_cold reach tens of kOhm.
* The gate of the input pair draws its channel charge and the Miller current of DIP and DIN
* through these gates at every evaluation (about 10 uA for a few hundred ps at ss_cold). A
* mismatch of the two gates' resistance turns that common-mode current into an input offset, and
* calibration sees the shorting gates while operation sees the series gates, so the difference of
* the two mismatches is left after trim. The NMOS therefore sets the conductance at L = 0.5 um:
* at ss_cold a 4/0.15 um lvt NMOS measures 4.6 kOhm with 14 % sigma, a 4/0.5 um one 3.8 kOhm
* with 3.5 % (halo implants raise the threshold of the shortest devices). The gate measures about
* 0.7 kOhm at ss_cold (switch_res bench) against the 3 kOhm allowed. The PMOS passes the upper
* part of the input range.
* The shorting gates repeat the series gates, so GP and GN see the same impedance and kickback
* path in calibration as in operation.

* SERIES GATES
XMNP INP SHORTB GP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; sets the resistance and its matching at ss_cold
XMPP INP SHORT GP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; minimum length of the low-Vt PMOS, for inputs near VDD
XMNN INN SHORTB GN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as XMNP
XMPN INN SHORT GN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XMPP

* SHORTING GATES
XMNSP VCM SHORT GP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as XMNP
XMPSP VCM SHORTB GP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XMPP
XMNSN VCM SHORT GN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as XMNP
XMPSN VCM SHORTB GN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XMPP

.ends
