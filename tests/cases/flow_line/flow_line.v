module flow_line (
  input         clk,
  input         rst_n,
  input         start,
  input         trim_load,
  input  [3:0]  trim_in,
  output [11:0] taps,
  output        early
);

  reg  [3:0]  trim;
  reg  [11:0] taps_q;
  wire [12:0] line;

  // trim register
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      trim <= 4'b0;
    else if (trim_load)
      trim <= trim_in;

  // delay line
  assign line[0] = start;
  gs_dcotrim_1 line_trim0  (.A(line[0]),  .TRIM(trim[0]), .Y(line[1]));
  gs_invls_1   line_stage1 (.A(line[1]),  .Y(line[2]));
  gs_invhs_1   line_stage2 (.A(line[2]),  .Y(line[3]));
  gs_dcotrim_1 line_trim1  (.A(line[3]),  .TRIM(trim[1]), .Y(line[4]));
  gs_invls_1   line_stage4 (.A(line[4]),  .Y(line[5]));
  gs_invhs_1   line_stage5 (.A(line[5]),  .Y(line[6]));
  gs_dcotrim_1 line_trim2  (.A(line[6]),  .TRIM(trim[2]), .Y(line[7]));
  gs_invls_1   line_stage7 (.A(line[7]),  .Y(line[8]));
  gs_invhs_1   line_stage8 (.A(line[8]),  .Y(line[9]));
  gs_dcotrim_1 line_trim3  (.A(line[9]),  .TRIM(trim[3]), .Y(line[10]));
  gs_invls_1   line_stage10 (.A(line[10]), .Y(line[11]));
  gs_invhs_1   line_stage11 (.A(line[11]), .Y(line[12]));

  // capture
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      taps_q <= 12'b0;
    else
      taps_q <= line[12:1];

  assign taps = taps_q;
  // Synthesis maps this glue inverter onto gs_invls_1 unless the library's
  // cells are dont_use.
  assign early = ~taps_q[11];

endmodule
