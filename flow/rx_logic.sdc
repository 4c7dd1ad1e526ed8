# rx_logic constraints, times in ps and loads in fF

set clk_period 1333
set unit_interval 83.3

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Deserialiser outputs
# The deserialisers' outputs change 8.0 to 29.3 ps before clk_word falls, because clk_word leaves the
# divider through two more inverters. The slow corners give the earliest change (-29.3 ps at ss_105c)
# and the fast ones the latest (-8.0 ps at ff_0c), so both bounds take the envelope of the four corners.
# The figures are from `build/venv/bin/python flow/deser_clock_to_q.py`, which runs benches/deser_tb.sp
# at ss_105c, ss_0c, ff_0c and ff_105c, on the deck of commit 0c7d476. Deser O loads one UI after deser E.
set deser_max -8.0
set deser_min -29.3
set even_inputs [get_ports {data[0] data[2] data[4] data[6] data[8] data[10] data[12] data[14] err_e}]
set odd_inputs [get_ports {data[1] data[3] data[5] data[7] data[9] data[11] data[13] data[15] err_o}]
set_input_delay -clock clk -clock_fall -max $deser_max $even_inputs
set_input_delay -clock clk -clock_fall -min $deser_min $even_inputs
set_input_delay -clock clk -clock_fall -max [expr {$unit_interval + $deser_max}] $odd_inputs
set_input_delay -clock clk -clock_fall -min [expr {$unit_interval + $deser_min}] $odd_inputs

# Register port and status
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set bus_outputs [get_ports {reg_rdata[*] busy trained failed fail_cause[*]}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $bus_inputs
set_input_delay -clock clk -min 0 $bus_inputs
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $bus_outputs
set_output_delay -clock clk -min 0 $bus_outputs

# DAC codes
# The codes are static levels to the DACs, which settle over SETTLE_WORDS words. A bound of one word
# from the launching clock edge keeps every bit of a code inside the word in which it changed.
set code_outputs [get_ports {tap1_t[*] tap2_s tap2_t[*] tap3_s tap3_t[*] tap4_s tap4_t[*] tap5_s tap5_t[*]
  dlev[*] trim_de[*] trim_do[*] trim_ee[*] trim_eo[*] cal}]
set_max_delay $clk_period -to $code_outputs

# Reset
# rst_n only clears the two-stage release synchroniser, so its timing is free.
set_false_path -from [get_ports rst_n]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [delete_from_list [all_inputs] [get_ports clk]]
set_load 2.0 [all_outputs]
