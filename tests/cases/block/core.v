// test netlist: one instance of each of two library cells and a kit inverter
module core (input a, input b, output y);
  wire n1, n2;
  gs_one_1 stage1 (.A(a), .Y(n1));
  gs_two_1 \stage2[0] (.A(n1), .B(b), .Y(n2));
  sg13g2_inv_1 glue (.A(n2), .Y(y));
endmodule
