# sbq_clkdiv timing constraints

set period 15625.0
set io_delay [expr {0.2 * $period}]

create_clock -name mclk -period $period [get_ports mclk]

# div and rst are asynchronous to mclk, and each passes through two flops
set_input_delay $io_delay -clock mclk [get_ports {rst div[*]}]
set_output_delay $io_delay -clock mclk [get_ports clk_b]
