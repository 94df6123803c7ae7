*SPEF "ieee 1481-1999"
*DESIGN "xthier"
*DATE "09:08:12 Wednesday December 23, 2026"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 net1
*3 net2
*4 net3
*5 net4
*6 net5
*7 net6
*8 net7
*9 net8
*10 net9
*11 net10
*12 net11
*13 net12
*14 net13
*15 net14
*16 net15
*17 net16
*18 ua/n\[0\]
*19 ua/n\[1\]
*20 ua/n\[2\]
*21 ua/n\[3\]
*22 ub/gn
*23 ub/n\[0\]
*24 ub/n\[1\]
*25 ub/n\[2\]
*28 da[0]
*29 da[1]
*30 da[2]
*31 da[3]
*32 db[0]
*33 db[1]
*34 db[2]
*35 g
*36 qa[0]
*37 qa[1]
*38 qa[2]
*39 qa[3]
*40 qb[0]
*41 qb[1]
*42 qb[2]
*43 qb[3]
*44 clknet_0_clk
*45 clknet_1_0__leaf_clk_17
*46 clknet_1_1__leaf_clk_18
*47 ua/ff0
*48 ua/ff1
*49 ua/ff2
*50 ua/ff3
*51 ua/inv0
*52 ua/inv1
*53 ua/inv2
*54 ua/inv3
*55 ub/ff0
*56 ub/ff1
*57 ub/ff2
*58 ub/ginv
*59 ub/inv0
*60 ub/inv1
*61 ub/lat0
*62 ub/nd0
*63 TAP_TAPCELL_ROW_0_0
*64 TAP_TAPCELL_ROW_0_1
*65 TAP_TAPCELL_ROW_0_2
*66 TAP_TAPCELL_ROW_0_3
*67 TAP_TAPCELL_ROW_0_4
*68 TAP_TAPCELL_ROW_1_5
*69 TAP_TAPCELL_ROW_1_6
*70 TAP_TAPCELL_ROW_2_7
*71 TAP_TAPCELL_ROW_2_8
*72 TAP_TAPCELL_ROW_2_9
*73 TAP_TAPCELL_ROW_3_10
*74 TAP_TAPCELL_ROW_3_11
*75 TAP_TAPCELL_ROW_4_12
*76 TAP_TAPCELL_ROW_4_13
*77 TAP_TAPCELL_ROW_4_14
*78 TAP_TAPCELL_ROW_5_15
*79 TAP_TAPCELL_ROW_5_16
*80 TAP_TAPCELL_ROW_6_17
*81 TAP_TAPCELL_ROW_6_18
*82 TAP_TAPCELL_ROW_6_19
*83 TAP_TAPCELL_ROW_7_20
*84 TAP_TAPCELL_ROW_7_21
*85 TAP_TAPCELL_ROW_8_22
*86 TAP_TAPCELL_ROW_8_23
*87 TAP_TAPCELL_ROW_8_24
*88 TAP_TAPCELL_ROW_9_25
*89 TAP_TAPCELL_ROW_9_26
*90 TAP_TAPCELL_ROW_10_27
*91 TAP_TAPCELL_ROW_10_28
*92 TAP_TAPCELL_ROW_10_29
*93 TAP_TAPCELL_ROW_11_30
*94 TAP_TAPCELL_ROW_11_31
*95 TAP_TAPCELL_ROW_12_32
*96 TAP_TAPCELL_ROW_12_33
*97 TAP_TAPCELL_ROW_12_34
*98 TAP_TAPCELL_ROW_13_35
*99 TAP_TAPCELL_ROW_13_36
*100 TAP_TAPCELL_ROW_14_37
*101 TAP_TAPCELL_ROW_14_38
*102 TAP_TAPCELL_ROW_14_39
*103 TAP_TAPCELL_ROW_15_40
*104 TAP_TAPCELL_ROW_15_41
*105 TAP_TAPCELL_ROW_16_42
*106 TAP_TAPCELL_ROW_16_43
*107 TAP_TAPCELL_ROW_16_44
*108 TAP_TAPCELL_ROW_17_45
*109 TAP_TAPCELL_ROW_17_46
*110 TAP_TAPCELL_ROW_17_47
*111 TAP_TAPCELL_ROW_17_48
*112 TAP_TAPCELL_ROW_17_49
*113 input1
*114 input2
*115 input3
*116 input4
*117 input5
*118 input6
*119 input7
*120 input8
*121 output9
*122 output10
*123 output11
*124 output12
*125 output13
*126 output14
*127 output15
*128 output16
*129 clkbuf_0_clk
*130 clkbuf_1_0__f_clk
*131 clkbuf_1_1__f_clk
*132 clkload0
*133 FILLER_0_0
*134 FILLER_0_8
*135 FILLER_0_16
*136 FILLER_0_24
*137 FILLER_0_28
*138 FILLER_0_31
*139 FILLER_0_39
*140 FILLER_0_47
*141 FILLER_0_55
*142 FILLER_0_59
*143 FILLER_0_61
*144 FILLER_0_69
*145 FILLER_0_77
*146 FILLER_0_85
*147 FILLER_0_89
*148 FILLER_0_91
*149 FILLER_0_99
*150 FILLER_0_107
*151 FILLER_0_115
*152 FILLER_0_119
*153 FILLER_0_121
*154 FILLER_0_129
*155 FILLER_0_137
*156 FILLER_0_145
*157 FILLER_0_149
*158 FILLER_1_0
*159 FILLER_1_8
*160 FILLER_1_16
*161 FILLER_1_24
*162 FILLER_1_32
*163 FILLER_1_40
*164 FILLER_1_48
*165 FILLER_1_56
*166 FILLER_1_61
*167 FILLER_1_69
*168 FILLER_1_77
*169 FILLER_1_85
*170 FILLER_1_93
*171 FILLER_1_101
*172 FILLER_1_109
*173 FILLER_1_117
*174 FILLER_1_119
*175 FILLER_1_121
*176 FILLER_1_129
*177 FILLER_1_137
*178 FILLER_1_145
*179 FILLER_1_149
*180 FILLER_2_0
*181 FILLER_2_8
*182 FILLER_2_16
*183 FILLER_2_24
*184 FILLER_2_28
*185 FILLER_2_31
*186 FILLER_2_39
*187 FILLER_2_47
*188 FILLER_2_55
*189 FILLER_2_63
*190 FILLER_2_71
*191 FILLER_2_79
*192 FILLER_2_87
*193 FILLER_2_89
*194 FILLER_2_91
*195 FILLER_2_99
*196 FILLER_2_107
*197 FILLER_2_115
*198 FILLER_2_123
*199 FILLER_2_131
*200 FILLER_2_139
*201 FILLER_2_147
*202 FILLER_2_149
*203 FILLER_3_0
*204 FILLER_3_8
*205 FILLER_3_16
*206 FILLER_3_24
*207 FILLER_3_32
*208 FILLER_3_40
*209 FILLER_3_48
*210 FILLER_3_56
*211 FILLER_3_61
*212 FILLER_3_69
*213 FILLER_3_77
*214 FILLER_3_85
*215 FILLER_3_93
*216 FILLER_3_101
*217 FILLER_3_109
*218 FILLER_3_117
*219 FILLER_3_119
*220 FILLER_3_121
*221 FILLER_3_129
*222 FILLER_3_137
*223 FILLER_3_145
*224 FILLER_3_149
*225 FILLER_4_0
*226 FILLER_4_8
*227 FILLER_4_16
*228 FILLER_4_24
*229 FILLER_4_28
*230 FILLER_4_31
*231 FILLER_4_39
*232 FILLER_4_47
*233 FILLER_4_55
*234 FILLER_4_63
*235 FILLER_4_71
*236 FILLER_4_79
*237 FILLER_4_87
*238 FILLER_4_89
*239 FILLER_4_91
*240 FILLER_4_99
*241 FILLER_4_107
*242 FILLER_4_115
*243 FILLER_4_123
*244 FILLER_4_131
*245 FILLER_4_139
*246 FILLER_4_147
*247 FILLER_4_149
*248 FILLER_5_0
*249 FILLER_5_8
*250 FILLER_5_16
*251 FILLER_5_24
*252 FILLER_5_32
*253 FILLER_5_40
*254 FILLER_5_48
*255 FILLER_5_56
*256 FILLER_5_61
*257 FILLER_5_69
*258 FILLER_5_77
*259 FILLER_5_85
*260 FILLER_5_93
*261 FILLER_5_101
*262 FILLER_5_109
*263 FILLER_5_117
*264 FILLER_5_119
*265 FILLER_5_121
*266 FILLER_5_129
*267 FILLER_5_137
*268 FILLER_5_145
*269 FILLER_5_149
*270 FILLER_6_8
*271 FILLER_6_16
*272 FILLER_6_20
*273 FILLER_6_31
*274 FILLER_6_39
*275 FILLER_6_47
*276 FILLER_6_55
*277 FILLER_6_63
*278 FILLER_6_71
*279 FILLER_6_79
*280 FILLER_6_87
*281 FILLER_6_89
*282 FILLER_6_91
*283 FILLER_6_99
*284 FILLER_6_107
*285 FILLER_6_115
*286 FILLER_6_123
*287 FILLER_6_131
*288 FILLER_6_139
*289 FILLER_6_147
*290 FILLER_6_149
*291 FILLER_7_0
*292 FILLER_7_8
*293 FILLER_7_16
*294 FILLER_7_24
*295 FILLER_7_32
*296 FILLER_7_40
*297 FILLER_7_48
*298 FILLER_7_56
*299 FILLER_7_61
*300 FILLER_7_69
*301 FILLER_7_77
*302 FILLER_7_85
*303 FILLER_7_93
*304 FILLER_7_101
*305 FILLER_7_109
*306 FILLER_7_117
*307 FILLER_7_119
*308 FILLER_7_121
*309 FILLER_7_129
*310 FILLER_7_137
*311 FILLER_7_145
*312 FILLER_7_149
*313 FILLER_8_0
*314 FILLER_8_8
*315 FILLER_8_17
*316 FILLER_8_31
*317 FILLER_8_38
*318 FILLER_8_46
*319 FILLER_8_54
*320 FILLER_8_62
*321 FILLER_8_70
*322 FILLER_8_78
*323 FILLER_8_86
*324 FILLER_8_91
*325 FILLER_8_99
*326 FILLER_8_107
*327 FILLER_8_115
*328 FILLER_8_123
*329 FILLER_8_131
*330 FILLER_8_139
*331 FILLER_8_147
*332 FILLER_8_149
*333 FILLER_9_0
*334 FILLER_9_8
*335 FILLER_9_16
*336 FILLER_9_24
*337 FILLER_9_32
*338 FILLER_9_40
*339 FILLER_9_48
*340 FILLER_9_56
*341 FILLER_9_61
*342 FILLER_9_69
*343 FILLER_9_77
*344 FILLER_9_85
*345 FILLER_9_93
*346 FILLER_9_101
*347 FILLER_9_109
*348 FILLER_9_117
*349 FILLER_9_119
*350 FILLER_9_121
*351 FILLER_9_129
*352 FILLER_9_137
*353 FILLER_9_145
*354 FILLER_9_149
*355 FILLER_10_0
*356 FILLER_10_4
*357 FILLER_10_21
*358 FILLER_10_29
*359 FILLER_10_34
*360 FILLER_10_38
*361 FILLER_10_42
*362 FILLER_10_72
*363 FILLER_10_80
*364 FILLER_10_88
*365 FILLER_10_91
*366 FILLER_10_99
*367 FILLER_10_107
*368 FILLER_10_115
*369 FILLER_10_123
*370 FILLER_10_131
*371 FILLER_10_139
*372 FILLER_10_147
*373 FILLER_10_149
*374 FILLER_11_0
*375 FILLER_11_8
*376 FILLER_11_16
*377 FILLER_11_20
*378 FILLER_11_29
*379 FILLER_11_31
*380 FILLER_11_35
*381 FILLER_11_43
*382 FILLER_11_51
*383 FILLER_11_59
*384 FILLER_11_61
*385 FILLER_11_69
*386 FILLER_11_77
*387 FILLER_11_85
*388 FILLER_11_93
*389 FILLER_11_101
*390 FILLER_11_109
*391 FILLER_11_117
*392 FILLER_11_119
*393 FILLER_11_121
*394 FILLER_11_129
*395 FILLER_11_137
*396 FILLER_11_145
*397 FILLER_11_149
*398 FILLER_12_0
*399 FILLER_12_12
*400 FILLER_12_20
*401 FILLER_12_25
*402 FILLER_12_29
*403 FILLER_12_66
*404 FILLER_12_82
*405 FILLER_12_91
*406 FILLER_12_99
*407 FILLER_12_107
*408 FILLER_12_115
*409 FILLER_12_123
*410 FILLER_12_131
*411 FILLER_12_139
*412 FILLER_12_147
*413 FILLER_12_149
*414 FILLER_13_0
*415 FILLER_13_8
*416 FILLER_13_16
*417 FILLER_13_24
*418 FILLER_13_32
*419 FILLER_13_40
*420 FILLER_13_61
*421 FILLER_13_77
*422 FILLER_13_81
*423 FILLER_13_90
*424 FILLER_13_98
*425 FILLER_13_106
*426 FILLER_13_114
*427 FILLER_13_118
*428 FILLER_13_121
*429 FILLER_13_129
*430 FILLER_13_137
*431 FILLER_13_145
*432 FILLER_13_149
*433 FILLER_14_0
*434 FILLER_14_8
*435 FILLER_14_12
*436 FILLER_14_14
*437 FILLER_14_18
*438 FILLER_14_26
*439 FILLER_14_69
*440 FILLER_14_84
*441 FILLER_14_88
*442 FILLER_14_99
*443 FILLER_14_101
*444 FILLER_14_110
*445 FILLER_14_118
*446 FILLER_14_126
*447 FILLER_14_134
*448 FILLER_14_142
*449 FILLER_15_0
*450 FILLER_15_8
*451 FILLER_15_16
*452 FILLER_15_24
*453 FILLER_15_44
*454 FILLER_15_52
*455 FILLER_15_61
*456 FILLER_15_81
*457 FILLER_15_89
*458 FILLER_15_97
*459 FILLER_15_105
*460 FILLER_15_113
*461 FILLER_15_117
*462 FILLER_15_119
*463 FILLER_15_121
*464 FILLER_15_129
*465 FILLER_15_137
*466 FILLER_15_145
*467 FILLER_15_149
*468 FILLER_16_0
*469 FILLER_16_8
*470 FILLER_16_16
*471 FILLER_16_24
*472 FILLER_16_28
*473 FILLER_16_31
*474 FILLER_16_39
*475 FILLER_16_47
*476 FILLER_16_55
*477 FILLER_16_63
*478 FILLER_16_71
*479 FILLER_16_73
*480 FILLER_16_91
*481 FILLER_16_95
*482 FILLER_16_105
*483 FILLER_16_113
*484 FILLER_16_121
*485 FILLER_16_129
*486 FILLER_16_137
*487 FILLER_16_145
*488 FILLER_16_149
*489 FILLER_17_0
*490 FILLER_17_8
*491 FILLER_17_16
*492 FILLER_17_24
*493 FILLER_17_28
*494 FILLER_17_31
*495 FILLER_17_39
*496 FILLER_17_47
*497 FILLER_17_55
*498 FILLER_17_59
*499 FILLER_17_61
*500 FILLER_17_69
*501 FILLER_17_77
*502 FILLER_17_85
*503 FILLER_17_89
*504 FILLER_17_91
*505 FILLER_17_99
*506 FILLER_17_107
*507 FILLER_17_115
*508 FILLER_17_119
*509 FILLER_17_121
*510 FILLER_17_129
*511 FILLER_17_137
*512 FILLER_17_145
*513 FILLER_17_149

*PORTS
clk I
da[0] I
da[1] I
da[2] I
da[3] I
db[0] I
db[1] I
db[2] I
g I
qa[0] O
qa[1] O
qa[2] O
qa[3] O
qb[0] O
qb[1] O
qb[2] O
qb[3] O

*D_NET *1 0.00637958
*CONN
*P clk I
*I *129:A I *D sky130_fd_sc_hd__clkbuf_8
*CAP
1 clk 0.00280303
2 *129:A 0
3 *1:18 0.00280303
4 *1:18 *115:A 0.00040745
5 *1:18 *116:A 7.2593e-05
6 *1:18 *118:A 0
7 *1:18 *119:A 0.000275177
8 *1:18 *45:46 1.83037e-05
*RES
1 clk *1:18 12.1885 
2 *1:18 *129:A 13.7491 
*END

*D_NET *2 0.000671558
*CONN
*I *51:A I *D sky130_fd_sc_hd__inv_2
*I *113:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *51:A 0.000335779
2 *113:X 0.000335779
*RES
1 *113:X *51:A 35.4548 
*END

*D_NET *3 0.000976608
*CONN
*I *52:A I *D sky130_fd_sc_hd__inv_2
*I *114:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *52:A 0.000194393
2 *114:X 0.000194393
3 *52:A *54:A 0.000435659
4 *52:A *115:A 0.000152163
*RES
1 *114:X *52:A 34.3456 
*END

*D_NET *4 0.000201205
*CONN
*I *53:A I *D sky130_fd_sc_hd__inv_2
*I *115:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *53:A 0.000100603
2 *115:X 0.000100603
*RES
1 *115:X *53:A 20.8855 
*END

*D_NET *5 0.00183199
*CONN
*I *54:A I *D sky130_fd_sc_hd__inv_2
*I *116:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *54:A 0.000588385
2 *116:X 0.000588385
3 *54:A *62:B 5.04829e-06
4 *54:A *114:A 1.83992e-05
5 *54:A *115:A 7.28994e-06
6 *54:A *19:22 0.000188822
7 *52:A *54:A 0.000435659
*RES
1 *116:X *54:A 44.3579 
*END

*D_NET *6 0.000982731
*CONN
*I *59:A I *D sky130_fd_sc_hd__inv_2
*I *117:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *59:A 0.000491365
2 *117:X 0.000491365
3 *59:A *61:GATE 0
*RES
1 *117:X *59:A 36.564 
*END

*D_NET *7 0.00118798
*CONN
*I *60:A I *D sky130_fd_sc_hd__inv_2
*I *62:A I *D sky130_fd_sc_hd__nand2_1
*I *118:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *60:A 4.017e-05
2 *62:A 0
3 *118:X 0.000494256
4 *7:12 0.000534426
5 *60:A *25:8 4.89392e-05
6 *7:12 *58:A 1.78942e-05
7 *7:12 *61:GATE 5.22914e-05
*RES
1 *118:X *7:12 27.8694 
2 *7:12 *62:A 9.24915 
3 *7:12 *60:A 10.5271 
*END

*D_NET *8 0.0014793
*CONN
*I *62:B I *D sky130_fd_sc_hd__nand2_1
*I *119:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *62:B 0.00061635
2 *119:X 0.00061635
3 *62:B *58:A 0.000171288
4 *62:B *115:A 7.02599e-05
5 *54:A *62:B 5.04829e-06
*RES
1 *119:X *62:B 42.5547 
*END

*D_NET *9 0.00212303
*CONN
*I *58:A I *D sky130_fd_sc_hd__inv_2
*I *120:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *58:A 0.000804241
2 *120:X 0.000804241
3 *58:A *118:A 0.000325369
4 *62:B *58:A 0.000171288
5 *7:12 *58:A 1.78942e-05
*RES
1 *120:X *58:A 44.4972 
*END

*D_NET *10 0.00250711
*CONN
*I *121:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *47:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *121:A 0
2 *47:Q 0.00125356
3 *10:16 0.00125356
*RES
1 *47:Q *10:16 42.627 
2 *10:16 *121:A 9.24915 
*END

*D_NET *11 0.0011907
*CONN
*I *122:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *48:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *122:A 0.000440495
2 *48:Q 0.000440495
3 *122:A *37:14 0
4 *122:A *46:10 0.000309709
*RES
1 *48:Q *122:A 36.564 
*END

*D_NET *12 0.00249881
*CONN
*I *123:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *49:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *123:A 0
2 *49:Q 0.00111631
3 *12:12 0.00111631
4 *12:12 qb[0] 4.93461e-06
5 *12:12 qb[3] 0
6 *12:12 *128:A 0.000139764
7 *12:12 *43:8 0.000116439
8 *12:12 *46:18 5.04829e-06
*RES
1 *49:Q *12:12 44.9228 
2 *12:12 *123:A 9.24915 
*END

*D_NET *13 0.000639776
*CONN
*I *124:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *50:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *124:A 0.000319888
2 *50:Q 0.000319888
*RES
1 *50:Q *124:A 25.2018 
*END

*D_NET *14 0.00165677
*CONN
*I *125:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *55:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *125:A 0.000814976
2 *55:Q 0.000814976
3 *125:A *39:12 2.68126e-05
*RES
1 *55:Q *125:A 43.0743 
*END

*D_NET *15 0.00373469
*CONN
*I *126:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *56:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *126:A 0
2 *56:Q 0.00166043
3 *15:18 0.00166043
4 *15:18 *48:CLK 9.0845e-05
5 *15:18 *49:D 1.00937e-05
6 *15:18 *49:CLK 8.50305e-05
7 *15:18 *46:10 0.000158859
8 *15:18 *46:18 6.90063e-05
*RES
1 *56:Q *15:18 47.7763 
2 *15:18 *126:A 9.24915 
*END

*D_NET *16 0.00187312
*CONN
*I *127:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *57:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *127:A 0.000754762
2 *57:Q 0.000754762
3 *127:A qb[0] 0.000241838
4 *127:A qb[3] 6.77713e-05
5 *127:A *37:14 5.39816e-05
*RES
1 *57:Q *127:A 41.4189 
*END

*D_NET *17 0.00204416
*CONN
*I *128:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *61:Q O *D sky130_fd_sc_hd__dlxtp_1
*CAP
1 *128:A 0.000745528
2 *61:Q 0.000745528
3 *128:A *55:D 5.6321e-05
4 *128:A *57:D 0.000320709
5 *128:A *25:8 3.45342e-05
6 *128:A *46:18 1.77537e-06
7 *12:12 *128:A 0.000139764
*RES
1 *61:Q *128:A 43.9426 
*END

*D_NET *18 0.00147784
*CONN
*I *47:D I *D sky130_fd_sc_hd__dfxtp_1
*I *51:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *47:D 0.000726485
2 *51:Y 0.000726485
3 *47:D *45:46 2.48673e-05
*RES
1 *51:Y *47:D 38.6969 
*END

*D_NET *19 0.00301867
*CONN
*I *48:D I *D sky130_fd_sc_hd__dfxtp_1
*I *52:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *48:D 3.8947e-05
2 *52:Y 0.00120931
3 *19:22 0.00124826
4 *48:D *48:CLK 9.60903e-05
5 *19:22 *49:D 3.01629e-05
6 *19:22 *50:D 2.08618e-05
7 *19:22 *56:CLK 0.000159584
8 *19:22 *44:44 2.14842e-06
9 *19:22 *45:16 2.44807e-05
10 *54:A *19:22 0.000188822
*RES
1 *52:Y *19:22 46.352 
2 *19:22 *48:D 14.8403 
*END

*D_NET *20 0.00191914
*CONN
*I *49:D I *D sky130_fd_sc_hd__dfxtp_1
*I *53:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *49:D 0.000609799
2 *53:Y 0.000609799
3 *49:D *49:CLK 0.00015759
4 *49:D *56:D 0.00022778
5 *49:D *56:CLK 0.000273916
6 *15:18 *49:D 1.00937e-05
7 *19:22 *49:D 3.01629e-05
*RES
1 *53:Y *49:D 42.6493 
*END

*D_NET *21 0.00101167
*CONN
*I *50:D I *D sky130_fd_sc_hd__dfxtp_1
*I *54:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *50:D 0.00046287
2 *54:Y 0.00046287
3 *50:D *50:CLK 6.50727e-05
4 *19:22 *50:D 2.08618e-05
*RES
1 *54:Y *50:D 38.5281 
*END

*D_NET *22 0.00156462
*CONN
*I *61:GATE I *D sky130_fd_sc_hd__dlxtp_1
*I *58:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *61:GATE 0.000606773
2 *58:Y 0.000606773
3 *61:GATE *23:12 0.000298787
4 *59:A *61:GATE 0
5 *7:12 *61:GATE 5.22914e-05
*RES
1 *58:Y *61:GATE 43.771 
*END

*D_NET *23 0.00180642
*CONN
*I *55:D I *D sky130_fd_sc_hd__dfxtp_1
*I *61:D I *D sky130_fd_sc_hd__dlxtp_1
*I *59:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *55:D 0.000157907
2 *61:D 0
3 *59:Y 0.00043067
4 *23:12 0.000588577
5 *55:D *25:8 0.000274157
6 *61:GATE *23:12 0.000298787
7 *128:A *55:D 5.6321e-05
*RES
1 *59:Y *23:12 30.9183 
2 *23:12 *61:D 9.24915 
3 *23:12 *55:D 15.9526 
*END

*D_NET *24 0.000712554
*CONN
*I *56:D I *D sky130_fd_sc_hd__dfxtp_1
*I *60:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *56:D 0.000230487
2 *60:Y 0.000230487
3 *56:D *56:CLK 1.87611e-05
4 *56:D *25:8 5.03748e-06
5 *49:D *56:D 0.00022778
*RES
1 *60:Y *56:D 33.5987 
*END

*D_NET *25 0.00484824
*CONN
*I *57:D I *D sky130_fd_sc_hd__dfxtp_1
*I *62:Y O *D sky130_fd_sc_hd__nand2_1
*CAP
1 *57:D 0.000789662
2 *62:Y 0.00129277
3 *25:8 0.00208243
4 *57:D *46:12 0
5 *57:D *46:18 0
6 *55:D *25:8 0.000274157
7 *56:D *25:8 5.03748e-06
8 *60:A *25:8 4.89392e-05
9 *128:A *57:D 0.000320709
10 *128:A *25:8 3.45342e-05
*RES
1 *62:Y *25:8 33.8837 
2 *25:8 *57:D 32.9689 
*END

*D_NET *28 0.00157155
*CONN
*P da[0] I
*I *113:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 da[0] 0.00076525
2 *113:A 0.00076525
3 *113:A *114:A 4.10489e-05
*RES
1 da[0] *113:A 36.929 
*END

*D_NET *29 0.00264093
*CONN
*P da[1] I
*I *114:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 da[1] 0.000615188
2 *114:A 0.000615188
3 *114:A *115:A 4.69062e-05
4 *114:A *116:A 0.0013042
5 *54:A *114:A 1.83992e-05
6 *113:A *114:A 4.10489e-05
*RES
1 da[1] *114:A 37.1009 
*END

*D_NET *30 0.00266252
*CONN
*P da[2] I
*I *115:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 da[2] 0.000952931
2 *115:A 0.000952931
3 *115:A *116:A 7.2593e-05
4 *52:A *115:A 0.000152163
5 *54:A *115:A 7.28994e-06
6 *62:B *115:A 7.02599e-05
7 *114:A *115:A 4.69062e-05
8 *1:18 *115:A 0.00040745
*RES
1 da[2] *115:A 27.0011 
*END

*D_NET *31 0.00243948
*CONN
*P da[3] I
*I *116:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 da[3] 0.000495047
2 *116:A 0.000495047
3 *114:A *116:A 0.0013042
4 *115:A *116:A 7.2593e-05
5 *1:18 *116:A 7.2593e-05
*RES
1 da[3] *116:A 35.3445 
*END

*D_NET *32 0.00249413
*CONN
*P db[0] I
*I *117:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 db[0] 0.00102732
2 *117:A 0.00102732
3 *117:A *118:A 0.000392591
4 *117:A *120:A 4.69062e-05
*RES
1 db[0] *117:A 25.0013 
*END

*D_NET *33 0.00297913
*CONN
*P db[1] I
*I *118:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 db[1] 0.00102447
2 *118:A 0.00102447
3 *118:A *119:A 4.10489e-05
4 *118:A *120:A 0.00017118
5 *58:A *118:A 0.000325369
6 *117:A *118:A 0.000392591
7 *1:18 *118:A 0
*RES
1 db[1] *118:A 28.0939 
*END

*D_NET *34 0.00207585
*CONN
*P db[2] I
*I *119:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 db[2] 0.000879811
2 *119:A 0.000879811
3 *118:A *119:A 4.10489e-05
4 *1:18 *119:A 0.000275177
*RES
1 db[2] *119:A 39.702 
*END

*D_NET *35 0.00130092
*CONN
*P g I
*I *120:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 g 0.000541419
2 *120:A 0.000541419
3 *117:A *120:A 4.69062e-05
4 *118:A *120:A 0.00017118
*RES
1 g *120:A 31.3886 
*END

*D_NET *36 0.0027167
*CONN
*P qa[0] O
*I *121:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 qa[0] 0.00109252
2 *121:X 0.00109252
3 qa[0] qa[1] 0.00053165
4 qa[0] qb[0] 0
*RES
1 *121:X qa[0] 40.5642 
*END

*D_NET *37 0.00394267
*CONN
*P qa[1] O
*I *122:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 qa[1] 0.000377486
2 *122:X 0.00103521
3 *37:14 0.00141269
4 qa[1] qb[0] 0
5 qa[1] qb[1] 0
6 qa[1] qb[2] 0.00053165
7 *37:14 *39:12 0
8 qa[0] qa[1] 0.00053165
9 *122:A *37:14 0
10 *127:A *37:14 5.39816e-05
*RES
1 *122:X *37:14 38.1998 
2 *37:14 qa[1] 19.3947 
*END

*D_NET *38 0.002236
*CONN
*P qa[2] O
*I *123:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 qa[2] 0.000763127
2 *123:X 0.000763127
3 qa[2] qb[1] 0.000709749
*RES
1 *123:X qa[2] 38.2985 
*END

*D_NET *39 0.00316786
*CONN
*P qa[3] O
*I *124:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 qa[3] 4.49681e-05
2 *124:X 0.00152556
3 *39:12 0.00157052
4 qa[3] qb[3] 0
5 *39:12 qb[3] 0
6 *125:A *39:12 2.68126e-05
7 *37:14 *39:12 0
*RES
1 *124:X *39:12 49.5281 
2 *39:12 qa[3] 2.65029 
*END

*D_NET *40 0.00279748
*CONN
*P qb[0] O
*I *125:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 qb[0] 0.00127535
2 *125:X 0.00127535
3 qb[0] qb[3] 0
4 qa[0] qb[0] 0
5 qa[1] qb[0] 0
6 *127:A qb[0] 0.000241838
7 *12:12 qb[0] 4.93461e-06
*RES
1 *125:X qb[0] 46.8218 
*END

*D_NET *41 0.00283964
*CONN
*P qb[1] O
*I *126:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 qb[1] 0.00079912
2 *126:X 0.00079912
3 qb[1] qb[2] 0.00053165
4 qa[1] qb[1] 0
5 qa[2] qb[1] 0.000709749
*RES
1 *126:X qb[1] 43.7052 
*END

*D_NET *42 0.00204321
*CONN
*P qb[2] O
*I *127:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 qb[2] 0.000489954
2 *127:X 0.000489954
3 qa[1] qb[2] 0.00053165
4 qb[1] qb[2] 0.00053165
*RES
1 *127:X qb[2] 34.2853 
*END

*D_NET *43 0.00354405
*CONN
*P qb[3] O
*I *128:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 qb[3] 0.00120249
2 *128:X 0.000477428
3 *43:8 0.00167992
4 qa[3] qb[3] 0
5 qb[0] qb[3] 0
6 *127:A qb[3] 6.77713e-05
7 *12:12 qb[3] 0
8 *12:12 *43:8 0.000116439
9 *39:12 qb[3] 0
*RES
1 *128:X *43:8 21.1278 
2 *43:8 qb[3] 31.437 
*END

*D_NET *44 0.00275541
*CONN
*I *131:A I *D sky130_fd_sc_hd__clkbuf_8
*I *130:A I *D sky130_fd_sc_hd__clkbuf_8
*I *129:X O *D sky130_fd_sc_hd__clkbuf_8
*CAP
1 *131:A 0
2 *130:A 0.000148492
3 *129:X 0.000107031
4 *44:44 0.000808269
5 *44:31 0.000808269
6 *44:13 0.000441625
7 *44:8 0.000400164
8 *44:13 *45:16 3.94091e-05
9 *19:22 *44:44 2.14842e-06
*RES
1 *129:X *44:8 11.781 
2 *44:8 *44:13 6.70347 
3 *44:13 *130:A 12.625 
4 *129:X *44:31 13.7491 
5 *44:31 *44:44 9.22747 
6 *44:44 *131:A 13.7491 
*END

*D_NET *45 0.00320632
*CONN
*I *132:A I *D sky130_fd_sc_hd__clkbuf_1
*I *47:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *50:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *56:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *130:X O *D sky130_fd_sc_hd__clkbuf_8
*CAP
1 *132:A 4.93056e-05
2 *47:CLK 0
3 *50:CLK 2.31637e-05
4 *56:CLK 0.000253449
5 *130:X 0
6 *45:46 0.000689685
7 *45:16 0.000601281
8 *45:4 0.000965047
9 *47:D *45:46 2.48673e-05
10 *49:D *56:CLK 0.000273916
11 *50:D *50:CLK 6.50727e-05
12 *56:D *56:CLK 1.87611e-05
13 *1:18 *45:46 1.83037e-05
14 *19:22 *56:CLK 0.000159584
15 *19:22 *45:16 2.44807e-05
16 *44:13 *45:16 3.94091e-05
*RES
1 *130:X *45:4 9.24915 
2 *45:4 *45:16 11.0322 
3 *45:16 *56:CLK 22.4024 
4 *45:16 *50:CLK 14.4725 
5 *45:4 *45:46 19.8904 
6 *45:46 *47:CLK 9.24915 
7 *45:46 *132:A 10.5513 
*END

*D_NET *46 0.00410151
*CONN
*I *57:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *48:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *55:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *49:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *131:X O *D sky130_fd_sc_hd__clkbuf_8
*CAP
1 *57:CLK 0.000113911
2 *48:CLK 0.000242973
3 *55:CLK 0.000274148
4 *49:CLK 8.395e-05
5 *131:X 0.000298792
6 *46:18 0.000858683
7 *46:12 0.000792979
8 *46:10 0.000462123
9 *48:D *48:CLK 9.60903e-05
10 *49:D *49:CLK 0.00015759
11 *57:D *46:12 0
12 *57:D *46:18 0
13 *122:A *46:10 0.000309709
14 *128:A *46:18 1.77537e-06
15 *12:12 *46:18 5.04829e-06
16 *15:18 *48:CLK 9.0845e-05
17 *15:18 *49:CLK 8.50305e-05
18 *15:18 *46:10 0.000158859
19 *15:18 *46:18 6.90063e-05
*RES
1 *131:X *46:10 23.3703 
2 *46:10 *46:12 1.00149 
3 *46:12 *46:18 16.4752 
4 *46:18 *49:CLK 12.7456 
5 *46:18 *55:CLK 24.6489 
6 *46:12 *48:CLK 20.5732 
7 *46:10 *57:CLK 16.4116 
*END
