# Search logic constraints

# Clock
# The comparator clock is at most about 1 MHz. A 100 ns period keeps the logic
# at least ten times faster than any clock the monitor is specified for.
create_clock -name clk -period 100 [get_ports clk]

# Port groups
set decisions [get_ports {above eh_ok}]
set host_inputs [get_ports {rst_n start force code_in[*]}]
set comparator_outputs [get_ports {code[*] ls_en}]
set host_outputs [get_ports {harvest result[*] valid over busy}]

# Drive and load (pF)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $comparator_outputs
set_load 0.005 $host_outputs

# Delays count from the clock at the clk pin, which also clocks the comparator
# directly, so they follow the comparator's edge and not the tree's.

# above and eh_ok come from the output latch and the level shifter, which move
# only after the comparator decides on the rising edge. 10 ns covers a decision
# of a few ns with margin. The search samples them on the falling edge.
set_input_delay -clock clk -max 10 $decisions
set_input_delay -clock clk -min 0 $decisions

# The power manager drives start, force, code_in and rst_n from its own logic
# on the rising edge.
set_input_delay -clock clk -max 10 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs

# code and ls_en move on the falling edge and must be steady 10 ns before the
# next rising edge, so that the switch lines and unit sources of the comparator
# settle through the precharge. They must also hold for 5 ns after the rising
# edge until the decision is latched, hence the negative minimum.
set_output_delay -clock clk -max 10 $comparator_outputs
set_output_delay -clock clk -min -5 $comparator_outputs

# The power manager reads the result on its rising edge
set_output_delay -clock clk -max 10 $host_outputs
set_output_delay -clock clk -min 0 $host_outputs

# Derate 5% on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
