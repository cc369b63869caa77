# yarcs block constraints; every value equals spec.yaml block_sdc (tests/test_spec_block.py).
# A virtual clock only gives the input/output delays a reference: the block is
# asynchronous and the C-element join tree has no loop at this level.
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.20 [all_inputs]
set_load 0.010 [all_outputs]
set_max_transition 1.50 [current_design]
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
