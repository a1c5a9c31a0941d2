* Input capacitance at INP in operation, CLK low (reset, while a converter's DAC settles)
.param vdd=1.8 lownoise=0
.include $ROOT/benches/after_ready.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* CLOCK held low: the comparator in reset, the state in which the input is driven to its next level
vclk clk 0 0

* INPUTS
* INP straight from the probe source, so its current is the pin's; INN and VCM through 1 kOhm
vprobe inp 0 dc {vdd/2} ac 1
vcm_source cm_source 0 {vdd/2}
rcm cm_source vcm 1k
rinn cm_source inn 1k

* The pin's capacitance from the probe current at 10 MHz, far below the RC corner of the gates.
.ac lin 1 10meg 10meg
.control
run
let cin_ff = abs(imag(i(vprobe)))/(2*pi*10e6)*1e15
let gin_us = abs(real(i(vprobe)))*1e6
print cin_ff gin_us
.endc
.end
