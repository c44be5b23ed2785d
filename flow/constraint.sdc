current_design thrisk_digital

# ps and fF, the units of the ASAP7 Liberty
set clk_period 640

create_clock -name clk_ser -period $clk_period [get_ports clk_ser]

# clk_ser comes from a div2 in thrisk_tx, whose edge at ss is taken as 25 ps
set_input_transition 25 [get_ports clk_ser]

set inputs [all_inputs -no_clocks]
set ser_outputs [get_ports {ser_d[*]}]
set other_outputs [get_ports {reg_rdata[*] word_clk link_ready err[*] scan_req scan_thr[*]
                              pu_code[*] pd_code[*] slice_sel[*] cmp_trim[*] cmp_clk cal_sel[*] rep_en}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs

# about 20 um of wire and one gate beyond each output
set_load 4 [all_outputs]

# The 32:16 stage launches ser_d on the rising edge of clk_ser, and the first ser16to4 stage
# captures it on the falling edge 320 ps later, clocked through buffers matched to the one that
# drives clk_ser. Its window is measured on the transistors from the clk_ser port's rising edge, with
# the routed tree's load on clk_ser (handoff bench). The late edge is the last arrival that the
# bench captured whole at ss (capture_latest_ps 284.2, first lost 286.7, on b74a96e), and the early
# edge the earliest captured at ff, 335.1 ps before the port's edge.
set capture_latest 284.2
set capture_earliest -335.1
set_output_delay -clock clk_ser -clock_fall -max [expr {$clk_period / 2 - $capture_latest}] $ser_outputs
set_output_delay -clock clk_ser -clock_fall -min [expr {-$clk_period / 2 - $capture_earliest}] $ser_outputs

# The host, the register port and the bench receiver sit on clk_ser trees balanced to this one,
# so the other ports count from the mean clock arrival at the registers. A neighbour's flop at
# the boundary takes about 30% of the period (192 ps) for its clock-to-output or setup and
# the wire, and the logic keeps the rest. A minimum of 0 takes that flop as clocked with ours.
# The codes and selects to thrisk_tx are held for many cycles and take the same budget.
# cmp_out and rst_n are asynchronous, but each lands on a synchroniser whose first stage is timed.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ser]
set boundary [expr {0.3 * $clk_period}]

set_input_delay {*}$outside -max $boundary $inputs
set_input_delay {*}$outside -min 0 $inputs

set_output_delay {*}$outside -max $boundary $other_outputs
set_output_delay {*}$outside -min 0 $other_outputs
