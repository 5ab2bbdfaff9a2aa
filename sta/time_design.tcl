# Time a mapped design in OpenSTA

# Read and link the design
read_liberty $::env(URMA_LIBERTY)
read_verilog $::env(URMA_NETLIST)
link_design $::env(URMA_TOP)
set_cmd_units -time ns -capacitance pF

# Constrain every input to output path
# The bound is loose on purpose. Only the arrival time of the worst path is read.
set_max_delay 1000 -from [all_inputs] -to [all_outputs]
set_input_transition $::env(URMA_INPUT_SLEW) [all_inputs]
set_load $::env(URMA_LOAD) [all_outputs]

# Report the worst path
report_checks -path_delay max -format full -digits 6
