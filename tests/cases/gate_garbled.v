// Gate netlist cut off inside an instance

module tiny(a, y);
  input a;
  output y;
  wire n1;

  sky130_fd_sc_hd__inv_1 g1 (
    .Y(n1),
    .A(a)
  );
  sky130_fd_sc_hd__inv_1 g2 (
    .Y(y),
    .A(n1
