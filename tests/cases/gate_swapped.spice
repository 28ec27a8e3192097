* Known answer for gate_swapped.v, pins in the kit order
.subckt tiny clk a b y q vccd vssd
Xg1 a b vssd vssd vccd vccd y sky130_fd_sc_hd__nand2_1
Xg2 a held_0_ y vssd vssd vccd vccd state_0_ sky130_fd_sc_hd__a21oi_1
Xr1 clk state_0_ tie vssd vssd vccd vccd q sky130_fd_sc_hd__dfrtp_1
Xt1 vssd vssd vccd vccd tie open_t1_LO sky130_fd_sc_hd__conb_1
Xg3 q vssd vssd vccd vccd held_0_ sky130_fd_sc_hd__inv_1
.ends tiny
