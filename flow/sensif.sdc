# sensif (make synth-block): one clock on CLK. The period is the one the
# block closes at ss (mos_ss 3.0 V 125 C) after routing; docs/synth_block.md
# reports the slack at each corner. Inputs arrive / outputs are taken 20 %
# of the period from the clock edge; loads 10 fF.
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]
set io [expr {0.2 * $clk_period}]
set_input_delay $io -clock CLK [get_ports {RST_N SCK CS_N MOSI EVT}]
set_output_delay $io -clock CLK [get_ports {MISO IRQ GPO[*]}]
set_input_transition 0.2 [get_ports {RST_N SCK CS_N MOSI EVT CLK}]
set_load 0.010 [get_ports {MISO IRQ GPO[*]}]
