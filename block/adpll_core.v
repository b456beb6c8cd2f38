module adpll_core (
  input        ref_clk,
  input        rst_n,
  input        en,
  input  [6:0] trim,
  output       div_out,
  output [7:0] taps
);

  wire [7:0] ring;
  wire       ring_out;
  wire       dco_clk;
  wire       line_in;
  wire [8:0] line;
  wire [3:0] count;
  wire       count0_n;
  wire [3:1] count_next;
  wire       carry2;
  wire       carry3;

  // ring
  // The NAND and the seven trim stages make eight inversions, an even loop that
  // would latch, so gs_invhs_1 closes the ring with a ninth.
  gs_nand2rst_1 ring_enable (.A(ring_out), .RESET_B(en), .Y(ring[0]));
  gs_dcotrim_1 ring_stage0 (.A(ring[0]), .TRIM(trim[0]), .Y(ring[1]));
  gs_dcotrim_1 ring_stage1 (.A(ring[1]), .TRIM(trim[1]), .Y(ring[2]));
  gs_dcotrim_1 ring_stage2 (.A(ring[2]), .TRIM(trim[2]), .Y(ring[3]));
  gs_dcotrim_1 ring_stage3 (.A(ring[3]), .TRIM(trim[3]), .Y(ring[4]));
  gs_dcotrim_1 ring_stage4 (.A(ring[4]), .TRIM(trim[4]), .Y(ring[5]));
  gs_dcotrim_1 ring_stage5 (.A(ring[5]), .TRIM(trim[5]), .Y(ring[6]));
  gs_dcotrim_1 ring_stage6 (.A(ring[6]), .TRIM(trim[6]), .Y(ring[7]));
  gs_invhs_1 ring_close (.A(ring[7]), .Y(ring_out));

  // ring taps
  // Two kit buffers take the ring's output, so the divider and the line load the
  // ring with one input each wherever they are placed.
  sg13g2_buf_1 dco_buffer (.A(ring_out), .X(dco_clk));
  sg13g2_buf_1 line_buffer (.A(ring_out), .X(line_in));

  // divider by 16
  sg13g2_dfrbp_1 count_reg0 (.CLK(dco_clk), .D(count0_n), .RESET_B(rst_n), .Q(count[0]), .Q_N(count0_n));
  sg13g2_xor2_1 count_toggle1 (.A(count[1]), .B(count[0]), .X(count_next[1]));
  sg13g2_dfrbp_1 count_reg1 (.CLK(dco_clk), .D(count_next[1]), .RESET_B(rst_n), .Q(count[1]), .Q_N());
  sg13g2_and2_1 count_carry2 (.A(count[0]), .B(count[1]), .X(carry2));
  sg13g2_xor2_1 count_toggle2 (.A(count[2]), .B(carry2), .X(count_next[2]));
  sg13g2_dfrbp_1 count_reg2 (.CLK(dco_clk), .D(count_next[2]), .RESET_B(rst_n), .Q(count[2]), .Q_N());
  sg13g2_and3_1 count_carry3 (.A(count[0]), .B(count[1]), .C(count[2]), .X(carry3));
  sg13g2_xor2_1 count_toggle3 (.A(count[3]), .B(carry3), .X(count_next[3]));
  sg13g2_dfrbp_1 count_reg3 (.CLK(dco_clk), .D(count_next[3]), .RESET_B(rst_n), .Q(count[3]), .Q_N());
  assign div_out = count[3];

  // delay line
  assign line[0] = line_in;
  gs_invls_1 line_stage0 (.A(line[0]), .Y(line[1]));
  gs_invhs_1 line_stage1 (.A(line[1]), .Y(line[2]));
  gs_invls_1 line_stage2 (.A(line[2]), .Y(line[3]));
  gs_invhs_1 line_stage3 (.A(line[3]), .Y(line[4]));
  gs_invls_1 line_stage4 (.A(line[4]), .Y(line[5]));
  gs_invhs_1 line_stage5 (.A(line[5]), .Y(line[6]));
  gs_invls_1 line_stage6 (.A(line[6]), .Y(line[7]));
  gs_invhs_1 line_stage7 (.A(line[7]), .Y(line[8]));

  // tap capture
  sg13g2_dfrbp_1 tap_reg0 (.CLK(ref_clk), .D(line[1]), .RESET_B(rst_n), .Q(taps[0]), .Q_N());
  sg13g2_dfrbp_1 tap_reg1 (.CLK(ref_clk), .D(line[2]), .RESET_B(rst_n), .Q(taps[1]), .Q_N());
  sg13g2_dfrbp_1 tap_reg2 (.CLK(ref_clk), .D(line[3]), .RESET_B(rst_n), .Q(taps[2]), .Q_N());
  sg13g2_dfrbp_1 tap_reg3 (.CLK(ref_clk), .D(line[4]), .RESET_B(rst_n), .Q(taps[3]), .Q_N());
  sg13g2_dfrbp_1 tap_reg4 (.CLK(ref_clk), .D(line[5]), .RESET_B(rst_n), .Q(taps[4]), .Q_N());
  sg13g2_dfrbp_1 tap_reg5 (.CLK(ref_clk), .D(line[6]), .RESET_B(rst_n), .Q(taps[5]), .Q_N());
  sg13g2_dfrbp_1 tap_reg6 (.CLK(ref_clk), .D(line[7]), .RESET_B(rst_n), .Q(taps[6]), .Q_N());
  sg13g2_dfrbp_1 tap_reg7 (.CLK(ref_clk), .D(line[8]), .RESET_B(rst_n), .Q(taps[7]), .Q_N());

endmodule
