# ------------------------------------------------------------------------------
# constraint.sdc : clocks, ports and crossings of dll_logic
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design dll_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# clk_ctrl is the 533 MHz reference divided by 8
set ctrl_period 15.01
set bus_period  10.0

create_clock -name clk_ctrl -period $ctrl_period [get_ports clk_ctrl]
create_clock -name pclk     -period $bus_period  [get_ports pclk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set loop_inputs  [get_ports {rst_n q[*] preset_high}]
set bus_inputs   [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set code_outputs [get_ports {c[*] f[*] upd}]
set bus_outputs  [get_ports {prdata[*] pready pslverr}]
set loop_outputs [get_ports {tdc_en line_en lock coarse[*] fine[*] coarse_pub[*] fine_pub[*]
                             loss underflow overflow mode[*] fpc_even[*] fpc_odd[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk_ctrl pclk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $loop_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports early]

# Estimated wire and gate loads. A code line reaches the master latches of the
# code registers across the core (20 fF), the other ports a neighbour (10 fF).
set_load 0.020 $code_outputs
set_load 0.010 $bus_outputs
set_load 0.010 $loop_outputs

# ------------------------------------------------------------------------------
# Detector input
# ------------------------------------------------------------------------------

# early is sampled by the falling-edge flop of dll_ctrl. It moves 1.13 to 1.33
# ns after each CLK0 rising edge and clk_ctrl falls 0.29 to 0.49 ns after one,
# so early is stable from 0.99 ns before each falling edge at the clk_ctrl
# pin to 0.77 ns after it. The maximum counts from the previous falling edge.
set_input_delay -clock clk_ctrl -clock_fall -max [expr {$ctrl_period - 0.99}] [get_ports early]
set_input_delay -clock clk_ctrl -clock_fall -min 0.77 [get_ports early]

# ------------------------------------------------------------------------------
# Code register crossing
# ------------------------------------------------------------------------------

# A word and its upd leave on a clk_ctrl rising edge, which follows a CLK0
# rising edge by the divider delay (424.6 ps at ss_hot). In lock the master
# latches of the code registers sample on the next CLK0 edge, 1876.2 ps after
# the first at 533 MHz. The latch is allowed the 386.6 ps in which a latch of
# the block passes a new word to its line at ss_hot, since its own setup time
# is not measured. That leaves 1065 ps from the clk_ctrl edge at the pin.
set code_budget 1.065
set_output_delay -clock clk_ctrl -max [expr {$ctrl_period - $code_budget}] $code_outputs

# The next word leaves after the CLK0 edge that samples the last one, by at
# least the divider delay (265.9 ps at ff_cold). The clock buffer of the
# latches and their hold time must fit in it, which was not simulated.
set_output_delay -clock clk_ctrl -min 0.0 $code_outputs

# ------------------------------------------------------------------------------
# Other ports
# ------------------------------------------------------------------------------

# A fifth of the period outside, counted from the registers' mean clock
# arrival once the tree is built
set ctrl_outside [at_mean_arrival clk_ctrl]
set_input_delay  {*}$ctrl_outside -max [expr {0.2 * $ctrl_period}] $loop_inputs
set_input_delay  {*}$ctrl_outside -min 0.0 $loop_inputs
set_output_delay {*}$ctrl_outside -max [expr {0.2 * $ctrl_period}] $loop_outputs
set_output_delay {*}$ctrl_outside -min 0.0 $loop_outputs

set bus_outside [at_mean_arrival pclk]
set_input_delay  {*}$bus_outside -max [expr {0.2 * $bus_period}] $bus_inputs
set_input_delay  {*}$bus_outside -min 0.0 $bus_inputs
set_output_delay {*}$bus_outside -max [expr {0.2 * $bus_period}] $bus_outputs
set_output_delay {*}$bus_outside -min 0.0 $bus_outputs

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# pclk and clk_ctrl are asynchronous. Every crossing passes a two-flop
# synchroniser or a word that a synchronised toggle hands over, so each path
# between the domains is bounded by the bus period, which keeps the skew of
# a word well under the two edges of its synchroniser, and has no hold check.
set_max_delay $bus_period -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks clk_ctrl]
set_max_delay $bus_period -ignore_clock_latency -from [get_clocks clk_ctrl] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk_ctrl]
set_false_path -hold -from [get_clocks clk_ctrl] -to [get_clocks pclk]

# The CODE register is written only while the logic is in reset or Off, or
# ahead of RECALIBRATE, so it is static while it drives the code ports.
set_false_path -from [get_clocks pclk] -to $code_outputs

# preset_high is static from reset to the coarse load, and the code ports
# follow it only in Preset.
set_false_path -from [get_ports preset_high] -to $code_outputs

# The resets assert asynchronously, and every release passes a two-flop
# synchroniser. Their assertion is bounded by the shorter period.
set_max_delay $bus_period -ignore_clock_latency -from [get_ports {presetn rst_n}]
set_false_path -hold -from [get_ports {presetn rst_n}]
