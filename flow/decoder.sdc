# ----------------------------------------------------------------------------
# decoder.sdc    Decoder timing on a virtual clock
# ----------------------------------------------------------------------------

# The decoder has no clock of its own. A virtual clock times its input to
# output paths between the launching and the capturing side. The codes change
# at configuration rate, so the relaxed 10 ns period bounds the path delay
# without pretending to a real clock.
set period 10.0
create_clock -name code_clock -period $period

# port budgets
set_input_delay  [expr {0.2 * $period}] -clock code_clock [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock code_clock [all_outputs]

# drivers and loads
# Each select drives the gates of a row of transmission gates, taken as 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.020 [all_outputs]
