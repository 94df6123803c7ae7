module xtpair (clk,
    sq,
    src,
    agg,
    agg_q,
    drv,
    q);
 input clk;
 output sq;
 input src;
 input [5:0] agg;
 output [5:0] agg_q;
 input [5:0] drv;
 output [2:0] q;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net20;
 wire net21;
 wire net22;
 wire net23;
 wire net13;
 wire \v[0] ;
 wire \v[1] ;
 wire \v[2] ;
 wire \v[3] ;
 wire \v[4] ;
 wire \v[5] ;

 sky130_fd_sc_hd__inv_2 \adrv[0].u  (.A(net1),
    .Y(net14));
 sky130_fd_sc_hd__inv_2 \adrv[1].u  (.A(net2),
    .Y(net15));
 sky130_fd_sc_hd__inv_2 \adrv[2].u  (.A(net3),
    .Y(net16));
 sky130_fd_sc_hd__inv_2 \adrv[3].u  (.A(net4),
    .Y(net17));
 sky130_fd_sc_hd__inv_2 \adrv[4].u  (.A(net5),
    .Y(net18));
 sky130_fd_sc_hd__inv_2 \adrv[5].u  (.A(net6),
    .Y(net19));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input1 (.A(agg[0]),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input10 (.A(drv[3]),
    .X(net10));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input11 (.A(drv[4]),
    .X(net11));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input12 (.A(drv[5]),
    .X(net12));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input13 (.A(src),
    .X(net13));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input2 (.A(agg[1]),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input3 (.A(agg[2]),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input4 (.A(agg[3]),
    .X(net4));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input5 (.A(agg[4]),
    .X(net5));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input6 (.A(agg[5]),
    .X(net6));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input7 (.A(drv[0]),
    .X(net7));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input8 (.A(drv[1]),
    .X(net8));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input9 (.A(drv[2]),
    .X(net9));
 sky130_fd_sc_hd__dlxtp_1 latch (.D(\v[5] ),
    .Q(net22),
    .GATE(\v[4] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output14 (.A(net14),
    .X(agg_q[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output15 (.A(net15),
    .X(agg_q[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output16 (.A(net16),
    .X(agg_q[2]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output17 (.A(net17),
    .X(agg_q[3]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output18 (.A(net18),
    .X(agg_q[4]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output19 (.A(net19),
    .X(agg_q[5]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output20 (.A(net20),
    .X(q[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output21 (.A(net21),
    .X(q[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output22 (.A(net22),
    .X(q[2]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output23 (.A(net23),
    .X(sq));
 sky130_fd_sc_hd__dfxtp_1 \rx[0].dfxtp  (.D(\v[1] ),
    .Q(net20),
    .CLK(\v[0] ));
 sky130_fd_sc_hd__dfxtp_1 \rx[1].dfxtp  (.D(\v[3] ),
    .Q(net21),
    .CLK(\v[2] ));
 sky130_fd_sc_hd__dfxtp_1 sreg (.D(net13),
    .Q(net23),
    .CLK(clk));
 sky130_fd_sc_hd__inv_2 \vdrv[0].u  (.A(net7),
    .Y(\v[0] ));
 sky130_fd_sc_hd__inv_2 \vdrv[1].u  (.A(net8),
    .Y(\v[1] ));
 sky130_fd_sc_hd__inv_2 \vdrv[2].u  (.A(net9),
    .Y(\v[2] ));
 sky130_fd_sc_hd__inv_2 \vdrv[3].u  (.A(net10),
    .Y(\v[3] ));
 sky130_fd_sc_hd__inv_2 \vdrv[4].u  (.A(net11),
    .Y(\v[4] ));
 sky130_fd_sc_hd__inv_2 \vdrv[5].u  (.A(net12),
    .Y(\v[5] ));
endmodule
