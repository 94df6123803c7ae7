// third block for the --block option, kept hierarchical by the flow: two
// modules whose cells share local names (ff0 in both), clocked through the
// flow's clock tree, so that the netlist, the DEF and the SPEF name them by
// path (ua/ff0, ub/ff0) and the tree's dummy loads drive no net
module rxa (
  input  wire       clk,
  input  wire [3:0] d,
  output wire [3:0] q
);
  wire [3:0] n;
  sky130_fd_sc_hd__inv_2 inv0 (.A(d[0]), .Y(n[0]));
  sky130_fd_sc_hd__inv_2 inv1 (.A(d[1]), .Y(n[1]));
  sky130_fd_sc_hd__inv_2 inv2 (.A(d[2]), .Y(n[2]));
  sky130_fd_sc_hd__inv_2 inv3 (.A(d[3]), .Y(n[3]));
  sky130_fd_sc_hd__dfxtp_1 ff0 (.CLK(clk), .D(n[0]), .Q(q[0]));
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(n[1]), .Q(q[1]));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n[2]), .Q(q[2]));
  sky130_fd_sc_hd__dfxtp_1 ff3 (.CLK(clk), .D(n[3]), .Q(q[3]));
endmodule

// a nand2 drives one D pin, which the decks cannot switch yet, and the latch
// takes its gate from an inverter
module rxb (
  input  wire       clk,
  input  wire [2:0] d,
  input  wire       g,
  output wire [3:0] q
);
  wire [2:0] n;
  wire gn;
  sky130_fd_sc_hd__inv_2 inv0 (.A(d[0]), .Y(n[0]));
  sky130_fd_sc_hd__inv_2 inv1 (.A(d[1]), .Y(n[1]));
  sky130_fd_sc_hd__nand2_1 nd0 (.A(d[1]), .B(d[2]), .Y(n[2]));
  sky130_fd_sc_hd__inv_2 ginv (.A(g), .Y(gn));
  sky130_fd_sc_hd__dfxtp_1 ff0 (.CLK(clk), .D(n[0]), .Q(q[0]));
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(n[1]), .Q(q[1]));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n[2]), .Q(q[2]));
  sky130_fd_sc_hd__dlxtp_1 lat0 (.GATE(gn), .D(n[0]), .Q(q[3]));
endmodule

module xthier (
  input  wire       clk,
  input  wire [3:0] da,
  input  wire [2:0] db,
  input  wire       g,
  output wire [3:0] qa,
  output wire [3:0] qb
);
  rxa ua (.clk(clk), .d(da), .q(qa));
  rxb ub (.clk(clk), .d(db), .g(g), .q(qb));
endmodule
