* Body voltages before an enabled edge, full rate against one edge in 16
.param trim_code=48 lownoise=0
.param tclk={lownoise > 0.5 ? 40n : 5n}
.include $ROOT/circuits/piatrim_core.spice
.include $ROOT/circuits/piatrim_slice.spice
.csparam period={tclk}

* SUPPLIES
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* CLOCK
* Edge k rises at (k + 0.1) periods. The quiet slice sees every sixteenth edge from edge 15 on,
* as in a calibration vote, and the busy slice sees every edge, as in operation.
vclk clk 0 pulse(0 {vdd} {0.1*tclk} 50p 50p {tclk/2-50p} {tclk})
ven_quiet en_quiet 0 pulse(0 {vdd} {14.85*tclk} 50p 50p {tclk-50p} {16*tclk})
ven_busy en_busy 0 {vdd}

* STATIC TRIM
* BP trimmed, BN returned through the return path
vlp lp 0 {lownoise*vdd}
.include $ROOT/benches/trim_code.spice
vhalf half 0 {vdd}
vselp selp 0 {vdd}
vseln seln 0 0
vgndp gndp 0 0
vgndn gndn 0 {vdd}

* INPUTS THROUGH 1 KOHM
* both slices at the trip with the pins shorted to VCM, each behind its own gates
vshort short 0 {vdd}
vshortb shortb 0 0
vcm_source cm_source 0 {vdd/2}
rcm_quiet cm_source vcm_quiet 1k
rcm_busy cm_source vcm_busy 1k
rinp_quiet cm_source inp_quiet 1k
rinn_quiet cm_source inn_quiet 1k
rinp_busy cm_source inp_busy 1k
rinn_busy cm_source inn_busy 1k

* TWO SLICES
xinput_quiet vdd 0 inp_quiet inn_quiet vcm_quiet gp_quiet gn_quiet short shortb input_short
xquiet vdd 0 gp_quiet gn_quiet clk en_quiet lp code5 code4 code3 code2 code1 code0 half
+ selp seln gndp gndn 0 gclk_quiet outp_quiet outn_quiet valid_quiet slow_quiet piatrim_slice
xinput_busy vdd 0 inp_busy inn_busy vcm_busy gp_busy gn_busy short shortb input_short
xbusy vdd 0 gp_busy gn_busy clk en_busy lp code5 code4 code3 code2 code1 code0 half
+ selp seln gndp gndn 0 gclk_busy outp_busy outn_busy valid_busy slow_busy piatrim_slice

* OUTPUT LOADS
xload_outp_quiet clk outp_quiet 0 0 vdd_load vdd_load lq1 sky130_fd_sc_hd__dfxtp_1
xload_outn_quiet clk outn_quiet 0 0 vdd_load vdd_load lq2 sky130_fd_sc_hd__dfxtp_1
xload_valid_quiet clk valid_quiet 0 0 vdd_load vdd_load lq3 sky130_fd_sc_hd__dfxtp_1
xload_outp_busy clk outp_busy 0 0 vdd_load vdd_load lb1 sky130_fd_sc_hd__dfxtp_1
xload_outn_busy clk outn_busy 0 0 vdd_load vdd_load lb2 sky130_fd_sc_hd__dfxtp_1
xload_valid_busy clk valid_busy 0 0 vdd_load vdd_load lb3 sky130_fd_sc_hd__dfxtp_1

* Both bodies are read 20 ps before edge 127, eight votes in.
.tran 50p {127.3*tclk} 0 {tclk/250}
.control
run
let read = 127.1 * period - 20p
meas tran bp_quiet find v(xquiet.xcore.bp) at = $&read
meas tran bn_quiet find v(xquiet.xcore.bn) at = $&read
meas tran bp_busy find v(xbusy.xcore.bp) at = $&read
meas tran bn_busy find v(xbusy.xcore.bn) at = $&read
let trimmed_shift_mv = (bp_busy - bp_quiet) * 1000
let returned_shift_mv = (bn_busy - bn_quiet) * 1000
let difference_mv = trimmed_shift_mv - returned_shift_mv
echo "trimmed_shift_mv = $&trimmed_shift_mv"
echo "returned_shift_mv = $&returned_shift_mv"
echo "difference_mv = $&difference_mv"
quit
.endc
.end
