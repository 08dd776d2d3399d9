set clk_period 4.0
# ti_correct: constraints for the OpenROAD flow (flow/config.mk). The line above comes first: the
# platform's config reads ABC's target period from it. Units: ns and pF (the kit's Liberty).
#
# One clock: the SAR's conversion clock, one code pair a 250 MHz cycle (4.0 ns), on port clk.
current_design ti_correct
set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port
# jitter of the SAR's clock and the rest of the set-up budget's unknowns; hold keeps a smaller margin
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation: 5 % on cells and nets, early and late (signoff's timing check asks the same)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports. Port budgets count from the mean clock arrival at the registers: before the tree this gives
# '-clock clk'; once post_cts.tcl has set ::clock_tree_built it adds a -reference_pin (signoff help timing).
source /opt/signoff/sdc.tcl
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# Every port is driven from and read by flip-flops on this clock in the neighbouring blocks: the SAR's
# code registers and the register interface drive the inputs, the back-end's capture registers read
# the outputs. Each side of the boundary is given a quarter of the period (1.0 ns) for its own
# clock-to-Q or setup plus the wire to the pins, which leaves this block 3.0 ns of the 4.0 ns from pin
# to register and register to pin. Hold: the far flop's clock-to-Q is at least 0.1 ns at the fast
# corner (the kit's sg13g2_dfrbpq_1: 0.106 ns at its least load and slew), so -min 0.1 on inputs;
# the far capture flop's hold is taken as 0 on outputs.
# each input driven by a mid-sized buffer of the kit; each output loaded with 10 fF (some 100 um of
# wire to the next block and a flop's D pin)
set driver sg13g2_buf_4
set_driving_cell -lib_cell $driver -pin X $inputs
set_load 0.010 $outputs
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 1.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 1.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# the kit's Liberty limit, also on the ports
set_max_fanout 8 [current_design]
