# MARTA sequencer constraints

set clk_period 2.5
create_clock -name CLK -period $clk_period [get_ports CLK]

# Port groups
set tester_in [get_ports {RST_N TEST}]
set tester_out [get_ports {DONE PASS FAIL_ADDR[*]}]
set engine_in [get_ports {F_*}]
set macro_in [get_ports {MATCH[*] Q1[*] Q2[*]}]
set macro_out [get_ports {WL_IN[*] RD WE0 WE1 D1[*] D2[*] SLD[*] SLBD[*] PRE_N BLPRE_N}]

# Drive, load and derate
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $tester_in $engine_in $macro_in]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget every port at 25% of the period outside, counted from the mean clock
# arrival at the registers. A macro pin launched at one edge must then settle
# 0.5 ns before the next edge, which covers the widest pin rule (t_dset), and
# the engine and the tester are neighbours on the same clock. A pass-through
# from an F_* pin to its macro pin is combinational, so it keeps the middle
# 1.0 ns for the input buffer, the mode mux and the output buffer.
source /opt/signoff/sdc.tcl
set outside [expr {0.25 * $clk_period}]
set reference [at_mean_arrival CLK]
set_input_delay {*}$reference -max $outside [concat $engine_in $macro_in]
set_input_delay {*}$reference -min 0.1 [concat $engine_in $macro_in]
set_output_delay {*}$reference -max $outside [concat $tester_out $macro_out]
set_output_delay {*}$reference -min 0.0 [concat $tester_out $macro_out]

# Treat TEST and RST_N as asynchronous, bounded by one period from the port
# and so with no reference to the tree. TEST passes a two-stage synchroniser,
# and while TEST is low every register that RST_N clears loads its reset value
# again, so RST_N may be released at any edge and needs no removal check.
set_input_delay -clock CLK -max $outside $tester_in
set_input_delay -clock CLK -min 0.1 $tester_in
set_max_delay -ignore_clock_latency $clk_period -from $tester_in
set_false_path -hold -from $tester_in

# Give the mode select two cycles to the macro pins. mode follows TEST
# through the synchroniser, and TEST may change only while the lookup engine
# holds its controls idle; the sequencer's own pin registers stay idle for
# three edges after mode rises. Both inputs of every pin multiplexer are then
# steady while mode moves, so a pin settles by the second edge.
set mode_reg [get_cells -quiet {mode$_DFF_PN0_}]
if {[llength $mode_reg] != 1} { error "marta_seq.sdc: the mode register is not found" }
set_multicycle_path -setup 2 -from $mode_reg -to $macro_out
set_multicycle_path -hold 1 -from $mode_reg -to $macro_out
