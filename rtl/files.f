rtl/nelquo_pkg.sv
rtl/nelquo_gearbox.sv
rtl/nelquo_prbs.sv
rtl/nelquo_checker.sv
rtl/nelquo_flip_search.sv
rtl/nelquo_offset_loop.sv
rtl/nelquo_level_loop.sv
rtl/nelquo_lock.sv
rtl/nelquo_scan.sv
rtl/nelquo_sequencer.sv
rtl/nelquo_registers.sv
rtl/nelquo_logic.sv
