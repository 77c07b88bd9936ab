# =============================================================================
# constraint.sdc   Timing constraints of mash_dsp, 512 kHz
# =============================================================================

current_design mash_dsp

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set period 1953.125

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
set codes    [get_ports {v1_t[*] v2_t[*]}]
set controls [get_ports {trim_n0[*] trim_n1[*] trim_n2[*] trim_lo[*] trim_hi[*] test_mode rst_n}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $codes $controls]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
# The modulator's comparators latch on the falling edge of clk, so the codes
# arrive mid-cycle. They are timed from that edge and settle within 200 ns.
set_input_delay -clock clk -clock_fall -max 200.0 $codes
set_input_delay -clock clk -clock_fall -min   0.0 $codes

# Trims, test mode and the synchronised reset come from registers on clk
set_input_delay -clock clk -max [expr {0.2 * $period}] $controls
set_input_delay -clock clk -min 0.5 $controls

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
