// Gate netlist with pins out of the kit order

module tiny(clk, a, b, y, q);
  input clk;
  wire clk;
  input a;
  input b;
  output y;
  output q;
  wire n1;
  wire tie;
  wire [1:0] state;
  wire \held[0] ;

  sky130_fd_sc_hd__nand2_1 g1 (
    .Y(n1),
    .B(b),
    .A(a)
  );
  sky130_fd_sc_hd__a21oi_1 g2 (
    .Y(state[0]),
    .B1(n1),
    .A2(\held[0] ),
    .A1(a)
  );
  sky130_fd_sc_hd__dfrtp_1 r1 (
    .Q(state[1]),
    .RESET_B(tie),
    .D(state[0]),
    .CLK(clk)
  );
  sky130_fd_sc_hd__conb_1 t1 (
    .HI(tie)
  );
  sky130_fd_sc_hd__inv_1 g3 (
    .Y(\held[0] ),
    .A(q)
  );
  assign q = state[1];
  assign y = n1;
endmodule
