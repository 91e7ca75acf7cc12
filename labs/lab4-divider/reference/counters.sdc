# Lab 4 counters: clk is the prescaler output, 62.5 MHz at fin = 2 GHz
# (16 ns).  Constrained at 10 ns for margin.
current_design divider_counters
set clk_period 10.0
create_clock -name fck -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * 0.2}] -clock fck [get_ports {s[*] rst_n}]
set_output_delay [expr {$clk_period * 0.2}] -clock fck [get_ports {mc out}]
