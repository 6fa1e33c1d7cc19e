# ============================================================================
# constraint.sdc   Timing constraints of seg_decoder
# ============================================================================

current_design seg_decoder

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk_code -period 4.0 [get_ports clk_code]  ;# 250 MHz, ideal at the port
set_clock_uncertainty -setup 0.05 [get_clocks clk_code]         ;# divider jitter

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [get_ports {code[*] rst_n}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]  ;# upstream buffer
set_load 0.010 $outputs                                      ;# drv_pre bit input and wire, pF

# The code and reset come from registers of the phase path on clk_code, so
# they arrive one clock-to-output and a short wire after the edge.
set_input_delay -clock clk_code -max 1.0 $inputs  ;# upstream clock-to-output and wire
set_input_delay -clock clk_code -min 0.1 $inputs  ;# fastest upstream register

# drv_pre's latch is open only in the second half of the period, so every bit
# must settle between 1 ps and 1.8 ns after clk_code rises at the port.
set_output_delay -clock clk_code -max 2.2    $outputs  ;# arrival by 1.8 ns
set_output_delay -clock clk_code -min -0.001 $outputs  ;# arrival after 1 ps

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay  ;# 5 % on-chip variation
set_timing_derate -late  1.05 -cell_delay -net_delay
