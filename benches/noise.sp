piatrim input-referred noise estimate, both modes

.param vcm={vdd/2}
.csparam supply={vdd}

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
BTEMP TEMPK 0 V = temper + 273.15

* FREE-RUNNING COMPARATORS
* One copy per mode, clocked at its own rate with 1 mV at the input, gives the integration
* window and the voltage of DIP and DIN halfway through it.
VCLKF CLKF 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
VCLKL CLKL 0 pulse(0 {vdd} 0.5n 50p 50p 19.95n 40n)
VEN EN 0 {vdd}
VLPF LPF 0 0
VLPL LPL 0 {vdd}
VINP INPS 0 {vcm + 1m}
VINN INNS 0 {vcm}
RFP INPS GPF 1k
RFN INNS GNF 1k
RLP INPS GPL 1k
RLN INNS GNL 1k
XCLKF VDD VSS CLKF EN CLKCF CLKCBF clock_driver
XCMPF VDD VSS GPF GNF VSS VSS CLKCF CLKCBF LPF OPF ONF comparator
XSRF VDD VSS OPF ONF OUTPF OUTNF VALIDF sr_latch
XCLKL VDD VSS CLKL EN CLKCL CLKCBL clock_driver
XCMPL VDD VSS GPL GNL VSS VSS CLKCL CLKCBL LPL OPL ONL comparator
XSRL VDD VSS OPL ONL OUTPL OUTNL VALIDL sr_latch

* HELD COMPARATOR
* The first stage is held in evaluation with DIP and DIN fixed at their mid-window voltage,
* so .noise sees the pair conducting. HOUT reads the differential drain current in volts.
VCH CLKCH 0 {vdd}
VCBH CLKCBH 0 {vdd}
VLPH LPH 0 0
VSIG SIGP 0 dc {vcm} ac 1
VREF SIGN 0 {vcm}
RHP SIGP GPH 1k
RHN SIGN GNH 1k
VHP XCMPH.DIP 0 {vdd/2}
VHN XCMPH.DIN 0 {vdd/2}
XCMPH VDD VSS GPH GNH VSS VSS CLKCH CLKCBH LPH OPH ONH comparator
HOUTP DIFF MID VHP 1
HOUTN MID 0 VHN -1

* The window runs from DIP leaving VDD (2 % down) to DIP at 40 % of VDD, where the pair leaves
* saturation and the second stage has taken the decision over. Each mode writes the window, the
* DIP capacitance (drain current over slope), the temperature and the input-referred
* spectrum to a file, and measure/noise.py integrates it.
.control
let top = 0.98 * supply
let low = 0.4 * supply
tran 20p 72n

* FAST MODE WINDOW
meas tran fstart when v(XCMPF.DIP) = $&top fall = 1 from = 10.5n
meas tran fend when v(XCMPF.DIP) = $&low fall = 1 from = 10.5n
let fmid = (fstart + fend) / 2
meas tran fdip find v(XCMPF.DIP) at = $&fmid
meas tran fdin find v(XCMPF.DIN) at = $&fmid
let fearly = fmid - 10p
let flate = fmid + 10p
meas tran fdip1 find v(XCMPF.DIP) at = $&fearly
meas tran fdip2 find v(XCMPF.DIP) at = $&flate
let fslope = (fdip2 - fdip1) / 20p
let fwindow = fend - fstart
set fwindow = $&fwindow
set fdip = $&fdip
set fdin = $&fdin
set fslope = $&fslope

* LOW-NOISE MODE WINDOW
meas tran lstart when v(XCMPL.DIP) = $&top fall = 1 from = 40.5n
meas tran lend when v(XCMPL.DIP) = $&low fall = 1 from = 40.5n
let lmid = (lstart + lend) / 2
meas tran ldip find v(XCMPL.DIP) at = $&lmid
meas tran ldin find v(XCMPL.DIN) at = $&lmid
let learly = lmid - 10p
let llate = lmid + 10p
meas tran ldip1 find v(XCMPL.DIP) at = $&learly
meas tran ldip2 find v(XCMPL.DIP) at = $&llate
let lslope = (ldip2 - ldip1) / 20p
let lwindow = lend - lstart
set lwindow = $&lwindow
set ldip = $&ldip
set ldin = $&ldin
set lslope = $&lslope

set appendwrite
set wr_singlescale

* FAST MODE NOISE
alter VLPH dc = 0
alter VHP dc = $fdip
alter VHN dc = $fdin
op
let current = abs(i(VHP))
let temp_k = v(TEMPK)
let cap = current / abs($fslope)
echo "window_s = $fwindow" > noise_fast.txt
echo "cap_f = $&cap" >> noise_fast.txt
echo "drain_a = $&current" >> noise_fast.txt
echo "temp_k = $&temp_k" >> noise_fast.txt
noise v(DIFF) VSIG dec 20 1k 100G
setplot noise1
let gm = onoise_spectrum[0] / inoise_spectrum[0]
echo "gm_s = $&gm" >> noise_fast.txt
wrdata noise_fast.txt inoise_spectrum

* LOW-NOISE MODE NOISE
alter VLPH dc = $&supply
alter VHP dc = $ldip
alter VHN dc = $ldin
op
let current = abs(i(VHP))
let temp_k = v(TEMPK)
let cap = current / abs($lslope)
echo "window_s = $lwindow" > noise_lownoise.txt
echo "cap_f = $&cap" >> noise_lownoise.txt
echo "drain_a = $&current" >> noise_lownoise.txt
echo "temp_k = $&temp_k" >> noise_lownoise.txt
noise v(DIFF) VSIG dec 20 1k 100G
setplot noise3
let gm = onoise_spectrum[0] / inoise_spectrum[0]
echo "gm_s = $&gm" >> noise_lownoise.txt
wrdata noise_lownoise.txt inoise_spectrum
quit
.endc

.end
