*SPEF "ieee 1481-1999"
*DESIGN "xtpair"
*DATE "23:32:49 Tuesday December 22, 2026"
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
*1 agg[5]
*2 agg[4]
*3 agg[3]
*4 agg[2]
*5 agg[1]
*6 agg[0]
*7 net1
*8 net2
*9 net3
*10 net4
*11 net5
*12 net6
*13 net14
*14 net15
*15 net16
*16 net17
*17 net18
*18 net19
*19 clk
*20 net7
*21 net8
*22 net9
*23 net10
*24 net11
*25 net12
*26 net20
*27 net21
*28 net22
*29 net23
*30 net13
*31 v\[0\]
*32 v\[1\]
*33 v\[2\]
*34 v\[3\]
*35 v\[4\]
*36 v\[5\]
*39 drv[0]
*40 drv[1]
*41 drv[2]
*42 drv[3]
*43 drv[4]
*44 drv[5]
*45 src
*46 agg_q[0]
*47 agg_q[1]
*48 agg_q[2]
*49 agg_q[3]
*50 agg_q[4]
*51 agg_q[5]
*52 q[0]
*53 q[1]
*54 q[2]
*55 sq
*56 input6
*57 adrv\[0\]\.u
*58 input5
*59 adrv\[1\]\.u
*60 input4
*61 adrv\[2\]\.u
*62 input3
*63 adrv\[3\]\.u
*64 input2
*65 adrv\[4\]\.u
*66 input1
*67 adrv\[5\]\.u
*68 latch
*69 rx\[0\]\.dfxtp
*70 rx\[1\]\.dfxtp
*71 sreg
*72 vdrv\[0\]\.u
*73 vdrv\[1\]\.u
*74 vdrv\[2\]\.u
*75 vdrv\[3\]\.u
*76 vdrv\[4\]\.u
*77 vdrv\[5\]\.u
*78 TAP_TAPCELL_ROW_0_0
*79 TAP_TAPCELL_ROW_0_1
*80 TAP_TAPCELL_ROW_0_2
*81 TAP_TAPCELL_ROW_0_3
*82 TAP_TAPCELL_ROW_0_4
*83 TAP_TAPCELL_ROW_0_5
*84 TAP_TAPCELL_ROW_0_6
*85 TAP_TAPCELL_ROW_1_7
*86 TAP_TAPCELL_ROW_1_8
*87 TAP_TAPCELL_ROW_1_9
*88 TAP_TAPCELL_ROW_2_10
*89 TAP_TAPCELL_ROW_2_11
*90 TAP_TAPCELL_ROW_2_12
*91 TAP_TAPCELL_ROW_2_13
*92 TAP_TAPCELL_ROW_3_14
*93 TAP_TAPCELL_ROW_3_15
*94 TAP_TAPCELL_ROW_3_16
*95 TAP_TAPCELL_ROW_4_17
*96 TAP_TAPCELL_ROW_4_18
*97 TAP_TAPCELL_ROW_4_19
*98 TAP_TAPCELL_ROW_4_20
*99 TAP_TAPCELL_ROW_5_21
*100 TAP_TAPCELL_ROW_5_22
*101 TAP_TAPCELL_ROW_5_23
*102 TAP_TAPCELL_ROW_6_24
*103 TAP_TAPCELL_ROW_6_25
*104 TAP_TAPCELL_ROW_6_26
*105 TAP_TAPCELL_ROW_6_27
*106 TAP_TAPCELL_ROW_7_28
*107 TAP_TAPCELL_ROW_7_29
*108 TAP_TAPCELL_ROW_7_30
*109 TAP_TAPCELL_ROW_8_31
*110 TAP_TAPCELL_ROW_8_32
*111 TAP_TAPCELL_ROW_8_33
*112 TAP_TAPCELL_ROW_8_34
*113 TAP_TAPCELL_ROW_9_35
*114 TAP_TAPCELL_ROW_9_36
*115 TAP_TAPCELL_ROW_9_37
*116 TAP_TAPCELL_ROW_10_38
*117 TAP_TAPCELL_ROW_10_39
*118 TAP_TAPCELL_ROW_10_40
*119 TAP_TAPCELL_ROW_10_41
*120 TAP_TAPCELL_ROW_11_42
*121 TAP_TAPCELL_ROW_11_43
*122 TAP_TAPCELL_ROW_11_44
*123 TAP_TAPCELL_ROW_12_45
*124 TAP_TAPCELL_ROW_12_46
*125 TAP_TAPCELL_ROW_12_47
*126 TAP_TAPCELL_ROW_12_48
*127 TAP_TAPCELL_ROW_13_49
*128 TAP_TAPCELL_ROW_13_50
*129 TAP_TAPCELL_ROW_13_51
*130 TAP_TAPCELL_ROW_13_52
*131 TAP_TAPCELL_ROW_13_53
*132 TAP_TAPCELL_ROW_13_54
*133 TAP_TAPCELL_ROW_13_55
*134 input7
*135 input8
*136 input9
*137 input10
*138 input11
*139 input12
*140 input13
*141 output14
*142 output15
*143 output16
*144 output17
*145 output18
*146 output19
*147 output20
*148 output21
*149 output22
*150 output23
*151 FILLER_0_0
*152 FILLER_0_2
*153 FILLER_0_11
*154 FILLER_0_19
*155 FILLER_0_27
*156 FILLER_0_29
*157 FILLER_0_31
*158 FILLER_0_39
*159 FILLER_0_47
*160 FILLER_0_55
*161 FILLER_0_59
*162 FILLER_0_61
*163 FILLER_0_69
*164 FILLER_0_77
*165 FILLER_0_85
*166 FILLER_0_89
*167 FILLER_0_91
*168 FILLER_0_99
*169 FILLER_0_107
*170 FILLER_0_115
*171 FILLER_0_119
*172 FILLER_0_121
*173 FILLER_0_129
*174 FILLER_0_137
*175 FILLER_0_145
*176 FILLER_0_149
*177 FILLER_0_151
*178 FILLER_0_159
*179 FILLER_0_167
*180 FILLER_0_175
*181 FILLER_0_179
*182 FILLER_0_181
*183 FILLER_0_189
*184 FILLER_0_197
*185 FILLER_0_205
*186 FILLER_0_209
*187 FILLER_0_211
*188 FILLER_0_215
*189 FILLER_1_8
*190 FILLER_1_16
*191 FILLER_1_24
*192 FILLER_1_32
*193 FILLER_1_40
*194 FILLER_1_48
*195 FILLER_1_56
*196 FILLER_1_61
*197 FILLER_1_69
*198 FILLER_1_77
*199 FILLER_1_85
*200 FILLER_1_93
*201 FILLER_1_101
*202 FILLER_1_109
*203 FILLER_1_117
*204 FILLER_1_119
*205 FILLER_1_121
*206 FILLER_1_129
*207 FILLER_1_137
*208 FILLER_1_145
*209 FILLER_1_153
*210 FILLER_1_161
*211 FILLER_1_169
*212 FILLER_1_177
*213 FILLER_1_179
*214 FILLER_1_181
*215 FILLER_1_189
*216 FILLER_1_197
*217 FILLER_1_205
*218 FILLER_1_213
*219 FILLER_2_11
*220 FILLER_2_19
*221 FILLER_2_27
*222 FILLER_2_29
*223 FILLER_2_34
*224 FILLER_2_42
*225 FILLER_2_50
*226 FILLER_2_58
*227 FILLER_2_66
*228 FILLER_2_82
*229 FILLER_2_91
*230 FILLER_2_99
*231 FILLER_2_107
*232 FILLER_2_115
*233 FILLER_2_123
*234 FILLER_2_131
*235 FILLER_2_139
*236 FILLER_2_147
*237 FILLER_2_149
*238 FILLER_2_151
*239 FILLER_2_159
*240 FILLER_2_167
*241 FILLER_2_171
*242 FILLER_2_189
*243 FILLER_2_193
*244 FILLER_2_202
*245 FILLER_2_211
*246 FILLER_2_215
*247 FILLER_3_0
*248 FILLER_3_11
*249 FILLER_3_19
*250 FILLER_3_29
*251 FILLER_3_33
*252 FILLER_3_41
*253 FILLER_3_49
*254 FILLER_3_57
*255 FILLER_3_59
*256 FILLER_3_61
*257 FILLER_3_69
*258 FILLER_3_77
*259 FILLER_3_87
*260 FILLER_3_95
*261 FILLER_3_103
*262 FILLER_3_111
*263 FILLER_3_119
*264 FILLER_3_121
*265 FILLER_3_129
*266 FILLER_3_137
*267 FILLER_3_145
*268 FILLER_3_153
*269 FILLER_3_161
*270 FILLER_3_169
*271 FILLER_3_177
*272 FILLER_3_179
*273 FILLER_3_181
*274 FILLER_3_189
*275 FILLER_3_197
*276 FILLER_3_205
*277 FILLER_3_213
*278 FILLER_4_0
*279 FILLER_4_10
*280 FILLER_4_18
*281 FILLER_4_26
*282 FILLER_4_31
*283 FILLER_4_39
*284 FILLER_4_47
*285 FILLER_4_55
*286 FILLER_4_63
*287 FILLER_4_71
*288 FILLER_4_79
*289 FILLER_4_87
*290 FILLER_4_89
*291 FILLER_4_91
*292 FILLER_4_99
*293 FILLER_4_107
*294 FILLER_4_115
*295 FILLER_4_123
*296 FILLER_4_131
*297 FILLER_4_139
*298 FILLER_4_147
*299 FILLER_4_149
*300 FILLER_4_151
*301 FILLER_4_159
*302 FILLER_4_167
*303 FILLER_4_175
*304 FILLER_4_183
*305 FILLER_4_191
*306 FILLER_4_199
*307 FILLER_4_207
*308 FILLER_4_209
*309 FILLER_4_211
*310 FILLER_4_215
*311 FILLER_5_11
*312 FILLER_5_23
*313 FILLER_5_27
*314 FILLER_5_29
*315 FILLER_5_33
*316 FILLER_5_41
*317 FILLER_5_49
*318 FILLER_5_57
*319 FILLER_5_59
*320 FILLER_5_61
*321 FILLER_5_69
*322 FILLER_5_77
*323 FILLER_5_93
*324 FILLER_5_101
*325 FILLER_5_109
*326 FILLER_5_117
*327 FILLER_5_119
*328 FILLER_5_121
*329 FILLER_5_129
*330 FILLER_5_137
*331 FILLER_5_145
*332 FILLER_5_153
*333 FILLER_5_161
*334 FILLER_5_169
*335 FILLER_5_177
*336 FILLER_5_179
*337 FILLER_5_197
*338 FILLER_5_205
*339 FILLER_6_0
*340 FILLER_6_11
*341 FILLER_6_19
*342 FILLER_6_21
*343 FILLER_6_34
*344 FILLER_6_42
*345 FILLER_6_50
*346 FILLER_6_58
*347 FILLER_6_66
*348 FILLER_6_74
*349 FILLER_6_82
*350 FILLER_6_91
*351 FILLER_6_107
*352 FILLER_6_115
*353 FILLER_6_123
*354 FILLER_6_131
*355 FILLER_6_139
*356 FILLER_6_147
*357 FILLER_6_149
*358 FILLER_6_151
*359 FILLER_6_159
*360 FILLER_6_167
*361 FILLER_6_175
*362 FILLER_6_183
*363 FILLER_6_191
*364 FILLER_6_199
*365 FILLER_6_207
*366 FILLER_6_209
*367 FILLER_6_211
*368 FILLER_6_215
*369 FILLER_7_8
*370 FILLER_7_28
*371 FILLER_7_37
*372 FILLER_7_45
*373 FILLER_7_53
*374 FILLER_7_57
*375 FILLER_7_59
*376 FILLER_7_61
*377 FILLER_7_69
*378 FILLER_7_77
*379 FILLER_7_85
*380 FILLER_7_93
*381 FILLER_7_101
*382 FILLER_7_109
*383 FILLER_7_117
*384 FILLER_7_119
*385 FILLER_7_121
*386 FILLER_7_129
*387 FILLER_7_137
*388 FILLER_7_145
*389 FILLER_7_153
*390 FILLER_7_161
*391 FILLER_7_169
*392 FILLER_7_177
*393 FILLER_7_179
*394 FILLER_7_181
*395 FILLER_7_189
*396 FILLER_7_197
*397 FILLER_7_205
*398 FILLER_7_213
*399 FILLER_8_0
*400 FILLER_8_8
*401 FILLER_8_16
*402 FILLER_8_24
*403 FILLER_8_28
*404 FILLER_8_31
*405 FILLER_8_39
*406 FILLER_8_47
*407 FILLER_8_55
*408 FILLER_8_63
*409 FILLER_8_71
*410 FILLER_8_79
*411 FILLER_8_87
*412 FILLER_8_89
*413 FILLER_8_91
*414 FILLER_8_99
*415 FILLER_8_107
*416 FILLER_8_115
*417 FILLER_8_123
*418 FILLER_8_131
*419 FILLER_8_139
*420 FILLER_8_147
*421 FILLER_8_149
*422 FILLER_8_151
*423 FILLER_8_159
*424 FILLER_8_167
*425 FILLER_8_175
*426 FILLER_8_183
*427 FILLER_8_191
*428 FILLER_8_199
*429 FILLER_8_207
*430 FILLER_8_209
*431 FILLER_8_211
*432 FILLER_8_215
*433 FILLER_9_0
*434 FILLER_9_11
*435 FILLER_9_23
*436 FILLER_9_27
*437 FILLER_9_29
*438 FILLER_9_33
*439 FILLER_9_41
*440 FILLER_9_49
*441 FILLER_9_57
*442 FILLER_9_59
*443 FILLER_9_61
*444 FILLER_9_69
*445 FILLER_9_77
*446 FILLER_9_85
*447 FILLER_9_93
*448 FILLER_9_101
*449 FILLER_9_109
*450 FILLER_9_117
*451 FILLER_9_119
*452 FILLER_9_121
*453 FILLER_9_129
*454 FILLER_9_137
*455 FILLER_9_145
*456 FILLER_9_153
*457 FILLER_9_161
*458 FILLER_9_169
*459 FILLER_9_177
*460 FILLER_9_179
*461 FILLER_9_193
*462 FILLER_9_201
*463 FILLER_9_205
*464 FILLER_9_214
*465 FILLER_9_216
*466 FILLER_10_11
*467 FILLER_10_15
*468 FILLER_10_17
*469 FILLER_10_26
*470 FILLER_10_34
*471 FILLER_10_42
*472 FILLER_10_50
*473 FILLER_10_58
*474 FILLER_10_66
*475 FILLER_10_74
*476 FILLER_10_91
*477 FILLER_10_99
*478 FILLER_10_107
*479 FILLER_10_115
*480 FILLER_10_117
*481 FILLER_10_126
*482 FILLER_10_134
*483 FILLER_10_142
*484 FILLER_10_151
*485 FILLER_10_159
*486 FILLER_10_167
*487 FILLER_10_175
*488 FILLER_10_183
*489 FILLER_10_191
*490 FILLER_10_199
*491 FILLER_10_207
*492 FILLER_10_209
*493 FILLER_10_211
*494 FILLER_10_215
*495 FILLER_11_0
*496 FILLER_11_4
*497 FILLER_11_6
*498 FILLER_11_15
*499 FILLER_11_23
*500 FILLER_11_31
*501 FILLER_11_39
*502 FILLER_11_47
*503 FILLER_11_55
*504 FILLER_11_59
*505 FILLER_11_61
*506 FILLER_11_69
*507 FILLER_11_77
*508 FILLER_11_85
*509 FILLER_11_93
*510 FILLER_11_101
*511 FILLER_11_109
*512 FILLER_11_117
*513 FILLER_11_119
*514 FILLER_11_121
*515 FILLER_11_129
*516 FILLER_11_137
*517 FILLER_11_145
*518 FILLER_11_153
*519 FILLER_11_161
*520 FILLER_11_169
*521 FILLER_11_177
*522 FILLER_11_179
*523 FILLER_11_181
*524 FILLER_11_189
*525 FILLER_11_197
*526 FILLER_11_205
*527 FILLER_11_213
*528 FILLER_12_0
*529 FILLER_12_8
*530 FILLER_12_16
*531 FILLER_12_24
*532 FILLER_12_28
*533 FILLER_12_31
*534 FILLER_12_39
*535 FILLER_12_47
*536 FILLER_12_55
*537 FILLER_12_63
*538 FILLER_12_71
*539 FILLER_12_79
*540 FILLER_12_87
*541 FILLER_12_89
*542 FILLER_12_91
*543 FILLER_12_99
*544 FILLER_12_107
*545 FILLER_12_115
*546 FILLER_12_123
*547 FILLER_12_131
*548 FILLER_12_139
*549 FILLER_12_147
*550 FILLER_12_149
*551 FILLER_12_151
*552 FILLER_12_159
*553 FILLER_12_167
*554 FILLER_12_175
*555 FILLER_12_183
*556 FILLER_12_191
*557 FILLER_12_199
*558 FILLER_12_207
*559 FILLER_12_209
*560 FILLER_12_211
*561 FILLER_12_215
*562 FILLER_13_0
*563 FILLER_13_8
*564 FILLER_13_16
*565 FILLER_13_24
*566 FILLER_13_28
*567 FILLER_13_31
*568 FILLER_13_39
*569 FILLER_13_47
*570 FILLER_13_55
*571 FILLER_13_59
*572 FILLER_13_61
*573 FILLER_13_69
*574 FILLER_13_77
*575 FILLER_13_85
*576 FILLER_13_89
*577 FILLER_13_91
*578 FILLER_13_99
*579 FILLER_13_107
*580 FILLER_13_115
*581 FILLER_13_119
*582 FILLER_13_121
*583 FILLER_13_129
*584 FILLER_13_137
*585 FILLER_13_145
*586 FILLER_13_149
*587 FILLER_13_151
*588 FILLER_13_159
*589 FILLER_13_167
*590 FILLER_13_175
*591 FILLER_13_179
*592 FILLER_13_181
*593 FILLER_13_189
*594 FILLER_13_197
*595 FILLER_13_205
*596 FILLER_13_209
*597 FILLER_13_211
*598 FILLER_13_215

*PORTS
agg[0] I
agg[1] I
agg[2] I
agg[3] I
agg[4] I
agg[5] I
agg_q[0] O
agg_q[1] O
agg_q[2] O
agg_q[3] O
agg_q[4] O
agg_q[5] O
clk I
drv[0] I
drv[1] I
drv[2] I
drv[3] I
drv[4] I
drv[5] I
q[0] O
q[1] O
q[2] O
sq O
src I

*D_NET *1 0.00177169
*CONN
*P agg[5] I
*I *56:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg[5] 0.000321325
2 *56:A 0.000321325
3 *56:A *58:A 2.85983e-05
4 *56:A *138:A 4.69062e-05
5 *56:A *139:A 0.00105354
*RES
1 agg[5] *56:A 29.7276 
*END

*D_NET *2 0.00194246
*CONN
*P agg[4] I
*I *58:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg[4] 0.000922444
2 *58:A 0.000922444
3 *58:A *71:CLK 0
4 *58:A *138:A 5.22924e-05
5 *58:A *139:A 1.66771e-05
6 *58:A *140:A 0
7 *56:A *58:A 2.85983e-05
*RES
1 agg[4] *58:A 39.7129 
*END

*D_NET *3 0.00287698
*CONN
*P agg[3] I
*I *60:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg[3] 0.000610389
2 *60:A 0.000610389
3 *60:A *61:A 6.46815e-05
4 *60:A *62:A 0.000965825
5 *60:A *63:A 0.000362216
6 *60:A *136:A 5.96452e-05
7 *60:A *137:A 4.69062e-05
8 *60:A *140:A 1.15279e-05
9 *60:A *15:8 0.000145401
*RES
1 agg[3] *60:A 38.0844 
*END

*D_NET *4 0.00180928
*CONN
*P agg[2] I
*I *62:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg[2] 0.000355706
2 *62:A 0.000355706
3 *62:A *135:A 0
4 *62:A *136:A 0.000132039
5 *62:A *137:A 0
6 *60:A *62:A 0.000965825
*RES
1 agg[2] *62:A 30.1428 
*END

*D_NET *5 0.00120358
*CONN
*P agg[1] I
*I *64:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg[1] 0.000539981
2 *64:A 0.000539981
3 *64:A *66:A 0
4 *64:A *134:A 8.25725e-05
5 *64:A *135:A 4.10489e-05
*RES
1 agg[1] *64:A 30.9733 
*END

*D_NET *6 0.00118391
*CONN
*P agg[0] I
*I *66:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg[0] 0.000511598
2 *66:A 0.000511598
3 *66:A *134:A 0.00016071
4 *64:A *66:A 0
*RES
1 agg[0] *66:A 30.5581 
*END

*D_NET *7 0.000266569
*CONN
*I *57:A I *D sky130_fd_sc_hd__inv_2
*I *66:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *57:A 0.000133284
2 *66:X 0.000133284
*RES
1 *66:X *57:A 30.4689 
*END

*D_NET *8 0.00034971
*CONN
*I *59:A I *D sky130_fd_sc_hd__inv_2
*I *64:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *59:A 0.000142319
2 *64:X 0.000142319
3 *59:A *135:A 6.50727e-05
*RES
1 *64:X *59:A 30.8842 
*END

*D_NET *9 0.000101638
*CONN
*I *61:A I *D sky130_fd_sc_hd__inv_2
*I *62:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *61:A 1.84782e-05
2 *62:X 1.84782e-05
3 *60:A *61:A 6.46815e-05
*RES
1 *62:X *61:A 19.2217 
*END

*D_NET *10 0.00157633
*CONN
*I *63:A I *D sky130_fd_sc_hd__inv_2
*I *60:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *63:A 0.000557687
2 *60:X 0.000557687
3 *63:A *15:8 9.87421e-05
4 *60:A *63:A 0.000362216
*RES
1 *60:X *63:A 37.6788 
*END

*D_NET *11 0.000989192
*CONN
*I *65:A I *D sky130_fd_sc_hd__inv_2
*I *58:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *65:A 0.000494596
2 *58:X 0.000494596
*RES
1 *58:X *65:A 36.564 
*END

*D_NET *12 0.000111419
*CONN
*I *67:A I *D sky130_fd_sc_hd__inv_2
*I *56:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *67:A 2.43238e-05
2 *56:X 2.43238e-05
3 *67:A *139:A 6.27718e-05
*RES
1 *56:X *67:A 19.2217 
*END

*D_NET *13 0.0041917
*CONN
*I *141:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *57:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *141:A 0
2 *57:Y 0.00106358
3 *13:10 0.00106358
4 *13:10 *72:A 0.000424555
5 *13:10 *31:6 0.00163999
*RES
1 *57:Y *13:10 46.2147 
2 *13:10 *141:A 9.24915 
*END

*D_NET *14 0.00472456
*CONN
*I *142:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *59:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *142:A 0
2 *59:Y 0.00111685
3 *14:10 0.00111685
4 *14:10 *73:A 5.28741e-05
5 *14:10 *135:A 0.000653452
6 *14:10 *32:12 0.00178455
*RES
1 *59:Y *14:10 49.3976 
2 *14:10 *142:A 9.24915 
*END

*D_NET *15 0.00427319
*CONN
*I *143:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *61:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *143:A 0.000220314
2 *61:Y 0.000641808
3 *15:8 0.000862123
4 *143:A *33:10 0.000748862
5 *143:A *34:12 0.000755881
6 *15:8 *33:8 0.000495792
7 *15:8 *33:10 1.50924e-05
8 *15:8 *34:12 0.000289173
9 *60:A *15:8 0.000145401
10 *63:A *15:8 9.87421e-05
*RES
1 *61:Y *15:8 34.1219 
2 *15:8 *143:A 27.4426 
*END

*D_NET *16 0.00499332
*CONN
*I *144:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *63:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *144:A 0.00109975
2 *63:Y 0.00101719
3 *16:8 0.00211694
4 *16:8 *75:A 5.28741e-05
5 *16:8 *137:A 0.000706559
*RES
1 *63:Y *16:8 34.5318 
2 *16:8 *144:A 35.207 
*END

*D_NET *17 0.00886233
*CONN
*I *145:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *65:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *145:A 0.000177559
2 *65:Y 0
3 *17:6 0.00136986
4 *17:4 0.0011923
5 *17:6 *76:A 0.00019098
6 *17:6 *138:A 8.89292e-05
7 *17:6 *35:6 0.00434242
8 *17:6 *36:14 0.00150029
*RES
1 *65:Y *17:4 9.24915 
2 *17:4 *17:6 60.6206 
3 *17:6 *145:A 22.1574 
*END

*D_NET *18 0.00419171
*CONN
*I *146:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *67:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *146:A 0.000689789
2 *67:Y 0.000883257
3 *18:8 0.00157305
4 *146:A *36:12 3.79772e-05
5 *18:8 *77:A 0.000320251
6 *18:8 *139:A 0.000214591
7 *18:8 *36:12 0.000472803
*RES
1 *67:Y *18:8 34.1219 
2 *18:8 *146:A 25.7787 
*END

*D_NET *19 0.00231463
*CONN
*P clk I
*I *71:CLK I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 clk 0.000544091
2 *71:CLK 0.000544091
3 *71:CLK *71:D 0.000128091
4 *71:CLK *137:A 0
5 *71:CLK *140:A 0.00109836
6 *58:A *71:CLK 0
*RES
1 clk *71:CLK 35.9676 
*END

*D_NET *20 0.00215815
*CONN
*I *72:A I *D sky130_fd_sc_hd__inv_2
*I *134:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *72:A 0.000866796
2 *134:X 0.000866796
3 *13:10 *72:A 0.000424555
*RES
1 *134:X *72:A 45.0518 
*END

*D_NET *21 0.000125408
*CONN
*I *73:A I *D sky130_fd_sc_hd__inv_2
*I *135:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *73:A 3.62668e-05
2 *135:X 3.62668e-05
3 *14:10 *73:A 5.28741e-05
*RES
1 *135:X *73:A 19.7763 
*END

*D_NET *22 0.00188382
*CONN
*I *74:A I *D sky130_fd_sc_hd__inv_2
*I *136:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *74:A 0.000941912
2 *136:X 0.000941912
*RES
1 *136:X *74:A 41.9763 
*END

*D_NET *23 0.000143767
*CONN
*I *75:A I *D sky130_fd_sc_hd__inv_2
*I *137:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *75:A 4.54466e-05
2 *137:X 4.54466e-05
3 *16:8 *75:A 5.28741e-05
*RES
1 *137:X *75:A 19.7763 
*END

*D_NET *24 0.00045091
*CONN
*I *76:A I *D sky130_fd_sc_hd__inv_2
*I *138:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *76:A 0.000129965
2 *138:X 0.000129965
3 *17:6 *76:A 0.00019098
*RES
1 *138:X *76:A 23.1039 
*END

*D_NET *25 0.00049522
*CONN
*I *77:A I *D sky130_fd_sc_hd__inv_2
*I *139:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *77:A 8.74843e-05
2 *139:X 8.74843e-05
3 *18:8 *77:A 0.000320251
*RES
1 *139:X *77:A 21.9947 
*END

*D_NET *26 0.000375102
*CONN
*I *147:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *69:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *147:A 0.000143014
2 *69:Q 0.000143014
3 *147:A *46:6 8.9075e-05
*RES
1 *69:Q *147:A 22.9833 
*END

*D_NET *27 0.000692321
*CONN
*I *148:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *70:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *148:A 0.000346161
2 *70:Q 0.000346161
*RES
1 *70:Q *148:A 26.8656 
*END

*D_NET *28 0.000737232
*CONN
*I *149:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *68:Q O *D sky130_fd_sc_hd__dlxtp_1
*CAP
1 *149:A 0.000368616
2 *68:Q 0.000368616
*RES
1 *68:Q *149:A 27.4202 
*END

*D_NET *29 0.000180765
*CONN
*I *150:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*I *71:Q O *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *150:A 9.03824e-05
2 *71:Q 9.03824e-05
*RES
1 *71:Q *150:A 20.7649 
*END

*D_NET *30 0.000444017
*CONN
*I *71:D I *D sky130_fd_sc_hd__dfxtp_1
*I *140:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 *71:D 0.000157963
2 *140:X 0.000157963
3 *71:CLK *71:D 0.000128091
*RES
1 *140:X *71:D 22.917 
*END

*D_NET *31 0.0081458
*CONN
*I *69:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *72:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *69:CLK 0.000287116
2 *72:Y 0
3 *31:6 0.0027579
4 *31:4 0.00247079
5 *69:CLK *46:6 0.000223302
6 *31:6 *46:6 0.000766696
7 *13:10 *31:6 0.00163999
*RES
1 *72:Y *31:4 9.24915 
2 *31:4 *31:6 69.7715 
3 *31:6 *69:CLK 18.593 
*END

*D_NET *32 0.0128954
*CONN
*I *69:D I *D sky130_fd_sc_hd__dfxtp_1
*I *73:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *69:D 0.000171466
2 *73:Y 0.00137178
3 *32:14 0.00285753
4 *32:12 0.00405785
5 *69:D *46:6 2.48673e-05
6 *32:12 *47:8 6.64392e-05
7 *32:14 *47:8 0.00167273
8 *32:14 *47:14 0.000888224
9 *14:10 *32:12 0.00178455
*RES
1 *73:Y *32:12 41.802 
2 *32:12 *32:14 48.4193 
3 *32:14 *69:D 22.0691 
*END

*D_NET *33 0.0109526
*CONN
*I *70:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *74:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *70:CLK 0.000286237
2 *74:Y 0.000703774
3 *33:10 0.001756
4 *33:8 0.00217354
5 *70:CLK *70:D 0.000536777
6 *70:CLK *48:8 0.0003302
7 *33:10 *70:D 0.000190961
8 *33:10 *34:12 0.000443129
9 *33:10 *48:8 0.0032722
10 *143:A *33:10 0.000748862
11 *15:8 *33:8 0.000495792
12 *15:8 *33:10 1.50924e-05
*RES
1 *74:Y *33:8 21.9206 
2 *33:8 *33:10 58.4022 
3 *33:10 *70:CLK 23.0298 
*END

*D_NET *34 0.0120868
*CONN
*I *70:D I *D sky130_fd_sc_hd__dfxtp_1
*I *75:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *70:D 0.00160885
2 *75:Y 6.86694e-05
3 *34:12 0.00477642
4 *34:10 0.00323624
5 *70:D *48:8 0.000180664
6 *70:CLK *70:D 0.000536777
7 *143:A *34:12 0.000755881
8 *15:8 *34:12 0.000289173
9 *33:10 *70:D 0.000190961
10 *33:10 *34:12 0.000443129
*RES
1 *75:Y *34:10 19.6659 
2 *34:10 *34:12 53.4107 
3 *34:12 *70:D 42.9054 
*END

*D_NET *35 0.0149456
*CONN
*I *68:GATE I *D sky130_fd_sc_hd__dlxtp_1
*I *76:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *68:GATE 0.000398658
2 *76:Y 0
3 *35:6 0.00443324
4 *35:4 0.00403458
5 *68:GATE *36:14 0.00118854
6 *35:6 *36:14 0.000548115
7 *17:6 *35:6 0.00434242
*RES
1 *76:Y *35:4 9.24915 
2 *35:4 *35:6 70.3261 
3 *35:6 *68:GATE 23.4398 
*END

*D_NET *36 0.00904731
*CONN
*I *68:D I *D sky130_fd_sc_hd__dlxtp_1
*I *77:Y O *D sky130_fd_sc_hd__inv_2
*CAP
1 *68:D 0
2 *77:Y 0.000504567
3 *36:14 0.00214523
4 *36:12 0.00264979
5 *68:GATE *36:14 0.00118854
6 *146:A *36:12 3.79772e-05
7 *17:6 *36:14 0.00150029
8 *18:8 *36:12 0.000472803
9 *35:6 *36:14 0.000548115
*RES
1 *77:Y *36:12 33.5576 
2 *36:12 *36:14 72.8219 
3 *36:14 *68:D 9.24915 
*END

*D_NET *39 0.00177364
*CONN
*P drv[0] I
*I *134:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 drv[0] 0.000765178
2 *134:A 0.000765178
3 *64:A *134:A 8.25725e-05
4 *66:A *134:A 0.00016071
*RES
1 drv[0] *134:A 37.1421 
*END

*D_NET *40 0.00247583
*CONN
*P drv[1] I
*I *135:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 drv[1] 0.000858129
2 *135:A 0.000858129
3 *135:A *136:A 0
4 *59:A *135:A 6.50727e-05
5 *62:A *135:A 0
6 *64:A *135:A 4.10489e-05
7 *14:10 *135:A 0.000653452
*RES
1 drv[1] *135:A 41.5377 
*END

*D_NET *41 0.00144589
*CONN
*P drv[2] I
*I *136:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 drv[2] 0.000627101
2 *136:A 0.000627101
3 *60:A *136:A 5.96452e-05
4 *62:A *136:A 0.000132039
5 *135:A *136:A 0
*RES
1 drv[2] *136:A 33.2654 
*END

*D_NET *42 0.0025
*CONN
*P drv[3] I
*I *137:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 drv[3] 0.000852744
2 *137:A 0.000852744
3 *137:A *140:A 4.10489e-05
4 *60:A *137:A 4.69062e-05
5 *62:A *137:A 0
6 *71:CLK *137:A 0
7 *16:8 *137:A 0.000706559
*RES
1 drv[3] *137:A 41.6771 
*END

*D_NET *43 0.00183998
*CONN
*P drv[4] I
*I *138:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 drv[4] 0.000825928
2 *138:A 0.000825928
3 *56:A *138:A 4.69062e-05
4 *58:A *138:A 5.22924e-05
5 *17:6 *138:A 8.89292e-05
*RES
1 drv[4] *138:A 37.7949 
*END

*D_NET *44 0.00270303
*CONN
*P drv[5] I
*I *139:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 drv[5] 0.000677726
2 *139:A 0.000677726
3 *56:A *139:A 0.00105354
4 *58:A *139:A 1.66771e-05
5 *67:A *139:A 6.27718e-05
6 *18:8 *139:A 0.000214591
*RES
1 drv[5] *139:A 38.9806 
*END

*D_NET *45 0.0018122
*CONN
*P src I
*I *140:A I *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 src 0.000330633
2 *140:A 0.000330633
3 *58:A *140:A 0
4 *60:A *140:A 1.15279e-05
5 *71:CLK *140:A 0.00109836
6 *137:A *140:A 4.10489e-05
*RES
1 src *140:A 29.6647 
*END

*D_NET *46 0.0128975
*CONN
*P agg_q[0] O
*I *141:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg_q[0] 9.50722e-05
2 *141:X 0
3 *46:6 0.00485114
4 *46:4 0.00475606
5 agg_q[0] agg_q[1] 4.69062e-05
6 agg_q[0] agg_q[2] 4.40311e-06
7 agg_q[0] q[0] 4.69062e-05
8 *46:6 q[0] 0.0018088
9 *46:6 *47:14 0.00018429
10 *69:D *46:6 2.48673e-05
11 *69:CLK *46:6 0.000223302
12 *147:A *46:6 8.9075e-05
13 *31:6 *46:6 0.000766696
*RES
1 *141:X *46:4 9.24915 
2 *46:4 *46:6 85.5777 
3 *46:6 agg_q[0] 9.29407 
*END

*D_NET *47 0.00822825
*CONN
*P agg_q[1] O
*I *142:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg_q[1] 1.74018e-05
2 *142:X 0.00100726
3 *47:14 0.0016582
4 *47:8 0.00264806
5 agg_q[1] agg_q[2] 3.65643e-05
6 *47:14 q[0] 2.18041e-06
7 agg_q[0] agg_q[1] 4.69062e-05
8 *32:12 *47:8 6.64392e-05
9 *32:14 *47:8 0.00167273
10 *32:14 *47:14 0.000888224
11 *46:6 *47:14 0.00018429
*RES
1 *142:X *47:8 49.6508 
2 *47:8 *47:14 49.4143 
3 *47:14 agg_q[1] 3.50846 
*END

*D_NET *48 0.0125522
*CONN
*P agg_q[2] O
*I *143:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg_q[2] 0.00177426
2 *143:X 0
3 *48:8 0.00428634
4 *48:4 0.00251208
5 agg_q[2] agg_q[3] 0
6 agg_q[2] q[1] 0.000155468
7 agg_q[0] agg_q[2] 4.40311e-06
8 agg_q[1] agg_q[2] 3.65643e-05
9 *70:D *48:8 0.000180664
10 *70:CLK *48:8 0.0003302
11 *33:10 *48:8 0.0032722
*RES
1 *143:X *48:4 9.24915 
2 *48:4 *48:8 49.0371 
3 *48:8 agg_q[2] 11.4868 
*END

*D_NET *49 0.00942135
*CONN
*P agg_q[3] O
*I *144:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg_q[3] 0.000468357
2 *144:X 0
3 *49:6 0.00440896
4 *49:4 0.00394061
5 agg_q[3] q[1] 0.000556515
6 agg_q[3] sq 4.69062e-05
7 agg_q[2] agg_q[3] 0
*RES
1 *144:X *49:4 9.24915 
2 *49:4 *49:6 57.293 
3 *49:6 agg_q[3] 10.4523 
*END

*D_NET *50 0.00664003
*CONN
*P agg_q[4] O
*I *145:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg_q[4] 0.00265703
2 *145:X 0.00265703
3 agg_q[4] agg_q[5] 0.000527575
4 agg_q[4] q[2] 3.67607e-05
5 agg_q[4] *51:6 0.000761632
*RES
1 *145:X agg_q[4] 41.5951 
*END

*D_NET *51 0.00838813
*CONN
*P agg_q[5] O
*I *146:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 agg_q[5] 0.000162645
2 *146:X 0
3 *51:6 0.00328292
4 *51:4 0.00312027
5 agg_q[5] q[2] 0.000533091
6 agg_q[4] agg_q[5] 0.000527575
7 agg_q[4] *51:6 0.000761632
*RES
1 *146:X *51:4 9.24915 
2 *51:4 *51:6 71.1581 
3 *51:6 agg_q[5] 10.2556 
*END

*D_NET *52 0.00281752
*CONN
*P q[0] O
*I *147:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 q[0] 0.00047982
2 *147:X 0.00047982
3 agg_q[0] q[0] 4.69062e-05
4 *46:6 q[0] 0.0018088
5 *47:14 q[0] 2.18041e-06
*RES
1 *147:X q[0] 37.2161 
*END

*D_NET *53 0.00117441
*CONN
*P q[1] O
*I *148:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 q[1] 0.000231214
2 *148:X 0.000231214
3 agg_q[2] q[1] 0.000155468
4 agg_q[3] q[1] 0.000556515
*RES
1 *148:X q[1] 19.166 
*END

*D_NET *54 0.00128907
*CONN
*P q[2] O
*I *149:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 q[2] 0.000359609
2 *149:X 0.000359609
3 agg_q[4] q[2] 3.67607e-05
4 agg_q[5] q[2] 0.000533091
*RES
1 *149:X q[2] 19.3955 
*END

*D_NET *55 0.0148446
*CONN
*P sq O
*I *150:X O *D sky130_fd_sc_hd__clkdlybuf4s50_1
*CAP
1 sq 0.000110491
2 *150:X 0
3 *55:6 0.00739886
4 *55:4 0.00728837
5 agg_q[3] sq 4.69062e-05
*RES
1 *150:X *55:4 9.24915 
2 *55:4 *55:6 111.09 
3 *55:6 sq 10.0481 
*END
