# Wake-up sequencer: CLK at 128 kHz
current_design pewmod_seq

set clk_name CLK
set clk_port_name CLK
set clk_period 7812.5
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

# PD and BOK are asynchronous to CLK at any phase. They only clear the flops (and make EN through a
# gate), and the first two stages of the shift register synchronise their release, so no path from them
# is timed.
set_false_path -from [get_ports {PD BOK}]

# RST, RSTB and READY come straight from flops and are read within the same clock
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [get_ports {RST RSTB READY}]
set_load 0.02 [all_outputs]
