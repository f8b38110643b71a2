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

# early is sampled on the rising edge of clk_ctrl. It moves 1.13 to 1.33 ns
# after each CLK0 rising edge (1876.2 ps apart at 533 MHz), and clk_ctrl rises
# 302.5 to 501.7 ps after one (div8 bench, ff_cold and ss_hot), so early is
# stable from 0.849 ns before each rising edge at the clk_ctrl pin to 0.628 ns
# after it. The maximum counts from the previous rising edge. Both signals
# come from CLK0 edges outside the block, so the delays are taken against the
# clock port, and the clock tree inside the block delays the sampling edge.
set early_setup 0.849
set early_hold  0.628
set_input_delay -clock clk_ctrl -max [expr {$ctrl_period - $early_setup}] [get_ports early]
set_input_delay -clock clk_ctrl -min $early_hold [get_ports early]

# ------------------------------------------------------------------------------
# Code register crossing
# ------------------------------------------------------------------------------

# A word and its upd leave on a clk_ctrl rising edge, a divider rise delay
# d_r after a CLK0 edge, and the code registers copy only while clk_ctrl is
# low. Away from lock a master latch can shut any time after clk_ctrl falls,
# four reference periods and a divider fall delay d_f after that CLK0 edge.
# The update latch shares the master's enable, so a copy needs upd and not
# clk_ctrl inside the same aperture as d, which runs from t_su to t_h after
# the closing tap edge (-93.7 and 194.0 ps, codereg bench, ss_hot). The word
# must therefore settle within 4T + d_f - d_r - (t_su + t_h) of the clk_ctrl
# edge at the pin, with T, d_f and d_r at 533 MHz, ss_hot. The delay of the
# register gate behind clk_ctrl is not credited, and the clock tree of the
# block counts against the budget.
set reference_period 1.8762
set divider_fall     0.5875
set divider_rise     0.5017
set latch_setup      -0.0937
set latch_hold       0.1940
set latch_aperture   [expr {$latch_setup + $latch_hold}]
set code_budget [expr {4 * $reference_period + $divider_fall - $divider_rise - $latch_aperture}]
set_output_delay -clock clk_ctrl -max [expr {$ctrl_period - $code_budget}] $code_outputs

# The last copy is taken by a closing edge whose aperture still sees the gate
# open, and the gate shuts at most 309 ps after clk_ctrl rises (its buffer and
# two gates at ss_hot, measured on the 533 MHz codereg deck). A word must
# therefore hold for that delay and the aperture after the clk_ctrl edge,
# which is a negative minimum output delay.
set gate_delay_max 0.309
set_output_delay -clock clk_ctrl -min [expr {-($gate_delay_max + $latch_aperture)}] $code_outputs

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
