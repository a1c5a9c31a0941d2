.subckt cal_ctrl_cosim VDD VSS GCLK RST_N CAL MODE OUTP VALID SLOW CLK_ON EN SHORT SHORTB LP
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF SELP SELN GNDP GNDN READY
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* INPUT PINS
* Each pin sees the gate load of a small cell, and the bridge reads its full-swing output.
xin_gclk GCLK VSS VSS VDD VDD b_gclk sky130_fd_sc_hd__buf_1 $ stands for the root of the clock tree
xin_rst_n RST_N VSS VSS VDD VDD b_rst_n sky130_fd_sc_hd__buf_1 $ pin load only
xin_cal CAL VSS VSS VDD VDD b_cal sky130_fd_sc_hd__buf_1 $ pin load only
xin_mode MODE VSS VSS VDD VDD b_mode sky130_fd_sc_hd__buf_1 $ pin load only
xin_outp OUTP VSS VSS VDD VDD b_outp sky130_fd_sc_hd__buf_1 $ light load on the SR latch
xin_valid VALID VSS VSS VDD VDD b_valid sky130_fd_sc_hd__buf_1 $ light load on the SR latch
xin_slow SLOW VSS VSS VDD VDD b_slow sky130_fd_sc_hd__buf_1 $ light load on the rate detector

ain [b_gclk b_rst_n b_cal b_mode b_outp b_valid b_slow] [d_gclk d_rst_n d_cal d_mode d_outp d_valid d_slow]
+ cal_ctrl_in
.model cal_ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* CONTROLLER
* Ports in the order of the module, vectors MSB first. The path is expanded and linked by signoff.
arun [d_gclk d_rst_n d_cal d_mode d_outp d_valid d_slow]
+ [d_clk_on d_en d_short d_lp d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half
+ d_selp d_seln d_gndp d_gndn d_ready d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_ctrl_rtl
.model cal_ctrl_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"] delay=1p)

* Each output is inverted in the event domain and restored onto its pin by a kit inverter.
* A dac_bridge with its levels swapped ramps without bound once a long time step follows
* an edge, so the bridges keep their normal polarity.
ainv_clk_on d_clk_on i_clk_on cal_ctrl_not
ainv_en d_en i_en cal_ctrl_not
ainv_short d_short i_short cal_ctrl_not
ainv_lp d_lp i_lp cal_ctrl_not
ainv_code5 d_code5 i_code5 cal_ctrl_not
ainv_code4 d_code4 i_code4 cal_ctrl_not
ainv_code3 d_code3 i_code3 cal_ctrl_not
ainv_code2 d_code2 i_code2 cal_ctrl_not
ainv_code1 d_code1 i_code1 cal_ctrl_not
ainv_code0 d_code0 i_code0 cal_ctrl_not
ainv_half d_half i_half cal_ctrl_not
ainv_selp d_selp i_selp cal_ctrl_not
ainv_seln d_seln i_seln cal_ctrl_not
ainv_gndp d_gndp i_gndp cal_ctrl_not
ainv_gndn d_gndn i_gndn cal_ctrl_not
ainv_ready d_ready i_ready cal_ctrl_not
ainv_trim6 d_trim6 i_trim6 cal_ctrl_not
ainv_trim5 d_trim5 i_trim5 cal_ctrl_not
ainv_trim4 d_trim4 i_trim4 cal_ctrl_not
ainv_trim3 d_trim3 i_trim3 cal_ctrl_not
ainv_trim2 d_trim2 i_trim2 cal_ctrl_not
ainv_trim1 d_trim1 i_trim1 cal_ctrl_not
ainv_trim0 d_trim0 i_trim0 cal_ctrl_not
.model cal_ctrl_not d_inverter (rise_delay=1p fall_delay=1p)
aout [i_clk_on i_en i_short i_lp i_code5 i_code4 i_code3 i_code2 i_code1 i_code0 i_half i_selp
+ i_seln i_gndp i_gndn i_ready i_trim6 i_trim5 i_trim4 i_trim3 i_trim2 i_trim1 i_trim0]
+ [n_clk_on n_en n_short n_lp n_code5 n_code4 n_code3 n_code2 n_code1 n_code0 n_half n_selp
+ n_seln n_gndp n_gndn n_ready n_trim6 n_trim5 n_trim4 n_trim3 n_trim2 n_trim1 n_trim0]
+ cal_ctrl_out
.model cal_ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
ashortb [d_short] [p_short] cal_ctrl_out

* OUTPUT DRIVERS
xclk_on n_clk_on VSS VSS VDD VDD CLK_ON sky130_fd_sc_hd__inv_1 $ GATE of the clock gate only
xen n_en VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_2 $ clock driver input
xshort n_short VSS VSS VDD VDD SHORT sky130_fd_sc_hd__inv_2 $ shorting gates of both inputs
xshortb p_short VSS VSS VDD VDD SHORTB sky130_fd_sc_hd__inv_2 $ same drive and delay as SHORT
xlp n_lp VSS VSS VDD VDD LP sky130_fd_sc_hd__inv_2 $ tail and capacitor switches
xcode5 n_code5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__inv_2 $ DAC selector gates
xcode4 n_code4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__inv_2 $ DAC selector gates
xcode3 n_code3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__inv_2 $ DAC selector gates
xcode2 n_code2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__inv_2 $ DAC selector gates
xcode1 n_code1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__inv_2 $ DAC selector gates
xcode0 n_code0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__inv_2 $ DAC selector gates
xhalf n_half VSS VSS VDD VDD HALF sky130_fd_sc_hd__inv_2 $ DAC half-step switch
xselp n_selp VSS VSS VDD VDD SELP sky130_fd_sc_hd__inv_2 $ body switch gate
xseln n_seln VSS VSS VDD VDD SELN sky130_fd_sc_hd__inv_2 $ body switch gate
xgndp n_gndp VSS VSS VDD VDD GNDP sky130_fd_sc_hd__inv_2 $ body switch gate
xgndn n_gndn VSS VSS VDD VDD GNDN sky130_fd_sc_hd__inv_2 $ body switch gate
xready n_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__inv_1 $ macro pin, one load
xtrim6 n_trim6 VSS VSS VDD VDD TRIM6 sky130_fd_sc_hd__inv_1 $ macro pin, one load
xtrim5 n_trim5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__inv_1 $ macro pin, one load
xtrim4 n_trim4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__inv_1 $ macro pin, one load
xtrim3 n_trim3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__inv_1 $ macro pin, one load
xtrim2 n_trim2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__inv_1 $ macro pin, one load
xtrim1 n_trim1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__inv_1 $ macro pin, one load
xtrim0 n_trim0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__inv_1 $ macro pin, one load

* WIRE LOADS
* The controller sits beside the analog core, so each net into the core is about 50 um long.
cw_gclk GCLK VSS 10f
cw_clk_on CLK_ON VSS 10f
cw_en EN VSS 10f
cw_short SHORT VSS 10f
cw_shortb SHORTB VSS 10f
cw_lp LP VSS 10f
cw_code5 CODE5 VSS 10f
cw_code4 CODE4 VSS 10f
cw_code3 CODE3 VSS 10f
cw_code2 CODE2 VSS 10f
cw_code1 CODE1 VSS 10f
cw_code0 CODE0 VSS 10f
cw_half HALF VSS 10f
cw_selp SELP VSS 10f
cw_seln SELN VSS 10f
cw_gndp GNDP VSS 10f
cw_gndn GNDN VSS 10f
.ends
