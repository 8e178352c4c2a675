# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of the search logic
# ----------------------------------------------------------------------------
current_design osc_sar

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# clk is clk_ref, 20 MHz, after the kit clock gate of the control boundary.
create_clock -name clk_ref -period 50.0 [get_ports clk]
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports clk]

set_clock_uncertainty -setup 0.2  [get_clocks clk_ref]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ref]

# div is the prescaler's output, the LO divided by eight. 5 ns holds the
# LO up to 1.6 GHz, above the bank's range at every corner.
create_clock -name div -period 5.0 [get_ports div]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports div]

set_clock_uncertainty -setup 0.2  [get_clocks div]
set_clock_uncertainty -hold  0.05 [get_clocks div]

# On-chip variation, 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Boundary cells
# ----------------------------------------------------------------------------
# Inputs come through the boundary's sg13g2_buf_1. Outputs see at most 7 fF
# (an output buffer, a read-back buffer and the wire), set as 10 fF.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n en pd comp div_state*}]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Comparator decision
# ----------------------------------------------------------------------------
# comp is the comparator's SR latch, set by the same clk_ref edge through its
# own clock gate. The comparator delay row bounds it at 10 ns; it was 0.75 ns
# at ff_hot with a 1 mV input, and a larger input only decides sooner,
# so 0.3 ns is kept as the earliest change.
set_input_delay -clock clk_ref -max 10.0 [get_ports comp]
set_input_delay -clock clk_ref -min 0.3  [get_ports comp]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# en only clears and releases the block's own two-flop synchroniser, pd
# clears it and the bias count, whose first edge changes one bit alone, and
# rst_n clears the flops at any time, so none has a clock edge to time
# against. Each gets the zero input delay that check_setup asks for, then a
# bound of 5 ns from the port in place of the clocked check, and no hold check.
set_input_delay -clock clk_ref 0.0 [get_ports {rst_n en pd}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n en pd}]
set_false_path -hold -from [get_ports {rst_n en pd}]

# ----------------------------------------------------------------------------
# Count read-back
# ----------------------------------------------------------------------------
# The div counter and div_state are read at the clk_ref edge one period
# after the window falls, while the prescaler's gate has stood closed for
# over 45 ns, so both stand still when they are read. Their paths into the
# clk_ref flops are bounded at 40 ns, in place of a clocked check, and have
# no hold check.
set_input_delay -clock clk_ref 0.0 [get_ports div_state*]
set_max_delay 40.0 -ignore_clock_latency -from [get_ports div_state*]
set_false_path -hold -from [get_ports div_state*]
set_max_delay 40.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk_ref]

# ----------------------------------------------------------------------------
# Static pins
# ----------------------------------------------------------------------------
# fll_en, track, target and bank_preset are set before the reset is
# released and held while the IP runs, so no path from them is timed. They
# get the zero input delay that check_setup asks for.
set_input_delay -clock clk_ref 0.0 [get_ports {fll_en track target* bank_preset*}]
set_false_path -from [get_ports {fll_en track target* bank_preset*}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# det_en and clock_enable reach the enables of kit clock gates, whose latches
# close on the next clk_ref edge; tail and cal_done reach the buffers to the
# analog macro and the read-back buffers. 5 ns covers those cells and the gates'
# setup. The latches close on the launching edge itself, so the register's
# own delay holds them and no minimum is added.
set_output_delay -clock clk_ref -max 5.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]
