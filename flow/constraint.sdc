# ------------------------------------------------------------------------------
# constraint.sdc   sar_ctrl timing at 16 MHz
# ------------------------------------------------------------------------------

current_design sar_ctrl

set clk_period 62.5

# ==============================================================================
# Clocks
# ==============================================================================

create_clock -name clk -period $clk_period [get_ports clk]

# The comparator strobe is cmp_en_latched & ~clk, so it rises on the falling
# edge of clk. As a combinational generated clock it takes its latency from the
# inverter and gate path only, never through the enable latch.
create_generated_clock -name cmp_clk -combinational -invert -source [get_ports clk] [get_ports cmp_clk]

# ==============================================================================
# Derates
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Drivers and loads
# ==============================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ==============================================================================
# Port budgets
# ==============================================================================
# The digital ports get a fifth of the period on each side, counted from the
# mean clock arrival at the registers.

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set port_budget [expr {0.2 * $clk_period}]

set digital_inputs [get_ports {trim_load trim_hm_in[*] trim_ml_in[*] trim_os_in[*] hold hold_code[*]}]
set digital_outputs [get_ports {sample cal dp[*] dn[*] trim_hm[*] trim_ml[*] trim_os[*]
                                dout[*] dout_valid cal_done cal_error}]

set_input_delay  {*}$outside -max $port_budget $digital_inputs
set_input_delay  {*}$outside -min 0.0          $digital_inputs
set_output_delay {*}$outside -max $port_budget $digital_outputs
set_output_delay {*}$outside -min 0.0          $digital_outputs

# The comparator's hold latch changes only after the strobe rises, and its
# decision takes at most the strobe's budget of 10 ns.
set_input_delay -clock cmp_clk -max 10.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.0  [get_ports cmp]

# rst_n is asynchronous and released through the two-stage synchronizer, so
# only its delay is bounded and its removal check is dropped.
set_max_delay $port_budget -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ==============================================================================
# Comparator clock gate
# ==============================================================================
# OpenSTA infers no clock gating check on the strobe gate, because its output
# reaches no register, so both sides are set as data checks against clk at the
# gate. The latch output may change only while clk is high at the gate: after
# it rises and before it falls, or cmp_clk glitches or is clipped.
set strobe_latch  [get_cells -of_objects [get_pins -of_objects [get_nets cmp_en_latched] -filter "direction == output"]]
set strobe_enable [get_pins -of_objects [get_nets cmp_en_latched] -filter "direction == input"]
if {[llength $strobe_enable] != 1} {
    error "cmp_en_latched should drive the strobe gate alone"
}
foreach pin [get_pins -of_objects [get_cells -of_objects $strobe_enable] -filter "direction == input"] {
    if {[get_full_name $pin] ne [get_full_name $strobe_enable]} {
        set strobe_clock $pin
    }
}
set_data_check -fall_from $strobe_clock -to $strobe_enable -setup 0.0
set_data_check -rise_from $strobe_clock -to $strobe_enable -hold  0.0

# OpenSTA times a data check as zero-cycle: with no multicycle the setup edge
# is the clk fall before the launching rise, and the hold check takes the next
# launch against that rise. A setup multicycle of 1 moves the setup edge onto
# the fall in the launching cycle (2 would move it a period further), and -1
# brings the hold check back onto the launching rise.
set_multicycle_path  1 -setup -from $strobe_latch
set_multicycle_path -1 -hold  -from $strobe_latch
