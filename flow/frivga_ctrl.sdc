current_design frivga_ctrl

# virtual clock, the block has no clock port
create_clock -name vclk -period 10

# inputs come from the receiver's logic through a buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock vclk -min 2 [all_inputs]
set_input_delay -clock vclk -max 2 [all_inputs]

# outputs drive the analog switches' gates; cc_high and cc_low each carry two 80 um by 1 um
# miller switches and two lead-capacitor switches
set_load 0.020 [all_outputs]
set_load 1.2 [get_ports {cc_high cc_low}]
set_output_delay -clock vclk -min 2 [all_outputs]
set_output_delay -clock vclk -max 2 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
