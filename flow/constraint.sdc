current_design nelquo_logic

set clk_period 3.2
create_clock -name clk312 -period $clk_period [get_ports clk312]
set_clock_uncertainty -setup 0.1 [get_clocks clk312]
set_clock_uncertainty -hold 0.05 [get_clocks clk312]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# cal_en holds the sampler's 500 fF MIM capacitor that keeps it on vss, with about 40 fF of
# pass-gate and select gates beside it
set_load 0.55 [get_ports cal_en]

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk312]

set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_wr}]
set bus_outputs [get_ports {reg_rdata[*] word_en}]
set rails [get_ports {rail_msb[*] rail_lsb[*]}]
set controls [get_ports {trim_msb[*] trim_lsb[*] thr_code[*] ofs_trim[*] mon_phase[*] cal_en}]

# The bus master drives the register bus from its own registers on clk312, placed beside this
# block: 1.0 ns covers their clock to output at the slow corner and a short wire. The address
# decode, the write enables and the read multiplexer take the rest of the cycle.
set_input_delay {*}$outside -max 1.0 $bus_inputs
set_input_delay {*}$outside -min 0.1 $bus_inputs

# The data word comes from logic on clk312 and word_en and the read data go back to it. Each
# side is given half the period, which covers a register's clock to output and a wire across the die.
set_input_delay {*}$outside -max 1.6 [get_ports {word[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {word[*]}]
set_output_delay {*}$outside -max 1.6 $bus_outputs
set_output_delay {*}$outside -min 0.0 $bus_outputs

# rst_n is released by a synchroniser on clk312, so recovery and removal are timed like data
set_input_delay {*}$outside -max 1.6 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# The 8:4 captures the rails on the falling edge, and the serializer bench holds it to rail
# arrivals from 0.2 to 1.2 ns after the rising edge. The hold check is made against the falling
# edge before the launch (-1.6 ns), so -1.8 ns keeps the rails from changing before 0.2 ns.
set_output_delay {*}$outside -clock_fall -max 0.4 $rails
set_output_delay {*}$outside -clock_fall -min -1.8 $rails

# mon_dec leaves the sampler's last flip-flop on the falling edge. Its clock to output is
# 0.2 to 0.33 ns, and 0.6 ns also allows for the wire and the offset between the analog clock
# buffer and the logic's tree.
set_input_delay {*}$outside -clock_fall -max 0.6 [get_ports {mon_dec[*]}]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports {mon_dec[*]}]

# The analog controls are static codes that the self-test waits many word clocks on. Half the
# period keeps every bit of a code in the same cycle.
set_output_delay {*}$outside -max 1.6 $controls
set_output_delay {*}$outside -min 0.0 $controls
