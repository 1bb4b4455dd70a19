# ------------------------------------------------------------------------
# cutlo_ctrl.sdc   Constraints of the control logic
# ------------------------------------------------------------------------

set ref_period   10.183
set div_period   8.421
set logic_period [expr {2.0 * $ref_period}]
set io_delay     [expr {0.2 * $logic_period}]

# ------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The logic clock is the toggle flip-flop's output, and the tree builder
# takes this pin as the root of a tree of its own. It skips the net when a
# port buffer shares it, so the flow buffers inputs only.
create_generated_clock -name clk_logic -source [get_ports ref_clk] -divide_by 2 \
    [get_pins {clk_logic$*/Q}]

# Oscillator over 32 at the top of the search, 3.8 GHz, the fastest the
# edge counters see
create_clock -name div_clk -period $div_period [get_ports div_clk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set outputs    [get_ports {rdata[*] en_bias en_osc en_div en_tspc hold en_pfd bank[*] tail[*] icp[*] lock
                           out_of_range amp_error}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# The register bus master runs on clk_logic, which this block exports
set_input_delay -max $io_delay -clock clk_logic $bus_inputs
set_input_delay -min 0.0       -clock clk_logic $bus_inputs

# Every output comes from clk_logic registers. The enables, codes and
# flags go to analog blocks and rdata to the bus master.
set_output_delay -max $io_delay -clock clk_logic $outputs
set_output_delay -min 0.0       -clock clk_logic $outputs

# clk_logic is the clock itself and gets no delay. rst_n is asynchronous
# and reaches only the reset synchronizers (cutlo_reset_sync), which
# release on their own clock. Its bound is set with the crossings.
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]

# amp_high leaves the comparator's latch on ref_in's rising edge, the edge
# that also raises clk_logic, after a regeneration time that grows as the
# tank's swing nears the threshold. It reaches only the first stage of its
# synchronizer (u_amplitude.u_high). Its bound is set with the crossings.
set_input_delay 0.0 -clock ref_clk [get_ports amp_high]

# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------
# Each crossing is bounded by one div_clk period of data path, which keeps
# a changing bit within one sample of the receiving clock. Hold across
# clocks of no fixed phase means nothing, so it is cut on the same paths.

# Reset release into both stages of every reset synchronizer. The second
# stage samples a held 0 while the first one settles.
set_max_delay -ignore_clock_latency $div_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Comparator into the first stage of its clk_logic synchronizer. Its
# decision can land on any clk_logic edge, so only the path is bounded.
set_max_delay -ignore_clock_latency $div_period -from [get_ports amp_high]
set_false_path -hold -from [get_ports amp_high]

# Search and lock windows (clk_logic and the falling ref_clk) into the
# first stage of each edge counter's window synchronizer (cutlo_sync)
set window_stages [get_pins {u_search_rise.u_window.stage$*/D u_search_fall.u_window.stage$*/D
                             u_lock_rise.u_window.stage$*/D}]
set_max_delay -ignore_clock_latency $div_period -to $window_stages
set_false_path -hold -to $window_stages

# Count labels (div_clk) into the first stage of their clk_logic
# synchronizers in the search and the lock detector
set label_stages [get_pins {u_search.u_rise_label.stage$*/D u_search.u_fall_label.stage$*/D
                            u_lock_detect.u_label.stage$*/D}]
set_max_delay -ignore_clock_latency $div_period -to $label_stages
set_false_path -hold -to $label_stages

# Held counts (div_clk), read by clk_logic only after their label has
# passed its synchronizer, at least two logic cycles after the count last
# changed
set held_counts [get_cells {u_search_rise.count[*]$* u_search_fall.count[*]$* u_lock_rise.count[*]$*}]
set_max_delay -ignore_clock_latency $div_period -from $held_counts
set_false_path -hold -from $held_counts
