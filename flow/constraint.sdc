# Control logic of the modulator, sky130_fd_sc_hd

# clock, at the high-resolution rate of 4.096 MHz
create_clock -name clk -period 244.140625 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# drive, and the switch gates and wiring of the heaviest phase line (p2b) on every output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd lp q}]
set_load 0.1 [all_outputs]

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# q moves after the rising edge (p1 rises, then the quantizer decides within 20 ns) and is read
# at the falling edge
set_input_delay -clock clk -max 30 [get_ports q]
set_input_delay -clock clk -min 0 [get_ports q]

# DOUT, read half a period later at the rising edge
set_output_delay -clock clk -max 20 [get_ports dout]
set_output_delay -clock clk -min 0 [get_ports dout]

# rst_n and pd assert at once and their release is synchronised by armed and running, so they
# have no clocked check. The bound keeps the clears and sets of all registers within one short
# window.
set_max_delay 20 -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]

# lp is a level from another clock domain and enters a two-flop synchroniser (lp_meta), so it too
# gets only a bound.
set_max_delay 20 -from [get_ports lp]
set_false_path -hold -from [get_ports lp]

# The non-overlap generator is a loop through its two NOR gates. We cut it where the timer's
# own search does, at the p2d input of the p1 NOR, so that every tool times the same paths.
set_disable_timing -from B -to Y [get_cells {u_phases.u_n1}]

# The hold gate keeps itself set through its own A3 input, a loop of one cell, cut the same way.
set_disable_timing -from A3 -to X [get_cells {u_phases.u_hold_latch}]

# Phases, DAC selects and resets drive switches inside the modulator and no register takes them.
# Their order and dead times come from the self-timed generator and are judged at transistor
# level, so they have no clocked check here. Slew and load limits still apply to them.
set_false_path -to [get_ports {p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb rstq}]
