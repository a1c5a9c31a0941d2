input_short on-resistance at VCM = VDD/2

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0
VMID MID 0 {vdd/2}
VHIGH HIGH 0 {vdd}

* OPERATION
* SHORT is low, so the series gate carries the probe current from GP to INP.
XRUN VDD VSS MID MID MID RUNP MID VSS HIGH input_short
VRUN RUNP 0 {vdd/2+0.01}

* CALIBRATION
* SHORT is high, so the shorting gate carries the probe current from GP to VCM.
XCAL VDD VSS MID MID MID CALP MID HIGH VSS input_short
VCAL CALP 0 {vdd/2+0.01}

.tran 1n 20n

.meas tran irun find i(VRUN) at=19n
.meas tran ical find i(VCAL) at=19n
.meas tran ron_series_kohm param='0.01/abs(irun)/1000'
.meas tran ron_short_kohm param='0.01/abs(ical)/1000'
.meas tran ron_kohm param='max(ron_series_kohm,ron_short_kohm)'

.end
