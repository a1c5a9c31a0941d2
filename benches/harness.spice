* Pins, sources and loads shared by the whole-macro benches
.include $ROOT/circuits/piatrim_core.spice
.include $ROOT/circuits/piatrim_slice.spice
.include $ROOT/circuits/cal_ctrl_cosim.spice
.include $ROOT/benches/tolerance.spice

* KLU is about a tenth faster here; the noise deck keeps the default solver
.option klu

* CLOCK AND TIMING
* tcal bounds a calibration by the controller's worst time to READY in the pin table (7191 cycles
* fast, 3607 low-noise, each step at its attempt cap). A calibration without repeated votes takes
* 7 steps of L votes, 16 cycles a vote (2.35 us fast, 9.9 us low-noise at tt), and the run ends
* window_cycles after READY, so the bound costs nothing unless a step reaches its cap.
.param tclk={lownoise > 0.5 ? 40n : 5n}
.param tcal={(lownoise > 0.5 ? 3607 : 7191)*tclk}
.param cycle_us={tclk/1u}

* In fast mode the steps between edges may grow to a fifth of a period; a maximum step that
* divides the period exactly collapses the time step at an edge.
.param step_max={lownoise > 0.5 ? tclk/19.3 : tclk/4.83}

* TIME SINCE READY
* counts 1 V a microsecond while READY is high; operating stimuli and the end of a run follow it,
* so a run lasts as long as its calibration does. The operating window opens once READY is fully up.
* The 1 TOhm leak gives the operating point a DC path, without which gmin and source stepping fail
* and the run starts from a transient op; its 1e6 s time constant moves the count by 1e-11.
bsince 0 since i = v(ready) > {vdd/2} ? 1 : 0
csince since 0 1u
rsince since 0 1T
bmark mark 0 v = v(ready) > {0.9*vdd} ? 1 : 0

* END OF RUN
* control lines take no parameters, so the run ends where this node turns positive, window_cycles
* after READY (set by each bench)
bleft left 0 v = v(since) - {window_cycles*cycle_us}

* SUPPLIES
* the output loads belong to the next stage and have their own supply
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* CONTROL PINS
* RST_N falls after power-up and is held for three clock periods; d_cosim starts its inputs at 0,
* so a reset held from time 0 gives the controller no edge to act on
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 {3*tclk} 0 {3*tclk+50p} {vdd})
vcal cal 0 0

* INPUTS THROUGH 1 KOHM
vcm_source cm_source 0 {vdd/2}
rcm cm_source vcm 1k
einp inp_source cm_source vdiff 0 0.5
einn inn_source cm_source vdiff 0 -0.5
rinp inp_source inp 1k
rinn inn_source inn 1k

* MACRO
* the added offset sits behind the input gates, where shorting the pins cannot remove it
xinput vdd 0 inp inn vcm gp_gate gn short shortb input_short
vadded gp gp_gate {vos}
xslice vdd 0 gp gn clk en lp code5 code4 code3 code2 code1 code0 half
+ selp seln gndp gndn clk_on gclk outp outn valid slow piatrim_slice
xcontrol vdd 0 gclk rst_n cal mode outp valid slow clk_on en short shortb lp
+ code5 code4 code3 code2 code1 code0 half selp seln gndp gndn ready
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_ctrl_cosim

* OUTPUT LOADS
xload_outp clk outp 0 0 vdd_load vdd_load load_outp sky130_fd_sc_hd__dfxtp_1
xload_outn clk outn 0 0 vdd_load vdd_load load_outn sky130_fd_sc_hd__dfxtp_1
xload_valid clk valid 0 0 vdd_load vdd_load load_valid sky130_fd_sc_hd__dfxtp_1
xload_ready clk ready 0 0 vdd_load vdd_load load_ready sky130_fd_sc_hd__dfxtp_1
