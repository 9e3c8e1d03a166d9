set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -cell_delay 1.0300
set_timing_derate -early -net_delay -clock 0.9600
set_timing_derate -early -net_delay -data 0.9600
set_timing_derate -late -net_delay 1.0500
set_timing_derate -late -cell_delay 1.0800 [get_cells {gearbox.held[0]$_DFFE_PN0P_}]
