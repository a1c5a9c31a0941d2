# CLOCKS
# Time zero is the CLK pin of the macro. The controller's clk comes through the kit clock gate,
# whose delay is counted by giving the gate as the port's driver.
create_clock -name clk -period 5.0 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -from_pin CLK -pin GCLK [get_ports clk]

# VALID clocks the decision flag. It rises once a decision has settled, at most 2.0 ns after the
# enabled edge (the delay row).
create_clock -name VALID -period 5.0 [get_ports valid]

# A CAL edge sets the wake-up request at any time, also while the controller's clock is stopped.
create_clock -name CAL -period 5.0 [get_ports cal]

# Each MODE edge sets a request of its own in the same way. The MODE clock is defined at the clock
# pins of those two flip-flops, because MODE is read as data as well and a clock at the port would
# pull the synchroniser and the gate logic into a clock tree.
create_clock -name MODE -period 5.0 [get_pins {mode_rose*/CLK* mode_fell*/CLK*}]

# DRIVERS AND LOADS
# The SR latch and the rate detector end in inverters about the size of the kit's inv_1. Every
# output drives a kit inverter through about 50 um of wire (cal_ctrl_cosim).
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {outp valid slow_clock}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cal mode}]
set_load 0.015 [all_outputs]

# INPUTS
# OUTP settles with VALID and never moves before the enabled edge.
set_input_delay -clock clk -max 2.0 [get_ports outp]
set_input_delay -clock clk -min 0.0 [get_ports outp]

# SLOW falls 0.52 ns after the edge that reads it at ff_hot and 1.08 ns at ss_cold (rate bench),
# counted here from CLK rather than from the gated clock.
set_input_delay -clock clk -max 1.1 [get_ports slow_clock]
set_input_delay -clock clk -min 0.5 [get_ports slow_clock]

# RST_N and MODE are asynchronous and pass a two-stage synchroniser.
set_input_delay -clock clk 0.0 [get_ports {rst_n mode}]
set_false_path -hold -from [get_ports {rst_n mode}]

# OUTPUTS
# EN gates CLK in the clock driver and must settle before CLK rises there. CLK_ON must meet the
# setup time of the clock gate's latch, about 0.4 ns at the slow corner. The converter reads
# READY and TRIM with its own flip-flops on the next rising edge. The trim path has 15 cycles
# to settle and is only held to the cycle in which it changes.
set_output_delay -clock clk -max 0.3 [get_ports en]
set_output_delay -clock clk -max 0.4 [get_ports clk_on]
set_output_delay -clock clk -max 0.3 [get_ports {ready trim[*]}]
set_output_delay -clock clk -max 0.0 [get_ports {short_in lp code[*] half selp seln gndp gndn}]
set_output_delay -clock clk -min 0.0 [all_outputs]

# CROSSINGS
# The vote reads the decision flag at the edge after the enabled one, 3.0 ns after the latest
# VALID. Clock latencies are kept, since both clocks count from the macro's pins.
set_max_delay 3.0 -from [get_clocks VALID] -to [get_clocks clk]
set_false_path -hold -from [get_clocks VALID] -to [get_clocks clk]

# The CAL and MODE requests pass a two-stage synchroniser, and READY reads them directly.
set_max_delay 5.0 -from [get_clocks {CAL MODE}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {CAL MODE}] -to [get_clocks clk]

# The reset and the acknowledge clear the requests and the flag asynchronously, and READY gates
# VALID only while no decision is made.
set_max_delay 5.0 -from [get_clocks clk] -to [get_clocks {CAL MODE VALID}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {CAL MODE VALID}]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
