# arkpeak_logic constraints, in ps and fF

current_design arkpeak_logic

# clocks
create_clock -name clk2g -period 500 [get_ports clk2g_i]
create_clock -name cfg_clk -period 10000 [get_ports cfg_clk_i]
set_clock_uncertainty -setup 10 [get_clocks clk2g]
set_clock_uncertainty -hold 5 [get_clocks clk2g]
set_clock_uncertainty -setup 50 [get_clocks cfg_clk]
set_clock_uncertainty -hold 10 [get_clocks cfg_clk]
set_input_transition 20 [get_ports clk2g_i]
set_input_transition 40 [get_ports cfg_clk_i]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 3 [all_outputs]

# d8 and word_clk must land 15 to 450 ps after clk2 at clk2g_i, which is the divider output,
# so the clock tree counts in full and these two budgets are taken from the port.
set clk2g_outputs [get_ports {d8_o[*] word_clk_o}]
set_output_delay -clock clk2g -max 50 $clk2g_outputs
set_output_delay -clock clk2g -min -15 $clk2g_outputs

# The retimer's cfg bus and the core's word come from registers on their own trees of the
# same clocks, so the other budgets count from the mean clock arrival at the registers. Before
# the tree is built these are plain -clock budgets.
source /opt/signoff/sdc.tcl
set cfg_outside [at_mean_arrival cfg_clk]
set core_outside [at_mean_arrival clk2g]

# core word, launched on word_clk_o rising and taken three clk2g cycles later
set_input_delay {*}$core_outside -max 1000 [get_ports {word_i[*]}]
set_input_delay {*}$core_outside -min 0 [get_ports {word_i[*]}]
# The core launches on word_clk (phase 0) and the word is taken in phase 2, three cycles on.
# The next launch comes one cycle after the capture, so the hold edge is the capture before.
set_multicycle_path -setup 3 -from [get_ports {word_i[*]}]
set_multicycle_path -hold 3 -from [get_ports {word_i[*]}]

# cfg bus, reset and analog controls
set cfg_inputs [get_ports {rst_ni cfg_valid_i cfg_write_i cfg_addr_i[*] cfg_wdata_i[*]}]
set_input_delay {*}$cfg_outside -max 2000 $cfg_inputs
set_input_delay {*}$cfg_outside -min 0 $cfg_inputs
set cfg_outputs [get_ports {cfg_rdata_o[*] bias_en_o div_rst_o dcc_code_o[*] dcc_chop_o \
  dcc_strobe_o tap_pre_o[*] tap_main_o[*] tap_post_o[*] ready_o train_req_o}]
set_output_delay {*}$cfg_outside -max 2000 $cfg_outputs
set_output_delay {*}$cfg_outside -min 0 $cfg_outputs

# asynchronous inputs
# dcc_out_i and train_ack_i go straight into two-flop synchronisers on cfg_clk. fom_i is held
# by the partner from before its train_ack toggle until the next train_req, and is taken only
# after the toggle has passed the synchroniser, so one cfg_clk period bounds it.
set_max_delay 500 -ignore_clock_latency -from [get_ports {dcc_out_i train_ack_i}]
set_max_delay 10000 -ignore_clock_latency -from [get_ports {fom_i[*]}]
set_false_path -hold -from [get_ports {dcc_out_i train_ack_i fom_i[*]}]

# clock crossings
# cfg_clk and clk2g are unrelated. The crossings are the req/ack handshake with its
# data_select bundle, the ack back, and the clk2g reset release from div_rst. Each keeps a
# datapath bound of one clk2g period, because the bundle must settle before req has passed
# the two clk2g synchroniser flops.
set_max_delay 500 -ignore_clock_latency -from [get_clocks cfg_clk] -to [get_clocks clk2g]
set_max_delay 500 -ignore_clock_latency -from [get_clocks clk2g] -to [get_clocks cfg_clk]
set_false_path -hold -from [get_clocks cfg_clk] -to [get_clocks clk2g]
set_false_path -hold -from [get_clocks clk2g] -to [get_clocks cfg_clk]

# rst_ni clears the clk2g reset synchroniser, whose two flops then release it on clk2g
set_false_path -from [get_ports rst_ni] -to [get_clocks clk2g]
