# ------------------------------------------------------------------------------
# sta_power.tcl    OpenSTA power from a built Liberty
# ------------------------------------------------------------------------------
#
# sta -no_init -exit tests/sta_power.tcl, with LIBERTY set to the file

read_liberty $env(LIBERTY)
read_verilog tests/cases/sta_power.v
link_design sta_power
create_clock -name clk -period 10.0
set_input_delay 0.5 -clock clk [all_inputs]
set_output_delay 0.5 -clock clk [all_outputs]
set_input_transition 0.07 [all_inputs]
set_load 0.005 [all_outputs]
set_power_activity -input -activity 0.5
report_power
