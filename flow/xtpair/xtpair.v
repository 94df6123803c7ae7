// second block for the --block option: two dfxtp_1 and one dlxtp_1 whose
// pins are each fed by an inv_2 from the west edge, every victim next to an
// aggressor that crosses the die to an output port
module xtpair (
  input  wire       clk,
  input  wire       src,
  input  wire [5:0] drv,
  input  wire [5:0] agg,
  output wire [5:0] agg_q,
  output wire [2:0] q,
  output wire       sq
);

  wire [5:0] v;
  wire [5:0] a;

  genvar i;

  generate
    for (i = 0; i < 6; i = i + 1) begin : vdrv
      sky130_fd_sc_hd__inv_2 u (.A(drv[i]), .Y(v[i]));
    end
  endgenerate

  generate
    for (i = 0; i < 6; i = i + 1) begin : adrv
      sky130_fd_sc_hd__inv_2 u (.A(agg[i]), .Y(a[i]));
      sky130_fd_sc_hd__buf_1 o (.A(a[i]), .X(agg_q[i]));
    end
  endgenerate

  // the only register on the clock
  sky130_fd_sc_hd__dfxtp_1 sreg (.CLK(clk), .D(src), .Q(sq));

  generate
    for (i = 0; i < 2; i = i + 1) begin : rx
      sky130_fd_sc_hd__dfxtp_1 dfxtp (.CLK(v[2*i+0]), .D(v[2*i+1]), .Q(q[i]));
    end
  endgenerate
  sky130_fd_sc_hd__dlxtp_1 latch (.GATE(v[4]), .D(v[5]), .Q(q[2]));

endmodule
