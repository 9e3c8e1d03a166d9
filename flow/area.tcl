# area of each module at the slow corner, mapped with its hierarchy kept (yosys -c flow/area.tcl)
yosys -import

set results $::env(RESULTS_DIR)
set liberty $::env(AREA_LIBERTY)

read_rtlil $results/1_1_yosys_canonicalize.rtlil
hierarchy -check -top nelquo_logic
synth -top nelquo_logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
tee -o $::env(REPORTS_DIR)/synth_area_by_module.txt stat -liberty $liberty
