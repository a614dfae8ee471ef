# clock net kept unbuffered
set_cts_config -skip_nets clk
