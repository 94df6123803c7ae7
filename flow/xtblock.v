// crosstalk study block: every sink pin of the six receiver cells is fed
// by its own driver from the west edge, so each net crosses half the die
// beside the others and beside the aggressor bus
module xtblock (
  input  wire        clk,
  input  wire [7:0]  src,
  input  wire [29:0] drv,
  input  wire [31:0] agg,
  input  wire        rst_n,
  output wire [31:0] agg_q,
  output wire [11:0] q,
  output wire [7:0]  sq
);

  wire [29:0] v;
  wire [31:0] a;
  wire [7:0]  s;

  genvar i;

  // drivers of the victim nets
  generate
    for (i = 0; i < 30; i = i + 1) begin : vdrv
      sky130_fd_sc_hd__inv_2 u (.A(drv[i]), .Y(v[i]));
    end
  endgenerate

  // aggressor bus across the die
  generate
    for (i = 0; i < 32; i = i + 1) begin : adrv
      sky130_fd_sc_hd__inv_2 u (.A(agg[i]), .Y(a[i]));
      sky130_fd_sc_hd__buf_1 o (.A(a[i]), .X(agg_q[i]));
    end
  endgenerate

  // clocked source registers
  generate
    for (i = 0; i < 8; i = i + 1) begin : sreg
      sky130_fd_sc_hd__dfxtp_1 u (.CLK(clk), .D(src[i]), .Q(s[i]));
    end
  endgenerate
  assign sq = s;

  // receivers, two of each
  generate
    for (i = 0; i < 2; i = i + 1) begin : rx
      sky130_fd_sc_hd__dfxtp_1 dfxtp (.CLK(v[15*i+0]), .D(v[15*i+1]), .Q(q[6*i+0]));
      sky130_fd_sc_hd__dfrtp_4 dfrtp (.CLK(v[15*i+2]), .D(v[15*i+3]), .RESET_B(rst_n), .Q(q[6*i+1]));
      sky130_fd_sc_hd__dlxtp_1 dlxtp (.GATE(v[15*i+4]), .D(v[15*i+5]), .Q(q[6*i+2]));
      sky130_fd_sc_hd__dlclkp_2 dlclkp (.CLK(v[15*i+6]), .GATE(v[15*i+7]), .GCLK(q[6*i+3]));
      sky130_fd_sc_hd__sdfxtp_1 sdfxtp (.CLK(v[15*i+8]), .D(v[15*i+9]), .SCD(v[15*i+10]), .SCE(v[15*i+11]), .Q(q[6*i+4]));
      sky130_fd_sc_hd__edfxtp_1 edfxtp (.CLK(v[15*i+12]), .D(v[15*i+13]), .DE(v[15*i+14]), .Q(q[6*i+5]));
    end
  endgenerate

endmodule
