# Time velt_ctrl's final design at one Liberty corner with OpenSTA, 5 % derate, one corner a
# run (env VELT_LIB: the corner's Liberty; VELT_RESULTS: the flow's results folder).
# Prints: VELT_STA setup=S hold=H unconstrained=U (ns, count).
read_liberty $::env(VELT_LIB)
read_verilog $::env(VELT_RESULTS)/6_final.v
link_design velt_ctrl
read_sdc $::env(VELT_RESULTS)/6_final.sdc
read_spef $::env(VELT_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5 %: early paths faster, late paths slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst setup (with recovery) and hold (with removal) paths.
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Count endpoints with no timing check: every latch input and every output must be timed.
set unconstrained 0
foreach pin [concat [get_pins -hierarchical */D] [get_pins -hierarchical */RESET_B]] {
  if { [llength [find_timing_paths -to $pin -path_delay max]] == 0 } { incr unconstrained }
}
foreach port [all_outputs] {
  if { [llength [find_timing_paths -to $port -path_delay max]] == 0 } { incr unconstrained }
}

puts [format "VELT_STA setup=%.4f hold=%.4f unconstrained=%d" \
  [worst_slack -max] [worst_slack -min] $unconstrained]
