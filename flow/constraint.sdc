# Shift register block: one clock on CLK, 10 ns (100 MHz).
# Inputs arrive and outputs are taken 2 ns from the clock edge; loads 10 fF.
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]
set_input_delay 2.0 -clock CLK [get_ports {mode DR DL RESET}]
set_output_delay 2.0 -clock CLK [get_ports {Q0 Q1 Q2 Q3 Q3R Q3X Q3Y}]
set_input_transition 0.2 [get_ports {mode DR DL RESET CLK}]
set_load 0.010 [get_ports {Q0 Q1 Q2 Q3 Q3R Q3X Q3Y}]
