current_design crlpf_logic

set period 5.0

create_clock -name clk -period $period [get_ports clk]

# en is asynchronous; the synchroniser's output is timed into the reset pins
# as recovery and removal
set_false_path -from [get_ports en]

set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {q[*] hq err}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
