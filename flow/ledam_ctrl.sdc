# Ledam controller constraints

source /opt/signoff/sdc.tcl

# Clocks
# div runs up to 333 MHz while a band search runs at the fast corner.
create_clock -name refck -period 10.0 [get_ports refck]
create_clock -name div -period 3.0 [get_ports div]
create_clock -name bus_clk -period 20.0 [get_ports bus_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port groups
set async_inputs [get_ports {rst_n won late early parked state3 state2 state1 state0}]
set bus_inputs [get_ports {bus_sel bus_we bus_addr[*] bus_wdata[*]}]
set bus_outputs [get_ports {bus_rdata[*] bus_err}]
set div_outputs [get_ports {pump_up pump_dn}]
set gated_outputs [get_ports {cp_en inj_en gate_en}]
set ref_outputs [get_ports {bias_en ring_en cnt_rst_n acq preset trickle ratio1 ratio0
  band3 band2 band1 band0 trim3 trim2 trim1 trim0 cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0}]

# Bus ports, a fifth of the bus period outside
set bus_outside [at_mean_arrival bus_clk]
set_input_delay {*}$bus_outside -max 4.0 $bus_inputs
set_input_delay {*}$bus_outside -min 0.0 $bus_inputs
set_output_delay {*}$bus_outside -max 4.0 $bus_outputs
set_output_delay {*}$bus_outside -min 0.0 $bus_outputs

# Analog controls, a fifth of their clock's period into the blocks
# cp_en, inj_en and gate_en are cleared by the div domain's ref_lost and cp_en follows the
# forced pump windows, so they are timed against div like pump_up and pump_dn.
set ref_outside [at_mean_arrival refck]
set div_outside [at_mean_arrival div]
set_output_delay {*}$ref_outside -max 2.0 $ref_outputs
set_output_delay {*}$ref_outside -min 0.0 $ref_outputs
set_output_delay {*}$div_outside -max 0.6 [concat $div_outputs $gated_outputs]
set_output_delay {*}$div_outside -min 0.0 [concat $div_outputs $gated_outputs]

# Asynchronous inputs
# Each enters through a two-flop synchroniser or a reset synchroniser, so only its wire
# delay is bound, to the div period, and it has no hold check.
set_input_delay {*}$ref_outside 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 3.0
set_false_path -hold -from $async_inputs

# Crossings between the three asynchronous clocks
# Every crossing is a two-flop synchroniser, a Gray count or handshake data held until
# acknowledged. Each path is bound to the faster clock's period, so a Gray count's bits
# arrive within one count, and has no hold check.
set periods {refck 10.0 div 3.0 bus_clk 20.0}
foreach from [dict keys $periods] {
  foreach to [dict keys $periods] {
    if {$from eq $to} continue
    set bound [expr {min([dict get $periods $from], [dict get $periods $to])}]
    set_max_delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to] $bound
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}
