# ----------------------------------------------------------------------------
# constraint.sdc: 32 MHz sequencer clock and port budgets
# ----------------------------------------------------------------------------

create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# EN and DET are asynchronous and pass synchronizers, so half a period
# serves as their budget.
set_input_delay  15.0 -clock clk [get_ports {en det}]
set_output_delay 10.0 -clock clk [get_ports {boost det_en ready timeout}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {en det}]
set_load 0.01 [get_ports {boost det_en ready timeout}]
