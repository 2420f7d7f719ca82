# ocafracmult_ctrl constraints
# Units are the kit's, ps and fF.

# Reference clock, 400 MHz
create_clock -name ref -period 2500 [get_ports ref]

# Ring clock divided by 8
# The period is that of the fastest code the ring can be given at the fast corner: band 0 at the
# top fine code, 8.118 GHz in the band table of the bands bench at ff_0p735v_m40c, sign-off run
# of 40ee568. On that table band search runs the ring at 4.317 GHz at most (search_f_max_ghz of
# the same run, the top fine code of band 16 for 40/4). A trial that reads slow sends the binary
# search on to faster bands, though, and when every trial reads slow it ends on band 0 and
# checks that band's top fine code, so the period covers every code the search can set.
create_clock -name div_clk -period 985 [get_ports div_clk]

set_clock_uncertainty -setup 25 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# Sampler outputs, captured on the falling edge of ref
# The strobe follows the rising edge of ref through pulse_gen and the replica driver of
# phase_sel. From ref to the strobe at the sampler pins takes 51.4 ps at ss_0p665v_125c and
# 31.8 ps at ff_0p735v_m40c (the pulse bench's deck at 40ee568, run again with a measure of
# the ref edge added). The sampler then decides in at most 125.0 ps at ss_0p665v_125c (1 mV at
# 350 mV common mode) and in no less than 33.1 ps at ff_0p735v_m40c (10 mV), from the sampler
# bench at those corners at 40ee568. A larger input decides sooner, but the capture half a
# period later leaves that hold check over a nanosecond.
set_input_delay -clock ref -max 177 [get_ports {samp[*]}]
set_input_delay -clock ref -min 64 [get_ports {samp[*]}]

# Register port, driven from registers on ref
set registers [get_ports {reg_sel reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref -max 1000 $registers
set_input_delay -clock ref -min 50 $registers
set_output_delay -clock ref -max 1000 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref -min 0 [get_ports {reg_rdata[*]}]

# Status, read on ref
set status [get_ports {locked quarter_failed cal_failed ref_lost}]
set_output_delay -clock ref -max 500 $status
set_output_delay -clock ref -min 0 $status

# Codes and controls of the analog blocks, settled well before the next injection
set controls [get_ports {band[*] fine[*] inj_en[*] inj_gate out_sel[*] pw_trim[*]}]
set_output_delay -clock ref -max 500 $controls
set_output_delay -clock ref -min 0 $controls

# Reset and the clock mux acknowledge, both without a clock of their own
set_input_delay -clock ref 0 [get_ports {rst_n out_stopped}]

# rst_n reaches only the clear pins of the reset synchronisers in both domains, whose second
# stage retimes the release, so it is left untimed.
set_false_path -from [get_ports rst_n]

# Crossings between ref and div_clk
# Every crossing is bounded by one div_clk period and has no hold check. The Gray counts of fcount
# and refmon, the single-bit handshakes of refmon and seq and the clock mux acknowledge enter
# two-register synchronisers, and the bound keeps the skew between Gray bits under one sample.
# Synthesis merges the hold synchroniser of seq with the equal one of regs (lost_chain).
set bound 985
set from_div [get_pins {counter.gray_meta*/D registers.lost_chain*/D}]
set to_div [get_pins {monitor.gray_meta*/D monitor.request_meta*/D monitor.ack_meta*/D}]
set stopped [get_pins {sequencer.stopped_chain*/D}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks div_clk] -to $from_div
set_false_path -hold -from [get_clocks div_clk] -to $from_div
set_max_delay -ignore_clock_latency $bound -from [get_clocks ref] -to $to_div
set_false_path -hold -from [get_clocks ref] -to $to_div
set_max_delay -ignore_clock_latency $bound -from [get_ports out_stopped] -to $stopped
set_false_path -hold -from [get_ports out_stopped] -to $stopped

# These crossings have no synchroniser. refmon captures the tracked code and the pull only once the
# reference has been still for six div_clk cycles, and seq takes the held code only after its
# synchroniser has seen the hold, so each word is static when it is captured.
set held [get_pins {monitor.fine_held*/D}]
set loaded [get_pins {sequencer.fine_init*/D}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks ref] -to $held
set_false_path -hold -from [get_clocks ref] -to $held
set_max_delay -ignore_clock_latency $bound -from [get_clocks div_clk] -to $loaded
set_false_path -hold -from [get_clocks div_clk] -to $loaded

# The hold, the held code and the gate it clears leave on div_clk when the reference is lost.
set lost [get_ports {fine[*] inj_gate ref_lost}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks div_clk] -to $lost
set_false_path -hold -from [get_clocks div_clk] -to $lost
