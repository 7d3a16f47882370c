# velt_ctrl: timing of the code-load interface
# ld is the latches' enable and so their clock. The host loads a code at up to 10 MHz: ld is
# high for the first half of each 100 ns cycle, and the host moves d, mode and rst_n only after
# ld falls, 2 ns at the soonest and 20 ns at the latest (its clock-to-output and board delay),
# so that they are settled long before the latches close on the next falling edge of ld.
# q and qmode drive the level shifters, which sample nothing: an output delay of 20 ns (20 %
# of the cycle) stands for the shifters and the decoders behind them, and 0 ns at hold.
# Edges of 1 ns at every input, as the whole-IP benches drive the code and mode pins; 20 fF at each
# output for a level shifter's input and its wire.
current_design velt_ctrl

set clk_period 100.0
set clk_port [get_ports ld]
create_clock -name ld -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] $clk_port

set inputs [list [get_ports {d[*]}] [get_ports mode] [get_ports rst_n]]
set_input_delay -clock ld -clock_fall -max 20.0 $inputs
set_input_delay -clock ld -clock_fall -min 2.0 $inputs
set_output_delay -clock ld -max 20.0 [all_outputs]
set_output_delay -clock ld -min 0.0 [all_outputs]

set_input_transition 1.0 [all_inputs]
set_load 0.020 [all_outputs]
