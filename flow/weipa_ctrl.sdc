# weipa_ctrl constraints (OpenSTA / OpenROAD), one conversion clock of 20 MS/s.
current_design weipa_ctrl

# CLK: 50 ns. Registers on both edges (even stages are captured on the falling edge and cross to the
# rising-edge domain half a period later), so the tightest internal paths get 25 ns.
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# Comparator digits: each latch fires on an early phase edge, about half a period before the edge that
# samples it (WEIPA architecture, Controller). Budget: 10 ns after CLK rise at most (latch decision,
# SR latch and route), 1 ns at least.
set digits [get_ports {dhi[*] dlo[*] flash[*]}]
set_input_delay -max 10.0 -clock clk $digits
set_input_delay -min 1.0 -clock clk $digits
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [concat $digits [get_ports pd]]

# DOUT and VALID are read at the next CLK rise: 10 ns kept for the reader, 20 fF each.
set_output_delay -max 10.0 -clock clk [get_ports {dout[*] valid}]
set_output_delay -min 0.0 -clock clk [get_ports {dout[*] valid}]
set_load 0.02 [get_ports {dout[*] valid}]

# PD is asynchronous by design (WEIPA architecture, Controller): it clears every register at once and
# may fall at any time. Its release reaches only reset pins: the synchroniser's second flop holds 0 at
# its input while it leaves reset, the first one may go metastable and is resolved by the second, and the
# data registers that leave reset in different clocks are flushed long before VALID rises 2 + 12 clocks
# later. No clock relation of PD is required, so no path from it is timed.
set_input_delay 0.0 -clock clk [get_ports pd]
set_false_path -from [get_ports pd]

# 5 % on-chip variation on every cell and net delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
