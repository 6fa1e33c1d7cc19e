# ============================================================================
# sta.tcl   Routed timing of seg_decoder at one Liberty corner
# ============================================================================

# One corner's Liberty is loaded a session, because a second corner in the
# same session mixes the two corners' clock latencies.
read_liberty $env(DECODER_LIBERTY)
read_verilog $env(DECODER_RESULTS)/6_final.v
link_design seg_decoder

# SDC ahead of the SPEF, so that set_load is timed with the wires
read_sdc $env(DECODER_SDC)
read_spef $env(DECODER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

report_parasitic_annotation -report_unannotated
puts "==== check_setup"
check_setup -verbose

puts "==== max"
report_checks -path_delay max -format end -digits 4 -group_path_count 1000 -endpoint_path_count 1
puts "==== min"
report_checks -path_delay min -format end -digits 4 -group_path_count 1000 -endpoint_path_count 1
puts "==== end"
