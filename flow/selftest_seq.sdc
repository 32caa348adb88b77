set clk_period 10.0

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]

# A rising edge of TEST clocks the request flop, so TEST is a clock of its
# own. Everything TEST reaches in the CLK domain passes a synchroniser
# (test_meta, request_meta) or gates an enable without a flop, and the
# request flop is cleared by busy at any time, so the two clocks are
# asynchronous.
create_clock -name test -period $clk_period [get_ports test]
set_clock_groups -asynchronous -group {clk} -group {test}

set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# INPUTS AND OUTPUTS
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs

# The comparator decides within 2 ns of the strobe that a CLK flop drives.
set_input_delay 3.0 -clock clk [get_ports cmp]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
