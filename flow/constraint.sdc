# rovingbeam controller: timing constraints for the OpenROAD flow (flow/config.mk) and for the
# routed design's check (flow/sta.tcl). Times in ns.
current_design ctrl

# CLK: 250 MHz from the radar chip (architecture, "Wake and sleep")
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# PD and the phase word come from rising-edge flops of the radar's sequencer on the same CLK:
# they change while CLK is high (PD gates the internal clock through an OR gate, so it must
# settle before CLK falls). Latest 1.0 ns, earliest 0.3 ns after the rising edge.
set ins [get_ports {pd phase[*]}]
set_input_delay -max 1.0 -clock clk $ins
set_input_delay -min 0.3 -clock clk $ins
set_input_transition 0.1 [all_inputs]

# RST_N is asynchronous (asserted at any time, released through the two-flop synchroniser)
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The outputs drive the level shifters' input inverters (hv, about 10 fF with wiring); they
# are static lines, read by analog switches: 1 ns of the period is left outside
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]

# 5 % derate (specification, "The check"): late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
