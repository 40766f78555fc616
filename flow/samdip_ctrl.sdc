current_design samdip_ctrl

# Port budgets count from the mean clock arrival at our registers once the tree is
# built, as the host's registers on the same reference tree will see it.
source /opt/signoff/sdc.tcl

# CLOCKS
set clk_period 10.0
set fbclk_period 8.333                     ;# highest feedback rate, 120 MHz

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fbclk -period $fbclk_period [get_ports fbclk]
set_clock_uncertainty -setup 0.2 [all_clocks]   ;# source jitter and tree estimate
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports reg_rdata*]       ;# the host's read bus
set_load 0.05 [get_ports {fast band* trim* dual pump_en preset plev* locked lol cal_fail window}]
set_load 0.10 [get_ports pd]               ;# reaches every analog block

# REGISTER PORT
# The host's registers run on the same reference. Up to 2 ns of its clock-to-output
# and route at the slow corner arrive ahead of our edge, and the read data must reach
# its flops 2 ns before the next edge. The read is combinational, so reg_addr to
# reg_rdata gets the 6 ns left.
set outside [at_mean_arrival clk]
set host_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay {*}$outside -max 2.0 $host_inputs
set_input_delay {*}$outside -min 0.5 $host_inputs
set_output_delay {*}$outside -max 2.0 [get_ports reg_rdata*]
set_output_delay {*}$outside -min 0.1 [get_ports reg_rdata*]

# Status flags are read by the host's registers as well
set status [get_ports {locked lol cal_fail window}]
set_output_delay {*}$outside -max 2.0 $status
set_output_delay {*}$outside -min 0.1 $status

# CONTROL OUTPUTS
# The detector retimes dual on the reference rising edge and pump_en on the falling
# edge, each with a single-phase flop whose setup and route come to 1.5 ns. The other
# codes are levels that the analog blocks take without a clock, held to the next edge
# with 2 ns for the route into the blocks.
set_output_delay {*}$outside -max 1.5 [get_ports dual]
set_output_delay {*}$outside -min 0.0 [get_ports dual]
set_output_delay {*}$outside -clock_fall -max 1.5 [get_ports pump_en]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports pump_en]
set levels [get_ports {pd fast band* trim* preset plev*}]
set_output_delay {*}$outside -max 2.0 $levels
set_output_delay {*}$outside -min 0.0 $levels

# CROSSINGS
# Every crossing between registers keeps a bound of half a feedback period, with no
# hold check. It keeps one Gray bit at most in flight and leaves each sampler most of
# its half cycle. The sources are taken by clock domain, since synthesis renames some
# of the Gray counter's flops, and each synchroniser's first stage by name and count.
set crossing_ns [expr {$fbclk_period / 2}]
set reference_registers [all_registers -clock clk -cells]
set feedback_registers [all_registers -clock fbclk -cells]

proc first_stages {patterns count} {
    set found {}
    foreach cell [all_registers -cells] {
        foreach pattern $patterns {
            if {[string match $pattern [get_full_name $cell]]} { lappend found $cell; break }
        }
    }
    if {[llength $found] != $count} {
        error "samdip_ctrl.sdc: $patterns match [llength $found] registers, not $count"
    }
    return $found
}

proc crossing {from to bound} {
    set_max_delay -ignore_clock_latency -from $from -to $to $bound
    set_false_path -hold -from $from -to $to
}

# Feedback edge counts, Gray coded, and the watchdog flag into the reference domain
crossing $feedback_registers [first_stages fb_edges.gray_sync.meta* 6] $crossing_ns
crossing $feedback_registers [first_stages ref_lost_synchroniser.meta* 1] $crossing_ns

# Reference toggle and the sequencer's hold into the watchdog's samplers
crossing $reference_registers [first_stages {ref_watch.rise_meta* ref_watch.fall_meta* ref_watch.hold_meta*} 3] $crossing_ns

# Reset released in the reference domain, asynchronous to fbclk. Only one Gray bit moves
# at an edge, and the watchdog arms on its first toggle, so either edge is safe.
crossing $reference_registers [all_registers -clock fbclk -async_pins] $crossing_ns

# The watchdog flag also clears pump_en and locked with no reference edge, and is read
# through the CLOCKS register while the reference is stopped. Its ports keep a whole
# reference period, since nothing takes them before the next reference edge.
crossing $feedback_registers [get_ports {pump_en locked reg_rdata[0] reg_rdata[2]}] $clk_period

# ASYNCHRONOUS INPUTS
# far and the window comparators enter through two-flop synchronisers, and rst_n only
# clears the reset pipe, whose release is synchronised. Each gets a zero input delay on
# clk so that no endpoint is left unconstrained, and its crossing's bound replaces it.
set asynchronous_inputs [get_ports {far vctrl_low vctrl_high rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
crossing [get_ports far] [first_stages far_synchroniser.meta* 1] $crossing_ns
crossing [get_ports {vctrl_low vctrl_high}] [first_stages window_watch.level_synchroniser.meta* 2] $crossing_ns
crossing [get_ports rst_n] [first_stages reset_pipe* 2] $crossing_ns
