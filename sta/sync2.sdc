# sync2 constraints at the period $period (ns)

# define the two clock phases
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports CLK]
create_clock -name CLK_N -period $period -waveform [list [expr {$period / 2.0}] $period] [get_ports CLK_N]
set_clock_transition 0.05 [get_clocks {CLK CLK_N}]

# drive D and load Q
set_input_delay 0.2 -clock CLK [get_ports D]
set_input_transition 0.1 [get_ports D]
set_load 0.0015 [get_ports Q]

# time the last stage into the load on Q
set_output_delay 0 -clock CLK [get_ports Q]
