# The phase generator's dead times and lags were simulated on these cells, so no step may resize,
# remove or replace one. Every hand-instantiated cell is named u_*, and only the registers and
# the tie cell are left to the flow.
set_dont_touch [get_cells u_*]
