piatrim input-referred noise estimate, both modes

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

.param vcm={vdd/2}
.csparam supply={vdd}

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
BTEMP TEMPK 0 V = temper + 273.15

* CONTROLLER PINS
* Held as after READY: gates in operation, both bodies grounded, code 0 and the
* controller clock stopped.
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VCMS CMS 0 {vcm}

* FREE-RUNNING COMPARATORS
* One macro per mode, clocked at its own rate with 1 mV at the input, gives the integration
* window and the voltage of DIP and DIN halfway through it.
VCLKF CLKF 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
VCLKL CLKL 0 pulse(0 {vdd} 0.5n 50p 50p 19.95n 40n)
VINP INPS 0 {vcm + 1m}
VINN INNS 0 {vcm}
RFP INPS INPF 1k
RFN INNS INNF 1k
RFC CMS VCMF 1k
RLP INPS INPL 1k
RLN INNS INNL 1k
RLC CMS VCML 1k
XINF VDD VSS INPF INNF VCMF GPF GNF LOW HIGH input_short
XFAST VDD VSS GPF GNF CLKF HIGH LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW HIGH HIGH LOW GCLKF OUTPF OUTNF VALIDF SLOWF piatrim_slice
XINL VDD VSS INPL INNL VCML GPL GNL LOW HIGH input_short
XLOW VDD VSS GPL GNL CLKL HIGH HIGH LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW HIGH HIGH LOW GCLKL OUTPL OUTNL VALIDL SLOWL piatrim_slice

* HELD COMPARATOR
* CLK is held high, so the first stage stays in evaluation, and DIP and DIN are fixed at their
* mid-window voltage, so .noise sees the pair conducting. The series gates and the 1 kOhm
* sources are in the input path, so their thermal noise is counted. HOUT reads the
* differential drain current in volts.
VCH CLKH 0 {vdd}
VLPH LPH 0 0
VSIG SIGP 0 dc {vcm} ac 1
VREF SIGN 0 {vcm}
RHP SIGP INPH 1k
RHN SIGN INNH 1k
RHC CMS VCMH 1k
XINH VDD VSS INPH INNH VCMH GPH GNH LOW HIGH input_short
XHELD VDD VSS GPH GNH CLKH HIGH LPH LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW HIGH HIGH LOW GCLKH OUTPH OUTNH VALIDH SLOWH piatrim_slice
VHP XHELD.XCORE.XCOMPARATOR.DIP 0 {vdd/2}
VHN XHELD.XCORE.XCOMPARATOR.DIN 0 {vdd/2}
HOUTP DIFF MID VHP 1
HOUTN MID 0 VHN -1

* The window runs from DIP leaving VDD (2 % down) to DIP at 40 % of VDD, where the pair leaves
* saturation and the second stage has taken the decision over. Each mode writes the window, the
* DIP capacitance (drain current over slope), the temperature, the gain at 1 kHz and the
* spectrum of the differential drain current to a file, and measure/noise.py integrates it.
* The drain noise is referred through the low-frequency gain, not the input-referred spectrum,
* because the input is settled before the window opens while the series gates and the pair's
* gate capacitance roll the gain off above a few GHz.
.control
let upper = 0.98 * supply
let lower = 0.4 * supply
tran 20p 72n

* FAST MODE WINDOW
meas tran fstart when v(XFAST.XCORE.XCOMPARATOR.DIP) = $&upper fall = 1 from = 10.5n
meas tran fend when v(XFAST.XCORE.XCOMPARATOR.DIP) = $&lower fall = 1 from = 10.5n
let fmid = (fstart + fend) / 2
meas tran fdip find v(XFAST.XCORE.XCOMPARATOR.DIP) at = $&fmid
meas tran fdin find v(XFAST.XCORE.XCOMPARATOR.DIN) at = $&fmid
let fearly = fmid - 10p
let flate = fmid + 10p
meas tran fdip1 find v(XFAST.XCORE.XCOMPARATOR.DIP) at = $&fearly
meas tran fdip2 find v(XFAST.XCORE.XCOMPARATOR.DIP) at = $&flate
let fslope = (fdip2 - fdip1) / 20p
let fwindow = fend - fstart
set fwindow = $&fwindow
set fdip = $&fdip
set fdin = $&fdin
set fslope = $&fslope

* LOW-NOISE MODE WINDOW
meas tran lstart when v(XLOW.XCORE.XCOMPARATOR.DIP) = $&upper fall = 1 from = 40.5n
meas tran lend when v(XLOW.XCORE.XCOMPARATOR.DIP) = $&lower fall = 1 from = 40.5n
let lmid = (lstart + lend) / 2
meas tran ldip find v(XLOW.XCORE.XCOMPARATOR.DIP) at = $&lmid
meas tran ldin find v(XLOW.XCORE.XCOMPARATOR.DIN) at = $&lmid
let learly = lmid - 10p
let llate = lmid + 10p
meas tran ldip1 find v(XLOW.XCORE.XCOMPARATOR.DIP) at = $&learly
meas tran ldip2 find v(XLOW.XCORE.XCOMPARATOR.DIP) at = $&llate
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
wrdata noise_fast.txt onoise_spectrum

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
wrdata noise_lownoise.txt onoise_spectrum
quit
.endc

.end
