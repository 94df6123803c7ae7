module xthier (clk,
    g,
    da,
    db,
    qa,
    qb);
 input clk;
 input g;
 input [3:0] da;
 input [2:0] db;
 output [3:0] qa;
 output [3:0] qb;

 wire clknet_1_1__leaf_clk_18;
 wire clknet_1_0__leaf_clk_17;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net8;
 wire net5;
 wire net6;
 wire net7;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire clknet_0_clk;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk_17));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk_18));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_0__leaf_clk_17));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input1 (.A(da[0]),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input2 (.A(da[1]),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input3 (.A(da[2]),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input4 (.A(da[3]),
    .X(net4));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input5 (.A(db[0]),
    .X(net5));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input6 (.A(db[1]),
    .X(net6));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input7 (.A(db[2]),
    .X(net7));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input8 (.A(g),
    .X(net8));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output10 (.A(net10),
    .X(qa[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output11 (.A(net11),
    .X(qa[2]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output12 (.A(net12),
    .X(qa[3]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output13 (.A(net13),
    .X(qb[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output14 (.A(net14),
    .X(qb[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output15 (.A(net15),
    .X(qb[2]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output16 (.A(net16),
    .X(qb[3]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output9 (.A(net9),
    .X(qa[0]));
 rxa ua (.clknet_1_1__leaf_clk_18_i(clknet_1_1__leaf_clk_18),
    .clknet_1_0__leaf_clk_17_i(clknet_1_0__leaf_clk_17),
    .d({net4,
    net3,
    net2,
    net1}),
    .q({net12,
    net11,
    net10,
    net9}));
 rxb ub (.clknet_1_1__leaf_clk_i(clknet_1_1__leaf_clk_18),
    .clknet_1_0__leaf_clk_i(clknet_1_0__leaf_clk_17),
    .d({net7,
    net6,
    net5}),
    .g(net8),
    .q({net16,
    net15,
    net14,
    net13}));
endmodule
module rxa (clknet_1_1__leaf_clk_18_i,
    clknet_1_0__leaf_clk_17_i,
    d,
    q);
 input clknet_1_1__leaf_clk_18_i;
 input clknet_1_0__leaf_clk_17_i;
 input [3:0] d;
 output [3:0] q;

 wire \n[0] ;
 wire \n[1] ;
 wire \n[2] ;
 wire \n[3] ;

 sky130_fd_sc_hd__dfxtp_1 ff0 (.D(\n[0] ),
    .Q(q[0]),
    .CLK(clknet_1_0__leaf_clk_17_i));
 sky130_fd_sc_hd__dfxtp_1 ff1 (.D(\n[1] ),
    .Q(q[1]),
    .CLK(clknet_1_1__leaf_clk_18_i));
 sky130_fd_sc_hd__dfxtp_1 ff2 (.D(\n[2] ),
    .Q(q[2]),
    .CLK(clknet_1_1__leaf_clk_18_i));
 sky130_fd_sc_hd__dfxtp_1 ff3 (.D(\n[3] ),
    .Q(q[3]),
    .CLK(clknet_1_0__leaf_clk_17_i));
 sky130_fd_sc_hd__inv_2 inv0 (.A(d[0]),
    .Y(\n[0] ));
 sky130_fd_sc_hd__inv_2 inv1 (.A(d[1]),
    .Y(\n[1] ));
 sky130_fd_sc_hd__inv_2 inv2 (.A(d[2]),
    .Y(\n[2] ));
 sky130_fd_sc_hd__inv_2 inv3 (.A(d[3]),
    .Y(\n[3] ));
endmodule
module rxb (clknet_1_1__leaf_clk_i,
    clknet_1_0__leaf_clk_i,
    d,
    g,
    q);
 input clknet_1_1__leaf_clk_i;
 input clknet_1_0__leaf_clk_i;
 input [2:0] d;
 input g;
 output [3:0] q;

 wire gn;
 wire \n[0] ;
 wire \n[1] ;
 wire \n[2] ;

 sky130_fd_sc_hd__dfxtp_1 ff0 (.D(\n[0] ),
    .Q(q[0]),
    .CLK(clknet_1_1__leaf_clk_i));
 sky130_fd_sc_hd__dfxtp_1 ff1 (.D(\n[1] ),
    .Q(q[1]),
    .CLK(clknet_1_0__leaf_clk_i));
 sky130_fd_sc_hd__dfxtp_1 ff2 (.D(\n[2] ),
    .Q(q[2]),
    .CLK(clknet_1_1__leaf_clk_i));
 sky130_fd_sc_hd__inv_2 ginv (.A(g),
    .Y(gn));
 sky130_fd_sc_hd__inv_2 inv0 (.A(d[0]),
    .Y(\n[0] ));
 sky130_fd_sc_hd__inv_2 inv1 (.A(d[1]),
    .Y(\n[1] ));
 sky130_fd_sc_hd__dlxtp_1 lat0 (.D(\n[0] ),
    .Q(q[3]),
    .GATE(gn));
 sky130_fd_sc_hd__nand2_1 nd0 (.A(d[1]),
    .B(d[2]),
    .Y(\n[2] ));
endmodule
