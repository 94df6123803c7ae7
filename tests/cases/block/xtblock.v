module xtblock (clk,
    rst_n,
    agg,
    agg_q,
    drv,
    q,
    sq,
    src);
 input clk;
 input rst_n;
 input [31:0] agg;
 output [31:0] agg_q;
 input [29:0] drv;
 output [11:0] q;
 output [7:0] sq;
 input [7:0] src;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net20;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire net25;
 wire net26;
 wire net27;
 wire net28;
 wire net29;
 wire net30;
 wire net31;
 wire net32;
 wire net72;
 wire net73;
 wire net74;
 wire net75;
 wire net76;
 wire net77;
 wire net78;
 wire net79;
 wire net80;
 wire net81;
 wire net82;
 wire net83;
 wire net84;
 wire net85;
 wire net86;
 wire net87;
 wire net88;
 wire net89;
 wire net90;
 wire net91;
 wire net92;
 wire net93;
 wire net94;
 wire net95;
 wire net96;
 wire net97;
 wire net98;
 wire net99;
 wire net100;
 wire net101;
 wire net102;
 wire net103;
 wire net33;
 wire net34;
 wire net35;
 wire net36;
 wire net37;
 wire net38;
 wire net39;
 wire net40;
 wire net41;
 wire net42;
 wire net43;
 wire net44;
 wire net45;
 wire net46;
 wire net47;
 wire net48;
 wire net49;
 wire net50;
 wire net51;
 wire net52;
 wire net53;
 wire net54;
 wire net55;
 wire net56;
 wire net57;
 wire net58;
 wire net59;
 wire net60;
 wire net61;
 wire net62;
 wire net104;
 wire net105;
 wire net106;
 wire net107;
 wire net108;
 wire net109;
 wire net110;
 wire net111;
 wire net112;
 wire net113;
 wire net114;
 wire net115;
 wire net63;
 wire net116;
 wire net117;
 wire net118;
 wire net119;
 wire net120;
 wire net121;
 wire net122;
 wire net123;
 wire net64;
 wire net65;
 wire net66;
 wire net67;
 wire net68;
 wire net69;
 wire net70;
 wire net71;
 wire \v[0] ;
 wire \v[10] ;
 wire \v[11] ;
 wire \v[12] ;
 wire \v[13] ;
 wire \v[14] ;
 wire \v[15] ;
 wire \v[16] ;
 wire \v[17] ;
 wire \v[18] ;
 wire \v[19] ;
 wire \v[1] ;
 wire \v[20] ;
 wire \v[21] ;
 wire \v[22] ;
 wire \v[23] ;
 wire \v[24] ;
 wire \v[25] ;
 wire \v[26] ;
 wire \v[27] ;
 wire \v[28] ;
 wire \v[29] ;
 wire \v[2] ;
 wire \v[3] ;
 wire \v[4] ;
 wire \v[5] ;
 wire \v[6] ;
 wire \v[7] ;
 wire \v[8] ;
 wire \v[9] ;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(rst_n));
 sky130_fd_sc_hd__inv_2 \adrv[0].u  (.A(net1),
    .Y(net72));
 sky130_fd_sc_hd__inv_2 \adrv[10].u  (.A(net2),
    .Y(net73));
 sky130_fd_sc_hd__inv_2 \adrv[11].u  (.A(net3),
    .Y(net74));
 sky130_fd_sc_hd__inv_2 \adrv[12].u  (.A(net4),
    .Y(net75));
 sky130_fd_sc_hd__inv_2 \adrv[13].u  (.A(net5),
    .Y(net76));
 sky130_fd_sc_hd__inv_2 \adrv[14].u  (.A(net6),
    .Y(net77));
 sky130_fd_sc_hd__inv_2 \adrv[15].u  (.A(net7),
    .Y(net78));
 sky130_fd_sc_hd__inv_2 \adrv[16].u  (.A(net8),
    .Y(net79));
 sky130_fd_sc_hd__inv_2 \adrv[17].u  (.A(net9),
    .Y(net80));
 sky130_fd_sc_hd__inv_2 \adrv[18].u  (.A(net10),
    .Y(net81));
 sky130_fd_sc_hd__inv_2 \adrv[19].u  (.A(net11),
    .Y(net82));
 sky130_fd_sc_hd__inv_2 \adrv[1].u  (.A(net12),
    .Y(net83));
 sky130_fd_sc_hd__inv_2 \adrv[20].u  (.A(net13),
    .Y(net84));
 sky130_fd_sc_hd__inv_2 \adrv[21].u  (.A(net14),
    .Y(net85));
 sky130_fd_sc_hd__inv_2 \adrv[22].u  (.A(net15),
    .Y(net86));
 sky130_fd_sc_hd__inv_2 \adrv[23].u  (.A(net16),
    .Y(net87));
 sky130_fd_sc_hd__inv_2 \adrv[24].u  (.A(net17),
    .Y(net88));
 sky130_fd_sc_hd__inv_2 \adrv[25].u  (.A(net18),
    .Y(net89));
 sky130_fd_sc_hd__inv_2 \adrv[26].u  (.A(net19),
    .Y(net90));
 sky130_fd_sc_hd__inv_2 \adrv[27].u  (.A(net20),
    .Y(net91));
 sky130_fd_sc_hd__inv_2 \adrv[28].u  (.A(net21),
    .Y(net92));
 sky130_fd_sc_hd__inv_2 \adrv[29].u  (.A(net22),
    .Y(net93));
 sky130_fd_sc_hd__inv_2 \adrv[2].u  (.A(net23),
    .Y(net94));
 sky130_fd_sc_hd__inv_2 \adrv[30].u  (.A(net24),
    .Y(net95));
 sky130_fd_sc_hd__inv_2 \adrv[31].u  (.A(net25),
    .Y(net96));
 sky130_fd_sc_hd__inv_2 \adrv[3].u  (.A(net26),
    .Y(net97));
 sky130_fd_sc_hd__inv_2 \adrv[4].u  (.A(net27),
    .Y(net98));
 sky130_fd_sc_hd__inv_2 \adrv[5].u  (.A(net28),
    .Y(net99));
 sky130_fd_sc_hd__inv_2 \adrv[6].u  (.A(net29),
    .Y(net100));
 sky130_fd_sc_hd__inv_2 \adrv[7].u  (.A(net30),
    .Y(net101));
 sky130_fd_sc_hd__inv_2 \adrv[8].u  (.A(net31),
    .Y(net102));
 sky130_fd_sc_hd__inv_2 \adrv[9].u  (.A(net32),
    .Y(net103));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input1 (.A(agg[0]),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input10 (.A(agg[18]),
    .X(net10));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input11 (.A(agg[19]),
    .X(net11));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input12 (.A(agg[1]),
    .X(net12));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input13 (.A(agg[20]),
    .X(net13));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input14 (.A(agg[21]),
    .X(net14));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input15 (.A(agg[22]),
    .X(net15));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input16 (.A(agg[23]),
    .X(net16));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input17 (.A(agg[24]),
    .X(net17));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input18 (.A(agg[25]),
    .X(net18));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input19 (.A(agg[26]),
    .X(net19));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input2 (.A(agg[10]),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input20 (.A(agg[27]),
    .X(net20));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input21 (.A(agg[28]),
    .X(net21));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input22 (.A(agg[29]),
    .X(net22));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input23 (.A(agg[2]),
    .X(net23));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input24 (.A(agg[30]),
    .X(net24));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input25 (.A(agg[31]),
    .X(net25));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input26 (.A(agg[3]),
    .X(net26));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input27 (.A(agg[4]),
    .X(net27));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input28 (.A(agg[5]),
    .X(net28));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input29 (.A(agg[6]),
    .X(net29));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input3 (.A(agg[11]),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input30 (.A(agg[7]),
    .X(net30));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input31 (.A(agg[8]),
    .X(net31));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input32 (.A(agg[9]),
    .X(net32));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input33 (.A(drv[0]),
    .X(net33));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input34 (.A(drv[10]),
    .X(net34));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input35 (.A(drv[11]),
    .X(net35));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input36 (.A(drv[12]),
    .X(net36));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input37 (.A(drv[13]),
    .X(net37));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input38 (.A(drv[14]),
    .X(net38));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input39 (.A(drv[15]),
    .X(net39));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input4 (.A(agg[12]),
    .X(net4));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input40 (.A(drv[16]),
    .X(net40));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input41 (.A(drv[17]),
    .X(net41));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input42 (.A(drv[18]),
    .X(net42));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input43 (.A(drv[19]),
    .X(net43));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input44 (.A(drv[1]),
    .X(net44));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input45 (.A(drv[20]),
    .X(net45));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input46 (.A(drv[21]),
    .X(net46));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input47 (.A(drv[22]),
    .X(net47));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input48 (.A(drv[23]),
    .X(net48));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input49 (.A(drv[24]),
    .X(net49));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input5 (.A(agg[13]),
    .X(net5));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input50 (.A(drv[25]),
    .X(net50));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input51 (.A(drv[26]),
    .X(net51));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input52 (.A(drv[27]),
    .X(net52));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input53 (.A(drv[28]),
    .X(net53));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input54 (.A(drv[29]),
    .X(net54));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input55 (.A(drv[2]),
    .X(net55));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input56 (.A(drv[3]),
    .X(net56));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input57 (.A(drv[4]),
    .X(net57));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input58 (.A(drv[5]),
    .X(net58));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input59 (.A(drv[6]),
    .X(net59));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input6 (.A(agg[14]),
    .X(net6));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input60 (.A(drv[7]),
    .X(net60));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input61 (.A(drv[8]),
    .X(net61));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input62 (.A(drv[9]),
    .X(net62));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input63 (.A(rst_n),
    .X(net63));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input64 (.A(src[0]),
    .X(net64));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input65 (.A(src[1]),
    .X(net65));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input66 (.A(src[2]),
    .X(net66));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input67 (.A(src[3]),
    .X(net67));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input68 (.A(src[4]),
    .X(net68));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input69 (.A(src[5]),
    .X(net69));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input7 (.A(agg[15]),
    .X(net7));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input70 (.A(src[6]),
    .X(net70));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input71 (.A(src[7]),
    .X(net71));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input8 (.A(agg[16]),
    .X(net8));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input9 (.A(agg[17]),
    .X(net9));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output100 (.A(net100),
    .X(agg_q[6]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output101 (.A(net101),
    .X(agg_q[7]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output102 (.A(net102),
    .X(agg_q[8]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output103 (.A(net103),
    .X(agg_q[9]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output104 (.A(net104),
    .X(q[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output105 (.A(net105),
    .X(q[10]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output106 (.A(net106),
    .X(q[11]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output107 (.A(net107),
    .X(q[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output108 (.A(net108),
    .X(q[2]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output109 (.A(net109),
    .X(q[3]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output110 (.A(net110),
    .X(q[4]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output111 (.A(net111),
    .X(q[5]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output112 (.A(net112),
    .X(q[6]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output113 (.A(net113),
    .X(q[7]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output114 (.A(net114),
    .X(q[8]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output115 (.A(net115),
    .X(q[9]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output116 (.A(net116),
    .X(sq[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output117 (.A(net117),
    .X(sq[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output118 (.A(net118),
    .X(sq[2]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output119 (.A(net119),
    .X(sq[3]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output120 (.A(net120),
    .X(sq[4]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output121 (.A(net121),
    .X(sq[5]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output122 (.A(net122),
    .X(sq[6]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output123 (.A(net123),
    .X(sq[7]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output72 (.A(net72),
    .X(agg_q[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output73 (.A(net73),
    .X(agg_q[10]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output74 (.A(net74),
    .X(agg_q[11]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output75 (.A(net75),
    .X(agg_q[12]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output76 (.A(net76),
    .X(agg_q[13]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output77 (.A(net77),
    .X(agg_q[14]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output78 (.A(net78),
    .X(agg_q[15]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output79 (.A(net79),
    .X(agg_q[16]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output80 (.A(net80),
    .X(agg_q[17]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output81 (.A(net81),
    .X(agg_q[18]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output82 (.A(net82),
    .X(agg_q[19]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output83 (.A(net83),
    .X(agg_q[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output84 (.A(net84),
    .X(agg_q[20]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output85 (.A(net85),
    .X(agg_q[21]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output86 (.A(net86),
    .X(agg_q[22]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output87 (.A(net87),
    .X(agg_q[23]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output88 (.A(net88),
    .X(agg_q[24]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output89 (.A(net89),
    .X(agg_q[25]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output90 (.A(net90),
    .X(agg_q[26]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output91 (.A(net91),
    .X(agg_q[27]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output92 (.A(net92),
    .X(agg_q[28]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output93 (.A(net93),
    .X(agg_q[29]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output94 (.A(net94),
    .X(agg_q[2]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output95 (.A(net95),
    .X(agg_q[30]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output96 (.A(net96),
    .X(agg_q[31]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output97 (.A(net97),
    .X(agg_q[3]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output98 (.A(net98),
    .X(agg_q[4]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output99 (.A(net99),
    .X(agg_q[5]));
 sky130_fd_sc_hd__dfrtp_4 \rx[0].dfrtp  (.D(\v[3] ),
    .Q(net107),
    .RESET_B(net63),
    .CLK(\v[2] ));
 sky130_fd_sc_hd__dfxtp_1 \rx[0].dfxtp  (.D(\v[1] ),
    .Q(net104),
    .CLK(\v[0] ));
 sky130_fd_sc_hd__dlclkp_2 \rx[0].dlclkp  (.GATE(\v[7] ),
    .GCLK(net109),
    .CLK(\v[6] ));
 sky130_fd_sc_hd__dlxtp_1 \rx[0].dlxtp  (.D(\v[5] ),
    .Q(net108),
    .GATE(\v[4] ));
 sky130_fd_sc_hd__edfxtp_1 \rx[0].edfxtp  (.D(\v[13] ),
    .DE(\v[14] ),
    .Q(net111),
    .CLK(\v[12] ));
 sky130_fd_sc_hd__sdfxtp_1 \rx[0].sdfxtp  (.D(\v[9] ),
    .Q(net110),
    .SCD(\v[10] ),
    .SCE(\v[11] ),
    .CLK(\v[8] ));
 sky130_fd_sc_hd__dfrtp_4 \rx[1].dfrtp  (.D(\v[18] ),
    .Q(net113),
    .RESET_B(net63),
    .CLK(\v[17] ));
 sky130_fd_sc_hd__dfxtp_1 \rx[1].dfxtp  (.D(\v[16] ),
    .Q(net112),
    .CLK(\v[15] ));
 sky130_fd_sc_hd__dlclkp_2 \rx[1].dlclkp  (.GATE(\v[22] ),
    .GCLK(net115),
    .CLK(\v[21] ));
 sky130_fd_sc_hd__dlxtp_1 \rx[1].dlxtp  (.D(\v[20] ),
    .Q(net114),
    .GATE(\v[19] ));
 sky130_fd_sc_hd__edfxtp_1 \rx[1].edfxtp  (.D(\v[28] ),
    .DE(\v[29] ),
    .Q(net106),
    .CLK(\v[27] ));
 sky130_fd_sc_hd__sdfxtp_1 \rx[1].sdfxtp  (.D(\v[24] ),
    .Q(net105),
    .SCD(\v[25] ),
    .SCE(\v[26] ),
    .CLK(\v[23] ));
 sky130_fd_sc_hd__dfxtp_1 \sreg[0].u  (.D(net64),
    .Q(net116),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \sreg[1].u  (.D(net65),
    .Q(net117),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \sreg[2].u  (.D(net66),
    .Q(net118),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \sreg[3].u  (.D(net67),
    .Q(net119),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \sreg[4].u  (.D(net68),
    .Q(net120),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \sreg[5].u  (.D(net69),
    .Q(net121),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \sreg[6].u  (.D(net70),
    .Q(net122),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \sreg[7].u  (.D(net71),
    .Q(net123),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__inv_2 \vdrv[0].u  (.A(net33),
    .Y(\v[0] ));
 sky130_fd_sc_hd__inv_2 \vdrv[10].u  (.A(net34),
    .Y(\v[10] ));
 sky130_fd_sc_hd__inv_2 \vdrv[11].u  (.A(net35),
    .Y(\v[11] ));
 sky130_fd_sc_hd__inv_2 \vdrv[12].u  (.A(net36),
    .Y(\v[12] ));
 sky130_fd_sc_hd__inv_2 \vdrv[13].u  (.A(net37),
    .Y(\v[13] ));
 sky130_fd_sc_hd__inv_2 \vdrv[14].u  (.A(net38),
    .Y(\v[14] ));
 sky130_fd_sc_hd__inv_2 \vdrv[15].u  (.A(net39),
    .Y(\v[15] ));
 sky130_fd_sc_hd__inv_2 \vdrv[16].u  (.A(net40),
    .Y(\v[16] ));
 sky130_fd_sc_hd__inv_2 \vdrv[17].u  (.A(net41),
    .Y(\v[17] ));
 sky130_fd_sc_hd__inv_2 \vdrv[18].u  (.A(net42),
    .Y(\v[18] ));
 sky130_fd_sc_hd__inv_2 \vdrv[19].u  (.A(net43),
    .Y(\v[19] ));
 sky130_fd_sc_hd__inv_2 \vdrv[1].u  (.A(net44),
    .Y(\v[1] ));
 sky130_fd_sc_hd__inv_2 \vdrv[20].u  (.A(net45),
    .Y(\v[20] ));
 sky130_fd_sc_hd__inv_2 \vdrv[21].u  (.A(net46),
    .Y(\v[21] ));
 sky130_fd_sc_hd__inv_2 \vdrv[22].u  (.A(net47),
    .Y(\v[22] ));
 sky130_fd_sc_hd__inv_2 \vdrv[23].u  (.A(net48),
    .Y(\v[23] ));
 sky130_fd_sc_hd__inv_2 \vdrv[24].u  (.A(net49),
    .Y(\v[24] ));
 sky130_fd_sc_hd__inv_2 \vdrv[25].u  (.A(net50),
    .Y(\v[25] ));
 sky130_fd_sc_hd__inv_2 \vdrv[26].u  (.A(net51),
    .Y(\v[26] ));
 sky130_fd_sc_hd__inv_2 \vdrv[27].u  (.A(net52),
    .Y(\v[27] ));
 sky130_fd_sc_hd__inv_2 \vdrv[28].u  (.A(net53),
    .Y(\v[28] ));
 sky130_fd_sc_hd__inv_2 \vdrv[29].u  (.A(net54),
    .Y(\v[29] ));
 sky130_fd_sc_hd__inv_2 \vdrv[2].u  (.A(net55),
    .Y(\v[2] ));
 sky130_fd_sc_hd__inv_2 \vdrv[3].u  (.A(net56),
    .Y(\v[3] ));
 sky130_fd_sc_hd__inv_2 \vdrv[4].u  (.A(net57),
    .Y(\v[4] ));
 sky130_fd_sc_hd__inv_2 \vdrv[5].u  (.A(net58),
    .Y(\v[5] ));
 sky130_fd_sc_hd__inv_2 \vdrv[6].u  (.A(net59),
    .Y(\v[6] ));
 sky130_fd_sc_hd__inv_2 \vdrv[7].u  (.A(net60),
    .Y(\v[7] ));
 sky130_fd_sc_hd__inv_2 \vdrv[8].u  (.A(net61),
    .Y(\v[8] ));
 sky130_fd_sc_hd__inv_2 \vdrv[9].u  (.A(net62),
    .Y(\v[9] ));
endmodule
