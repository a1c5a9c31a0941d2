piatrim cal_ctrl co-simulation smoke test
.include $ROOT/circuits/cal_ctrl_cosim.spice

* The stand-in comparator is P-side stronger by vos, and each trim step takes lsb off the
* trimmed side, so the search must end on BN (TRIM6 low) with code 14.
.param vos=7.3m lsb=0.5m tclk=5n tstop=2.5u

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 50p 50p {tclk/2-50p} {tclk})
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
vcal cal 0 0
vmode mode 0 0
vslow slow 0 0

* CONTROLLER AND ITS CLOCK GATE
xgate clk clk_on 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
xcontrol vdd 0 gclk rst_n cal mode outp valid slow clk_on en short shortb lp
+ code5 code4 code3 code2 code1 code0 half selp seln gndp gndn ready
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_ctrl_cosim

* COMPARATOR STAND-IN
* VALID rises two delay cells after CLK and EN are both high, and falls with them.
xclkc clk en 0 0 vdd vdd clkc sky130_fd_sc_hd__and2_1
xdelay1 clkc 0 0 vdd vdd clkc_d1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 clkc_d1 0 0 vdd vdd clkc_d2 sky130_fd_sc_hd__dlygate4sd3_1
xvalid clkc clkc_d2 0 0 vdd vdd valid sky130_fd_sc_hd__and2_1
bstrength strength 0 v = {vos} + {lsb} * (v(selp) - v(seln)) / {vdd}
+ * (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0) + 0.5*v(half)) / {vdd}
bdecision decision 0 v = {vdd} * (0.5 + 0.5 * tanh(v(strength) / 10u))
xhold decision valid 0 0 vdd vdd outp sky130_fd_sc_hd__dlxtp_1

* RESULTS
.tran 20p {tstop}
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran t_last_gclk when v(gclk)={vdd/2} cross=last
.meas tran trim6_v find v(trim6) at={tstop-1n}
.meas tran trim5_v find v(trim5) at={tstop-1n}
.meas tran trim4_v find v(trim4) at={tstop-1n}
.meas tran trim3_v find v(trim3) at={tstop-1n}
.meas tran trim2_v find v(trim2) at={tstop-1n}
.meas tran trim1_v find v(trim1) at={tstop-1n}
.meas tran trim0_v find v(trim0) at={tstop-1n}
.meas tran strength_end find v(strength) at={tstop-1n}
.meas tran ready_us param='t_ready*1e6'
.meas tran trim_code param='(trim5_v > vdd/2 ? 32 : 0) + (trim4_v > vdd/2 ? 16 : 0) + (trim3_v > vdd/2 ? 8 : 0)
+ + (trim2_v > vdd/2 ? 4 : 0) + (trim1_v > vdd/2 ? 2 : 0) + (trim0_v > vdd/2 ? 1 : 0)'
.meas tran trim_side param='trim6_v > vdd/2 ? 1 : 0'
.meas tran residual_mv param='strength_end*1e3'
.meas tran gclk_after_ready param='t_last_gclk > t_ready ? 1 : 0'
.end
