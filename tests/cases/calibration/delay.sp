* DFFLQNx1_ASAP7_75t_R CLK->QN rise D=0 slew 120 ps load 17.28 fF
* calibration deck, written by tests/cases/calibration/generate.tcl
.include "@MODEL@"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-18 abstol=1e-10 noinit

.subckt DFFLQNx1_ASAP7_75t_R VSS VDD CLK D QN
NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM3 N_M3_d N_M3_g N_M3_s VSS nmos_rvt L=2e-08 nfin=3
NM4 N_M4_d N_M4_g N_M4_s VSS nmos_rvt L=2e-08 nfin=1
NM5 VSS N_M5_g N_M5_s VSS nmos_rvt L=2e-08 nfin=1
NM6 N_M6_d N_M6_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM7 N_M7_d N_M7_g N_M7_s VSS nmos_rvt L=2e-08 nfin=1
NM8 N_M8_d N_M8_g N_M8_s VSS nmos_rvt L=2e-08 nfin=1
NM9 VSS N_M9_g N_M9_s VSS nmos_rvt L=2e-08 nfin=1
NM10 N_M10_d N_M10_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM11 N_M11_d N_M11_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM12 VDD N_M12_g N_M12_s VDD pmos_rvt L=2e-08 nfin=2
NM13 N_M13_d N_M13_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM14 N_M14_d N_M14_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 nfin=3
NM16 N_M16_d N_M16_g N_M16_s VDD pmos_rvt L=2e-08 nfin=1
NM17 VDD N_M17_g N_M17_s VDD pmos_rvt L=2e-08 nfin=1
NM18 N_M18_d N_M18_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM19 N_M19_d N_M19_g N_M19_s VDD pmos_rvt L=2e-08 nfin=1
NM20 N_M20_d N_M20_g N_M20_s VDD pmos_rvt L=2e-08 nfin=1
NM21 VDD N_M21_g N_M21_s VDD pmos_rvt L=2e-08 nfin=1
NM22 N_M22_d N_M22_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM23 N_M23_d N_M23_g VDD VDD pmos_rvt L=2e-08 nfin=3
r1_CLK N_CLK_8 CLK__24 3.22357
r2_CLK N_CLK_7 CLK__22 3.22357
r3_CLK CLK__23 CLK__24 0.502848
r4_CLK N_CLK_5 CLK__20 2.6406
r5_CLK N_CLK_5 CLK__23 0.502848
r6_CLK CLK__21 CLK__22 0.502848
r7_CLK N_CLK_4 CLK__17 1.76614
r8_CLK N_CLK_4 CLK__21 0.502848
r9_CLK CLK CLK__19 0.874462
r10_CLK CLK CLK__17 1.57403
r11_CLK N_CLK_6 CLK__19 2.85657
r12_CLK N_CLK_6 CLK__20 4.43061
r13_CLK N_CLK_1 CLK__12 10.4265
r14_CLK N_CLK_1 N_CLK_6 19.3796
r15_CLK N_M12_g CLK__14 14.6259
r16_CLK CLK__13 CLK__14 7.31297
r17_CLK CLK__12 CLK__13 5.79936
r18_CLK CLK__11 CLK__12 5.79936
r19_CLK CLK__10 CLK__11 7.31297
r20_CLK N_M0_g CLK__10 14.6259
r21_CLK N_M0_g N_CLK_3 10.0341
r1_15 N_M4_d N_15_1 0.62963
r2_15 N_M5_s N_15_1 0.62963
r1_13 N_M17_s 13__11 0.0925926
r2_13 N_13_5 13__11 0.462963
r3_13 13__9 N_13_5 9.64198
r4_13 13__8 13__9 7.05511
r5_13 N_13_1 13__8 8.7013
r6_13 N_13_4 N_13_1 0.462963
r7_13 N_M16_d N_13_4 0.0925926
r1_16 N_M14_d N_16_1 0.209877
r2_16 N_M15_s N_16_1 0.209877
r1_8 N_8_13 N_8_3 0.231482
r2_8 N_M16_s 8__62 0.0925926
r3_8 8__61 8__62 0.166667
r4_8 N_8_3 8__61 0.444445
r5_8 N_8_12 N_8_3 0.462963
r6_8 N_M15_d N_8_12 0.0925926
r7_8 N_8_3 8__48 19.3796
r8_8 N_8_11 8__42 0.231482
r9_8 N_M4_s 8__53 0.0925926
r10_8 8__52 8__53 0.166667
r11_8 8__42 8__52 0.444445
r12_8 N_8_10 8__42 0.462963
r13_8 N_M3_d N_8_10 0.0925926
r14_8 8__48 8__49 3.14806
r15_8 8__46 8__49 3.14806
r16_8 8__45 8__46 2.56509
r17_8 N_8_17 8__45 4.19742
r18_8 N_8_4 8__40 19.3796
r19_8 N_8_4 8__42 16.5033
r20_8 N_8_16 8__38 3.01468
r21_8 N_8_16 N_8_17 4.18063
r22_8 8__40 8__41 3.14806
r23_8 N_8_14 8__35 5.11582
r24_8 N_8_14 8__41 1.96775
r25_8 8__37 8__38 6.7625
r26_8 8__36 8__37 4.43061
r27_8 N_8_19 8__36 3.14806
r28_8 8__34 8__35 6.29612
r29_8 8__33 8__34 2.91487
r30_8 N_8_18 8__33 2.68168
r31_8 N_8_15 8__31 4.18306
r32_8 N_8_15 N_8_18 2.78392
r33_8 N_8_15 N_8_19 3.83327
r34_8 8__30 8__31 4.19742
r35_8 8__29 8__30 3.03147
r36_8 N_8_20 8__28 6.29612
r37_8 N_8_20 8__29 6.29612
r38_8 8__27 8__28 19.3796
r39_8 N_8_1 8__23 5.58398
r40_8 N_8_1 8__27 6.79332
r41_8 N_M18_g 8__24 17.177
r42_8 8__23 8__24 16.6923
r43_8 8__22 8__23 15.1617
r44_8 N_M6_g 8__22 15.6464
r45_8 N_M6_g N_8_9 5.44221
r1_17 N_M20_d N_17_1 0.62963
r2_17 N_M21_s N_17_1 0.62963
r1_4 N_M12_s 4__117 0.0462963
r2_4 N_4_22 4__117 0.231482
r3_4 N_M0_s 4__115 0.0462963
r4_4 N_4_21 4__115 0.231482
r5_4 N_4_9 4__101 19.3796
r6_4 N_4_8 4__98 19.3796
r7_4 N_M20_g 4__112 8.84359
r8_4 N_4_20 4__112 8.89461
r9_4 N_M7_g 4__109 23.4695
r10_4 N_4_19 4__109 23.5205
r11_4 N_M4_g 4__105 23.4695
r12_4 N_4_18 4__105 23.5205
r13_4 4__100 4__101 2.09871
r14_4 N_4_31 4__100 2.3319
r15_4 4__97 4__98 2.09871
r16_4 N_4_30 4__97 2.3319
r17_4 N_4_5 4__92 2.78395
r18_4 N_4_5 N_4_20 7.42683
r19_4 N_4_4 4__87 10.3807
r20_4 N_4_4 N_4_19 7.42683
r21_4 N_4_3 4__83 2.78395
r22_4 N_4_3 N_4_18 7.42683
r23_4 N_M15_g 4__94 16.4967
r24_4 N_4_17 4__94 6.6497
r25_4 4__25 4__79 3.36447
r26_4 4__25 N_4_31 2.5483
r27_4 N_4_23 4__78 3.36447
r28_4 N_4_23 N_4_30 2.5483
r29_4 4__91 4__92 4.8113
r30_4 4__90 4__91 10.8887
r31_4 4__89 4__90 13.6742
r32_4 4__88 4__89 13.6742
r33_4 4__87 4__88 13.6742
r34_4 4__86 4__87 13.6742
r35_4 4__85 4__86 13.6742
r36_4 4__84 4__85 13.6742
r37_4 4__82 4__83 10.3823
r38_4 4__81 4__84 7.59679
r39_4 4__80 4__81 6.07743
r40_4 N_4_10 4__80 6.07743
r41_4 N_4_10 4__82 11.9016
r42_4 N_4_2 4__72 19.3796
r43_4 N_4_2 N_4_17 10.4265
r44_4 4__29 4__79 3.14806
r45_4 4__77 4__78 7.11229
r46_4 4__76 4__77 10.9599
r47_4 N_4_28 4__76 8.62802
r48_4 4__74 4__80 19.3796
r49_4 N_4_35 4__74 3.84763
r50_4 4__72 4__73 4.78039
r51_4 N_4_34 4__70 3.61444
r52_4 N_4_34 4__73 4.19742
r53_4 4__67 4__68 1.90199
r54_4 N_4_24 4__67 0.9184
r55_4 N_4_24 N_4_28 2.63085
r56_4 N_4_24 4__29 0.998523
r57_4 4__65 4__74 19.5347
r58_4 4__64 4__65 18.8884
r59_4 4__63 4__64 18.8884
r60_4 4__63 4__70 19.5347
r61_4 4__62 4__63 15.2739
r62_4 4__61 4__62 20.2875
r63_4 4__60 4__61 9.211
r64_4 4__59 4__60 14.691
r65_4 4__58 4__59 14.691
r66_4 4__58 4__68 19.5347
r67_4 N_4_36 4__58 2.68168
r68_4 4__55 4__56 3.49785
r69_4 4__55 4__60 19.5347
r70_4 N_4_26 4__53 2.78392
r71_4 N_4_26 4__56 2.31754
r72_4 N_4_33 4__53 4.19742
r73_4 N_4_27 4__52 4.18063
r74_4 N_4_27 N_4_33 2.78149
r75_4 4__51 4__52 4.08082
r76_4 4__50 4__51 0.46638
r77_4 4__49 4__50 2.2153
r78_4 N_4_32 4__49 2.68168
r79_4 N_4_1 4__44 10.4265
r80_4 N_4_1 4__49 19.3796
r81_4 N_M13_g 4__46 14.6259
r82_4 4__45 4__46 7.31297
r83_4 4__44 4__45 5.79936
r84_4 4__43 4__44 5.79936
r85_4 4__42 4__43 7.31297
r86_4 N_M1_g 4__42 14.6259
r87_4 N_M1_g N_4_16 10.0341
r88_4 N_4_9 N_4_22 1.00000000e-05
r89_4 N_4_8 N_4_21 1.00000000e-05
r1_6 N_6_14 N_6_6 0.231482
r2_6 N_M13_d N_6_14 0.0462963
r3_6 N_6_13 N_6_5 0.231482
r4_6 N_M1_d N_6_13 0.0462963
r5_6 N_6_6 6__58 19.3796
r6_6 N_6_5 6__55 19.3796
r7_6 N_M19_g 6__63 16.4967
r8_6 N_M8_g 6__62 16.4967
r9_6 N_6_12 6__62 15.8334
r10_6 N_6_12 6__63 15.8334
r11_6 6__58 6__59 5.24677
r12_6 N_6_18 6__59 7.34548
r13_6 6__55 6__56 5.24677
r14_6 N_6_17 6__56 7.34548
r15_6 N_6_2 6__50 19.3796
r16_6 N_6_2 N_6_12 6.54019
r17_6 N_6_16 6__49 3.36447
r18_6 N_6_16 N_6_18 4.64701
r19_6 N_6_15 6__46 3.36447
r20_6 N_6_15 N_6_17 4.64701
r21_6 N_6_21 6__50 7.34548
r22_6 6__48 6__49 3.14806
r23_6 6__47 6__48 2.3319
r24_6 6__45 6__46 7.11229
r25_6 6__44 6__45 6.52931
r26_6 6__43 6__47 4.19742
r27_6 6__42 6__43 4.19742
r28_6 N_6_19 6__42 4.19742
r29_6 N_6_19 6__44 4.43061
r30_6 6__40 6__50 19.5347
r31_6 6__39 6__40 18.3054
r32_6 6__38 6__39 29.3819
r33_6 6__37 6__38 15.2739
r34_6 6__36 6__37 18.8884
r35_6 6__35 6__36 18.8884
r36_6 6__35 6__42 19.5347
r37_6 N_6_22 6__35 2.68168
r38_6 6__33 6__37 19.5347
r39_6 N_6_20 6__33 6.52931
r40_6 N_6_1 6__28 9.2451
r41_6 N_6_1 6__33 19.3796
r42_6 N_M16_g 6__29 16.4967
r43_6 6__28 6__29 15.8334
r44_6 6__27 6__28 6.6497
r45_6 N_M3_g 6__27 16.4967
r46_6 N_M3_g N_6_11 14.6259
r1_7 N_M19_s 7__51 0.0925926
r2_7 N_7_13 7__51 0.462963
r3_7 N_7_12 N_7_4 0.462963
r4_7 N_M18_d N_7_12 0.0925926
r5_7 7__47 N_7_13 12.6992
r6_7 N_7_4 7__47 12.6992
r7_7 N_7_4 N_7_17 19.3796
r8_7 N_M7_s 7__43 0.0925926
r9_7 N_7_3 7__43 0.537037
r10_7 N_7_11 N_7_3 0.537037
r11_7 N_M6_d N_7_11 0.0925926
r12_7 7__15 7__39 3.01468
r13_7 7__15 N_7_17 4.06404
r14_7 N_7_3 N_7_18 19.3796
r15_7 7__38 7__39 6.7625
r16_7 7__37 7__38 4.43061
r17_7 7__36 7__37 3.14806
r18_7 7__35 7__36 5.01358
r19_7 N_7_19 7__32 3.60008
r20_7 N_7_19 7__35 4.78039
r21_7 N_7_18 7__33 4.19742
r22_7 7__31 7__32 1.96775
r23_7 N_7_14 7__30 1.38478
r24_7 N_7_14 7__31 1.96775
r25_7 N_7_14 7__33 3.01711
r26_7 7__29 7__30 7.34548
r27_7 7__28 7__29 8.97781
r28_7 N_7_16 7__28 3.03147
r29_7 N_7_1 7__22 6.54019
r30_7 N_7_1 7__28 19.3796
r31_7 N_M17_g 7__23 24.1498
r32_7 7__22 7__23 23.4865
r33_7 7__21 7__22 8.18032
r34_7 N_M5_g 7__21 8.84359
r35_7 N_M5_g N_7_10 5.44221
r1_9 N_9_11 N_9_4 0.462963
r2_9 N_M22_d N_9_11 0.0925926
r3_9 N_9_4 9__41 19.3796
r4_9 9__41 9__42 5.24677
r5_9 N_9_17 9__42 7.34548
r6_9 9__14 9__39 6.74572
r7_9 9__14 N_9_17 4.64701
r8_9 9__38 9__39 6.7625
r9_9 9__37 9__38 6.29612
r10_9 9__36 9__37 8.97781
r11_9 N_9_18 9__36 8.39483
r12_9 N_9_10 N_9_3 0.462963
r13_9 N_M10_d N_9_10 0.0925926
r14_9 N_9_13 9__33 4.64701
r15_9 N_9_13 N_9_18 5.69636
r16_9 N_9_3 9__31 19.3796
r17_9 9__32 9__33 6.29612
r18_9 9__31 9__32 6.29612
r19_9 9__30 9__31 6.29612
r20_9 N_9_16 9__30 6.29612
r21_9 N_9_12 N_9_15 6.39593
r22_9 N_9_12 N_9_16 4.64701
r23_9 N_9_15 9__27 8.04505
r24_9 N_9_1 9__21 6.4735
r25_9 N_9_1 9__27 19.3796
r26_9 N_M21_g 9__22 21.4287
r27_9 9__21 9__22 20.944
r28_9 9__20 9__21 10.9099
r29_9 N_M9_g 9__20 11.3946
r30_9 N_M9_g N_9_9 5.44221
r1_QN N_QN_8 N_QN_2 0.154321
r2_QN N_M23_d N_QN_8 0.0308642
r3_QN N_QN_2 QN__22 19.3796
r4_QN QN__22 QN__23 3.14806
r5_QN QN__10 QN__20 1.09329
r6_QN QN__10 QN__23 1.96775
r7_QN QN QN__20 0.291487
r8_QN QN QN__18 6.58761
r9_QN QN__17 QN__18 15.4488
r10_QN N_QN_11 QN__16 6.16517
r11_QN N_QN_11 QN__17 14.2246
r12_QN QN__15 QN__16 1.96775
r13_QN QN__14 QN__15 3.14806
r14_QN QN__9 QN__14 2.68168
r15_QN N_QN_1 QN__14 19.3796
r16_QN N_QN_7 N_QN_1 0.154321
r17_QN N_M11_d N_QN_7 0.0308642
r1_14 N_M9_s 14__11 0.0925926
r2_14 N_14_5 14__11 0.462963
r3_14 14__9 N_14_5 8.23096
r4_14 14__8 14__9 7.05511
r5_14 N_14_1 14__8 10.1123
r6_14 N_14_4 N_14_1 0.462963
r7_14 N_M8_d N_14_4 0.0925926
r1_10 N_M8_s 10__78 0.0925926
r2_10 N_10_5 10__78 0.537037
r3_10 N_10_13 N_10_5 0.537037
r4_10 N_M7_d N_10_13 0.0925926
r5_10 N_M23_g 10__74 14.6259
r6_10 10__73 10__74 2.7211
r7_10 N_M11_g 10__72 14.6259
r8_10 10__69 10__72 2.7211
r9_10 N_10_12 10__69 5.79936
r10_10 N_10_12 10__73 5.79936
r11_10 N_M20_s 10__66 0.0925926
r12_10 N_10_6 10__66 0.537037
r13_10 N_10_14 N_10_6 0.537037
r14_10 N_M19_d N_10_14 0.0925926
r15_10 N_10_5 10__61 19.3796
r16_10 N_10_2 10__56 19.3796
r17_10 N_10_2 N_10_12 10.4265
r18_10 N_10_6 10__54 19.3796
r19_10 10__61 10__62 3.14806
r20_10 10__59 10__62 3.14806
r21_10 10__58 10__59 2.56509
r22_10 N_10_20 10__58 4.19742
r23_10 N_10_27 10__56 8.39483
r24_10 10__54 10__55 3.14806
r25_10 N_10_15 N_10_22 7.21452
r26_10 N_10_15 10__55 1.96775
r27_10 N_10_16 10__47 4.64701
r28_10 N_10_16 N_10_20 4.18063
r29_10 10__51 10__56 19.5347
r30_10 10__50 10__51 12.5922
r31_10 10__49 10__50 12.5922
r32_10 N_10_28 10__49 2.68168
r33_10 10__48 10__49 39.0693
r34_10 N_10_26 10__48 4.19742
r35_10 N_10_22 10__43 6.50021
r36_10 10__46 10__47 6.29612
r37_10 10__45 10__46 4.43061
r38_10 N_10_21 10__45 6.29612
r39_10 N_10_19 10__44 0.9184
r40_10 N_10_19 10__48 1.50855
r41_10 N_10_19 10__49 39.0693
r42_10 N_10_17 10__43 0.9184
r43_10 N_10_17 N_10_21 4.67854
r44_10 10__42 10__44 4.19024
r45_10 N_10_25 10__42 4.19742
r46_10 10__41 10__43 4.4015
r47_10 10__40 10__41 6.29612
r48_10 N_10_23 10__40 6.29612
r49_10 N_10_18 10__39 4.88263
r50_10 N_10_18 N_10_23 5.11582
r51_10 N_10_18 N_10_25 1.38478
r52_10 N_10_24 10__39 4.19742
r53_10 N_10_1 10__34 10.4265
r54_10 N_10_1 10__39 19.3796
r55_10 N_M22_g 10__36 14.6259
r56_10 10__35 10__36 11.9048
r57_10 10__34 10__35 5.79936
r58_10 10__33 10__34 5.79936
r59_10 10__32 10__33 11.9048
r60_10 N_M10_g 10__32 14.6259
r61_10 N_M10_g N_10_11 5.44221
r1_12 N_M3_s 12__8 0.0308642
r2_12 N_12_5 12__8 0.154321
r3_12 N_12_4 N_12_1 0.154321
r4_12 N_M2_d N_12_4 0.0308642
r5_12 N_12_1 N_12_5 1.00000000e-05
r1_D N_D_5 D__20 3.48349
r2_D N_D_4 D__15 5.17411
r3_D D__19 D__20 9.44419
r4_D D__18 D__19 8.97781
r5_D D D__17 2.85657
r6_D D D__15 4.37231
r7_D N_D_6 D__17 5.07188
r8_D N_D_6 D__18 4.43061
r9_D N_D_1 D__10 10.4265
r10_D N_D_1 D__18 19.3796
r11_D N_M14_g D__12 14.6259
r12_D D__11 D__12 2.7211
r13_D D__10 D__11 5.79936
r14_D D__9 D__10 5.79936
r15_D D__8 D__9 2.7211
r16_D N_M2_g D__8 14.6259
r17_D N_M2_g N_D_3 14.6259
c1_CLK N_CLK_1 vss 3.87049000e-18
c2_CLK N_CLK_3 vss 6.88328000e-17
c3_CLK N_CLK_4 vss 2.52020000e-18
c4_CLK N_CLK_5 vss 2.21198000e-18
c5_CLK N_CLK_6 vss 1.27623000e-18
c6_CLK N_CLK_7 vss 4.16006000e-18
c7_CLK N_CLK_8 vss 3.95463000e-18
c1_15 N_15_1 vss 5.40312000e-19
cc_1 N_15_1 N_4_18 7.56214000e-18
cc_2 N_15_1 N_7_10 7.66126000e-18
c1_13 N_13_1 vss 5.90971000e-18
c2_13 N_13_4 vss 1.65179000e-18
c3_13 N_13_5 vss 2.05205000e-18
cc_3 N_13_5 N_4_10 1.12956000e-18
cc_4 N_13_1 N_4_3 8.00492000e-19
cc_5 N_13_1 N_4_18 1.90557000e-18
cc_6 N_13_4 N_4_18 6.39188000e-18
cc_7 N_13_5 N_4_18 2.29000000e-17
cc_8 N_13_4 N_6_11 1.39434000e-17
cc_9 N_13_5 N_7_10 1.85566000e-17
cc_10 N_13_1 N_8_19 3.97480000e-19
cc_11 N_13_1 N_8_17 4.04706000e-19
cc_12 N_13_4 N_8_3 5.08622000e-19
cc_13 N_13_1 N_8_16 2.60095000e-18
c1_16 N_16_1 vss 7.63154000e-19
cc_14 N_16_1 N_4_17 1.68193000e-17
cc_15 N_16_1 N_D_3 1.66235000e-17
c1_8 N_8_1 vss 2.40625000e-19
c2_8 N_8_3 vss 4.66138000e-18
c3_8 N_8_4 vss 4.73630000e-18
c4_8 N_8_9 vss 3.86545000e-17
c5_8 N_8_10 vss 1.94739000e-18
c6_8 N_8_11 vss 3.16420000e-19
c7_8 N_8_12 vss 2.03508000e-18
c8_8 N_8_13 vss 3.84626000e-19
c9_8 N_8_14 vss 5.94460000e-18
c10_8 N_8_15 vss 1.30905000e-20
c11_8 N_8_16 vss 2.59764000e-18
c12_8 N_8_17 vss 6.92084000e-18
c13_8 N_8_18 vss 1.24841000e-18
c14_8 N_8_19 vss 6.56561000e-19
c15_8 N_8_20 vss 7.80666000e-19
cc_16 N_8_10 N_4_35 1.33670000e-19
cc_17 N_8_10 N_4_17 1.43528000e-19
cc_18 N_8_10 N_4_4 1.68599000e-19
cc_19 N_8_10 N_4_34 1.83994000e-19
cc_20 N_8_18 N_4_35 2.22199000e-19
cc_21 N_8_13 N_4_17 2.37506000e-17
cc_22 N_8_3 N_4_34 1.54346000e-18
cc_23 N_8_3 N_4_2 3.03832000e-19
cc_24 N_8_19 N_4_35 2.72206000e-18
cc_25 N_8_16 N_4_35 4.17183000e-19
cc_26 N_8_11 N_4_18 5.42596000e-18
cc_27 N_8_1 N_4_10 2.02397000e-18
cc_28 N_8_20 N_4_10 5.85851000e-19
cc_29 N_8_4 N_4_18 6.14012000e-19
cc_30 N_8_12 N_4_2 7.36657000e-19
cc_31 N_8_19 N_4_3 1.00574000e-18
cc_32 N_8_17 N_4_34 1.40625000e-18
cc_33 N_8_17 N_4_36 1.50245000e-18
cc_34 N_8_3 N_4_17 1.68682000e-18
cc_35 N_8_20 N_4_35 3.13714000e-18
cc_36 N_8_9 N_4_10 4.21276000e-18
cc_37 N_8_12 N_4_17 9.60446000e-18
cc_38 N_8_9 N_4_19 1.17747000e-17
cc_39 N_8_10 N_4_18 3.08724000e-17
cc_40 N_8_3 N_D_5 4.02203000e-19
cc_41 N_8_17 N_D_5 1.59225000e-18
cc_42 N_8_17 N_6_20 2.80370000e-19
cc_43 N_8_19 N_6_20 2.00093000e-18
cc_44 N_8_13 N_6_11 5.40583000e-18
cc_45 N_8_14 N_6_20 4.31024000e-19
cc_46 N_8_3 N_6_1 7.99619000e-19
cc_47 N_8_4 N_6_11 1.00881000e-18
cc_48 N_8_3 N_6_11 1.03454000e-18
cc_49 N_8_18 N_6_20 1.04738000e-18
cc_50 N_8_20 N_6_22 1.39328000e-18
cc_51 N_8_12 N_6_1 1.60739000e-18
cc_52 N_8_19 N_6_22 2.20602000e-18
cc_53 N_8_15 N_6_20 2.60591000e-18
cc_54 N_8_10 N_6_11 9.33813000e-18
cc_55 N_8_12 N_6_11 1.04871000e-17
cc_56 N_8_11 N_6_11 4.43634000e-17
cc_57 N_8_9 N_7_12 6.46153000e-18
cc_58 N_8_4 N_7_1 3.29076000e-19
cc_59 N_8_20 N_7_14 4.63493000e-19
cc_60 N_8_20 N_7_1 8.84570000e-19
cc_61 N_8_1 N_7_16 9.78408000e-19
cc_62 N_8_20 N_7_19 1.00274000e-18
cc_63 N_8_18 N_7_16 1.08407000e-18
cc_64 N_8_1 N_7_10 1.11830000e-18
cc_65 N_8_9 N_7_3 1.13406000e-18
cc_66 N_8_9 N_7_1 1.14627000e-18
cc_67 N_8_9 N_7_11 6.12648000e-18
cc_68 N_8_20 N_7_16 6.70966000e-18
cc_69 N_8_9 N_7_10 2.90141000e-17
c1_17 N_17_1 vss 5.59311000e-19
cc_70 N_17_1 N_4_20 7.57740000e-18
cc_71 N_17_1 N_9_9 7.62793000e-18
c1_4 N_4_1 vss 2.39114000e-18
c2_4 N_4_2 vss 5.04511000e-19
c3_4 N_4_3 vss 7.75207000e-20
c4_4 N_4_4 vss 4.35097000e-20
c5_4 N_4_5 vss 8.85540000e-19
c6_4 N_4_8 vss 8.29860000e-18
c7_4 N_4_9 vss 8.21923000e-18
c8_4 N_4_10 vss 4.57598000e-18
c9_4 N_4_16 vss 7.08112000e-17
c10_4 N_4_17 vss 8.02326000e-18
c11_4 N_4_18 vss 6.63012000e-18
c12_4 N_4_19 vss 6.14701000e-18
c13_4 N_4_20 vss 7.36200000e-18
c14_4 N_4_21 vss 3.29162000e-17
c15_4 N_4_22 vss 3.29825000e-17
c16_4 N_4_23 vss 4.28381000e-18
c17_4 N_4_24 vss 3.31015000e-18
c18_4 4__25 vss 4.10053000e-18
c19_4 N_4_26 vss 1.46407000e-18
c20_4 N_4_27 vss 7.16168000e-19
c21_4 N_4_28 vss 1.22199000e-17
c22_4 4__29 vss 2.57724000e-18
c23_4 N_4_30 vss 4.99990000e-18
c24_4 N_4_31 vss 3.96037000e-18
c25_4 N_4_32 vss 1.35743000e-18
c26_4 N_4_33 vss 5.08196000e-19
c27_4 N_4_34 vss 1.33449000e-18
c28_4 N_4_35 vss 1.48936000e-18
c29_4 N_4_36 vss 3.27374000e-17
cc_72 N_4_23 N_CLK_3 8.08444000e-20
cc_73 N_4_24 N_CLK_3 2.21004000e-19
cc_74 N_4_26 N_CLK_3 2.24667000e-19
cc_75 N_4_9 N_CLK_3 1.05540000e-18
cc_76 N_4_27 N_CLK_3 2.64708000e-19
cc_77 N_4_8 N_CLK_3 1.12698000e-18
cc_78 N_4_33 N_CLK_3 2.93521000e-19
cc_79 N_4_21 N_CLK_3 1.10362000e-17
cc_80 N_4_22 N_CLK_3 1.10998000e-17
cc_81 N_4_31 N_CLK_3 6.84074000e-19
cc_82 N_4_1 N_CLK_3 7.85371000e-19
cc_83 N_4_30 N_CLK_7 8.63422000e-19
cc_84 N_4_32 N_CLK_1 8.81094000e-19
cc_85 N_4_31 N_CLK_8 1.34292000e-18
cc_86 N_4_32 N_CLK_4 1.50096000e-18
cc_87 N_4_36 N_CLK_5 1.56440000e-18
cc_88 N_4_28 N_CLK_6 1.83043000e-18
cc_89 N_4_32 N_CLK_6 2.01601000e-18
cc_90 N_4_30 N_CLK_4 2.13612000e-18
cc_91 N_4_32 N_CLK_5 2.29266000e-18
cc_92 N_4_1 N_CLK_1 2.41733000e-18
cc_93 N_4_26 N_CLK_5 2.45515000e-18
cc_94 N_4_24 N_CLK_5 2.50889000e-18
cc_95 N_4_16 N_CLK_3 3.55655000e-17
c1_6 N_6_1 vss 2.99918000e-19
c2_6 N_6_2 vss 5.15217000e-19
c3_6 N_6_5 vss 7.75608000e-18
c4_6 N_6_6 vss 7.54606000e-18
c5_6 N_6_11 vss 7.47630000e-18
c6_6 N_6_12 vss 7.70285000e-18
c7_6 N_6_13 vss 3.25338000e-17
c8_6 N_6_14 vss 3.26011000e-17
c9_6 N_6_15 vss 3.08672000e-18
c10_6 N_6_16 vss 2.81450000e-18
c11_6 N_6_17 vss 9.36644000e-18
c12_6 N_6_18 vss 8.34759000e-18
c13_6 N_6_19 vss 7.25362000e-18
c14_6 N_6_20 vss 6.65346000e-19
c15_6 N_6_21 vss 1.99104000e-18
c16_6 N_6_22 vss 1.93025000e-17
cc_96 N_6_5 N_CLK_7 4.66939000e-19
cc_97 N_6_6 N_CLK_7 1.94572000e-19
cc_98 N_6_18 N_CLK_7 1.17913000e-18
cc_99 N_6_17 N_CLK_7 2.30789000e-18
cc_100 N_6_14 N_4_8 9.35035000e-20
cc_101 N_6_14 N_4_31 5.19961000e-20
cc_102 N_6_14 N_4_9 5.45547000e-20
cc_103 N_6_14 N_4_24 5.82752000e-20
cc_104 N_6_5 N_4_28 7.50096000e-20
cc_105 N_6_5 N_4_16 7.65064000e-19
cc_106 N_6_17 N_4_30 1.48594000e-19
cc_107 N_6_12 N_4_4 1.90373000e-19
cc_108 N_6_16 N_4_26 2.29396000e-19
cc_109 N_6_12 N_4_5 2.44847000e-19
cc_110 N_6_18 N_4_26 4.61554000e-18
cc_111 N_6_13 N_4_16 1.10874000e-17
cc_112 N_6_22 N_4_35 9.00134000e-19
cc_113 N_6_6 N_4_1 3.98564000e-19
cc_114 N_6_6 N_4_26 4.27882000e-19
cc_115 N_6_2 N_4_10 2.42850000e-18
cc_116 N_6_11 N_4_3 4.69478000e-19
cc_117 N_6_22 N_4_34 5.14389000e-19
cc_118 N_6_21 N_4_10 5.35553000e-19
cc_119 N_6_20 N_4_36 5.61037000e-19
cc_120 N_6_17 N_4_27 6.04114000e-19
cc_121 N_6_13 N_4_1 6.72326000e-19
cc_122 N_6_19 N_4_36 6.93028000e-19
cc_123 N_6_6 N_4_32 8.56626000e-19
cc_124 N_6_1 N_4_2 2.43806000e-18
cc_125 N_6_19 N_4_33 9.75523000e-19
cc_126 N_6_6 N_4_16 1.11469000e-18
cc_127 N_6_11 N_4_17 1.64501000e-18
cc_128 N_6_20 N_4_34 2.97306000e-18
cc_129 N_6_19 N_4_27 3.42797000e-18
cc_130 N_6_12 N_4_10 3.75601000e-18
cc_131 N_6_12 N_4_20 5.53264000e-18
cc_132 N_6_11 N_4_18 8.50303000e-18
cc_133 N_6_12 N_4_19 1.71904000e-17
cc_134 N_6_22 N_4_36 2.54372000e-17
cc_135 N_6_14 N_4_16 3.91736000e-17
cc_136 N_6_16 N_D_5 1.02180000e-18
cc_137 N_6_22 N_D_6 1.12611000e-18
cc_138 N_6_15 N_D_4 1.26090000e-18
cc_139 N_6_19 N_D_6 8.12526000e-18
c1_7 N_7_1 vss 2.15702000e-18
c2_7 N_7_3 vss 4.59800000e-18
c3_7 N_7_4 vss 8.38629000e-18
c4_7 N_7_10 vss 5.23752000e-17
c5_7 N_7_11 vss 3.97223000e-18
c6_7 N_7_12 vss 3.74259000e-18
c7_7 N_7_13 vss 3.35085000e-18
c8_7 N_7_14 vss 5.34789000e-19
c9_7 7__15 vss 2.63742000e-18
c10_7 N_7_16 vss 2.24061000e-18
c11_7 N_7_17 vss 4.01339000e-18
c12_7 N_7_18 vss 3.20667000e-18
c13_7 N_7_19 vss 1.65169000e-18
cc_140 N_7_3 N_4_35 2.30621000e-19
cc_141 N_7_3 N_4_3 1.04970000e-19
cc_142 N_7_3 N_4_10 3.37309000e-19
cc_143 N_7_1 N_4_18 6.93460000e-19
cc_144 N_7_4 N_4_10 6.52078000e-18
cc_145 N_7_12 N_4_19 7.64213000e-18
cc_146 N_7_13 N_4_19 7.67924000e-18
cc_147 N_7_17 N_4_35 3.42061000e-19
cc_148 N_7_17 N_4_10 4.79617000e-19
cc_149 N_7_4 N_4_4 8.71281000e-19
cc_150 N_7_19 N_4_10 1.64010000e-18
cc_151 N_7_4 N_4_19 2.28889000e-18
cc_152 N_7_11 N_4_19 6.29443000e-18
cc_153 N_7_10 N_4_18 1.36882000e-17
cc_154 N_7_3 N_4_19 2.91273000e-17
cc_155 N_7_13 N_6_21 1.54350000e-19
cc_156 N_7_13 N_6_22 2.13276000e-19
cc_157 N_7_13 N_6_2 2.22687000e-19
cc_158 N_7_18 N_6_21 2.55635000e-19
cc_159 N_7_19 N_6_21 4.55886000e-18
cc_160 N_7_19 N_6_2 3.55934000e-19
cc_161 N_7_14 N_6_21 7.51356000e-19
cc_162 N_7_16 N_6_22 2.69425000e-18
cc_163 N_7_13 N_6_12 1.56326000e-17
c1_9 N_9_1 vss 1.62888000e-18
c2_9 N_9_3 vss 6.43634000e-18
c3_9 N_9_4 vss 6.66391000e-18
c4_9 N_9_9 vss 4.14017000e-17
c5_9 N_9_10 vss 1.87298000e-17
c6_9 N_9_11 vss 1.88564000e-17
c7_9 N_9_12 vss 2.83307000e-18
c8_9 N_9_13 vss 2.99594000e-18
c9_9 9__14 vss 3.00552000e-18
c10_9 N_9_15 vss 2.12562000e-18
c11_9 N_9_16 vss 1.39244000e-17
c12_9 N_9_17 vss 9.18300000e-18
c13_9 N_9_18 vss 7.15161000e-18
cc_164 N_9_9 N_4_10 2.07779000e-19
cc_165 N_9_9 N_4_5 4.10434000e-19
cc_166 N_9_9 N_4_20 1.28660000e-17
c1_QN N_QN_1 vss 8.62681000e-18
c2_QN N_QN_2 vss 8.63863000e-18
c3_QN N_QN_7 vss 3.84229000e-17
c4_QN N_QN_8 vss 3.84362000e-17
c5_QN QN__9 vss 5.98682000e-18
c6_QN QN__10 vss 6.01905000e-18
c7_QN N_QN_11 vss 5.13986000e-18
cc_167 N_QN_2 N_9_13 5.04075000e-19
cc_168 N_QN_2 N_9_18 1.98345000e-18
cc_169 N_QN_8 N_10_27 7.65810000e-19
cc_170 N_QN_8 N_10_2 7.22882000e-19
cc_171 N_QN_8 N_10_28 7.33342000e-19
cc_172 N_QN_1 N_10_12 1.11205000e-18
cc_173 N_QN_7 N_10_2 1.66216000e-18
cc_174 N_QN_11 N_10_27 5.16180000e-18
cc_175 N_QN_7 N_10_12 1.48798000e-17
cc_176 N_QN_8 N_10_12 5.55159000e-17
c1_14 N_14_1 vss 6.32332000e-18
c2_14 N_14_4 vss 1.75233000e-18
c3_14 N_14_5 vss 2.18784000e-18
cc_177 N_14_1 N_4_20 6.99355000e-19
cc_178 N_14_4 N_4_20 6.72387000e-18
cc_179 N_14_5 N_4_20 2.56911000e-17
cc_180 N_14_4 N_6_12 1.47904000e-17
cc_181 N_14_1 N_9_9 8.85270000e-19
cc_182 N_14_5 N_9_9 1.49827000e-17
cc_183 N_14_1 N_10_13 2.89741000e-19
cc_184 N_14_1 N_10_20 4.23781000e-19
cc_185 N_14_1 N_10_21 5.29927000e-19
cc_186 N_14_4 N_10_5 5.57146000e-19
cc_187 N_14_1 N_10_16 2.39777000e-18
c1_10 N_10_1 vss 1.75038000e-18
c2_10 N_10_2 vss 4.40773000e-18
c3_10 N_10_5 vss 4.51486000e-18
c4_10 N_10_6 vss 4.56922000e-18
c5_10 N_10_11 vss 5.27199000e-17
c6_10 N_10_12 vss 8.74960000e-17
c7_10 N_10_13 vss 3.15195000e-18
c8_10 N_10_14 vss 3.31285000e-18
c9_10 N_10_15 vss 6.05513000e-18
c10_10 N_10_16 vss 2.62346000e-18
c11_10 N_10_17 vss 1.51018000e-19
c12_10 N_10_18 vss 2.83076000e-19
c13_10 N_10_19 vss 9.52525000e-19
c14_10 N_10_20 vss 7.90758000e-18
c15_10 N_10_21 vss 1.49056000e-18
c16_10 N_10_22 vss 1.65034000e-18
c17_10 N_10_23 vss 2.04025000e-18
c18_10 N_10_24 vss 6.52422000e-19
c19_10 N_10_25 vss 6.96945000e-19
c20_10 N_10_26 vss 1.02986000e-18
c21_10 N_10_27 vss 2.76806000e-18
c22_10 N_10_28 vss 6.43443000e-18
cc_188 N_10_14 N_4_10 2.31016000e-18
cc_189 N_10_15 N_4_10 2.05617000e-19
cc_190 N_10_6 N_4_10 2.09185000e-19
cc_191 N_10_13 N_4_19 6.53393000e-18
cc_192 N_10_23 N_4_5 3.58074000e-19
cc_193 N_10_21 N_4_10 4.82991000e-19
cc_194 N_10_22 N_4_10 5.60050000e-19
cc_195 N_10_6 N_4_20 9.27852000e-19
cc_196 N_10_14 N_4_5 1.31970000e-18
cc_197 N_10_5 N_4_19 9.46056000e-18
cc_198 N_10_14 N_4_20 1.66988000e-17
cc_199 N_10_5 N_6_21 1.28391000e-19
cc_200 N_10_5 N_6_22 1.29136000e-19
cc_201 N_10_6 N_6_12 1.32205000e-19
cc_202 N_10_14 N_6_12 6.44481000e-18
cc_203 N_10_13 N_6_12 6.51870000e-18
cc_204 N_10_15 N_6_21 3.72724000e-19
cc_205 N_10_17 N_6_21 9.47816000e-19
cc_206 N_10_22 N_6_21 5.03754000e-19
cc_207 N_10_21 N_6_2 5.05057000e-19
cc_208 N_10_5 N_6_2 5.06675000e-19
cc_209 N_10_20 N_6_21 6.07534000e-19
cc_210 N_10_20 N_6_22 1.01351000e-18
cc_211 N_10_21 N_6_21 3.76369000e-18
cc_212 N_10_5 N_6_12 1.87756000e-17
cc_213 N_10_15 N_7_3 1.86930000e-19
cc_214 N_10_14 N_7_3 4.33971000e-19
cc_215 N_10_13 N_7_11 4.59362000e-19
cc_216 N_10_15 N_7_4 2.64426000e-19
cc_217 N_10_6 N_7_4 7.27389000e-19
cc_218 N_10_15 N_7_19 5.65296000e-19
cc_219 N_10_14 N_7_4 5.74655000e-19
cc_220 N_10_20 N_7_18 5.96031000e-19
cc_221 N_10_20 N_7_14 1.53204000e-18
cc_222 N_10_5 N_7_3 3.56299000e-18
cc_223 N_10_18 N_9_9 2.12908000e-19
cc_224 N_10_19 N_9_9 2.16916000e-19
cc_225 N_10_11 N_9_10 6.71004000e-18
cc_226 N_10_27 N_9_13 2.42133000e-19
cc_227 N_10_27 N_9_18 1.93811000e-18
cc_228 N_10_2 N_9_18 3.05358000e-19
cc_229 N_10_25 N_9_4 3.72453000e-19
cc_230 N_10_19 N_9_18 1.26193000e-18
cc_231 N_10_11 N_9_3 3.96596000e-19
cc_232 N_10_11 N_9_4 5.38562000e-19
cc_233 N_10_1 N_9_1 6.06623000e-19
cc_234 N_10_25 N_9_17 6.89055000e-19
cc_235 N_10_16 N_9_12 7.91702000e-19
cc_236 N_10_24 N_9_15 8.35238000e-19
cc_237 N_10_21 N_9_1 9.71974000e-19
cc_238 N_10_1 N_9_9 1.09099000e-18
cc_239 N_10_26 N_9_16 1.12991000e-18
cc_240 N_10_11 N_9_1 1.18373000e-18
cc_241 N_10_19 N_9_17 1.20270000e-18
cc_242 N_10_23 N_9_15 1.41201000e-18
cc_243 N_10_28 N_9_18 1.71182000e-18
cc_244 N_10_11 N_9_11 6.58377000e-18
cc_245 N_10_21 N_9_15 4.55521000e-18
cc_246 N_10_26 N_9_18 6.51600000e-18
cc_247 N_10_11 N_9_9 3.06659000e-17
c1_12 N_12_1 vss 8.28908000e-18
c2_12 N_12_4 vss 2.86021000e-18
c3_12 N_12_5 vss 1.75486000e-18
cc_248 N_12_4 N_4_34 1.83138000e-19
cc_249 N_12_4 N_4_2 1.94101000e-18
cc_250 N_12_4 N_4_17 7.21786000e-17
cc_251 N_12_4 N_D_6 7.06173000e-19
cc_252 N_12_4 N_D_3 3.56993000e-17
cc_253 N_12_5 N_6_20 2.83086000e-19
cc_254 N_12_5 N_6_1 6.26114000e-19
cc_255 N_12_5 N_6_11 3.43060000e-17
cc_256 N_12_1 N_8_11 5.81298000e-19
cc_257 N_12_1 N_8_4 1.06571000e-18
cc_258 N_12_1 N_8_10 2.59202000e-18
c1_D N_D_1 vss 5.04354000e-18
c2_D N_D_3 vss 9.18305000e-17
c3_D N_D_4 vss 5.37186000e-18
c4_D N_D_5 vss 5.12704000e-18
c5_D N_D_6 vss 5.81844000e-18
cc_259 N_D_3 N_4_27 9.64591000e-20
cc_260 N_D_3 N_4_33 9.84682000e-20
cc_261 N_D_3 N_4_34 9.04816000e-19
cc_262 N_D_1 N_4_2 2.25005000e-18
cc_263 N_D_6 N_4_36 9.84321000e-19
cc_264 N_D_6 N_4_34 4.27952000e-18
cc_265 N_D_3 N_4_17 5.08196000e-18
.ends DFFLQNx1_ASAP7_75t_R

vpower VDD 0 0.70
vground VSS 0 0
x1 VSS VDD CLK D QN DFFLQNx1_ASAP7_75t_R


* stimulus
vin_CLK CLK 0 pwl(0 0.7 1.000000000e-10 0.7 2.500000000e-10 0)
vin_D D 0 0.0

* load
cload QN 0 1.72800000e-14

* defined storage states
.ic v(D)=0
.ic v(x1.D__10)=0
.ic v(x1.D__11)=0
.ic v(x1.D__12)=0
.ic v(x1.D__15)=0
.ic v(x1.D__17)=0
.ic v(x1.D__18)=0
.ic v(x1.D__19)=0
.ic v(x1.D__20)=0
.ic v(x1.D__8)=0
.ic v(x1.D__9)=0
.ic v(x1.N_D_1)=0
.ic v(x1.N_D_3)=0
.ic v(x1.N_D_4)=0
.ic v(x1.N_D_5)=0
.ic v(x1.N_D_6)=0
.ic v(x1.N_M14_g)=0
.ic v(x1.N_M2_g)=0
.ic v(CLK)=0.7
.ic v(x1.CLK__10)=0.7
.ic v(x1.CLK__11)=0.7
.ic v(x1.CLK__12)=0.7
.ic v(x1.CLK__13)=0.7
.ic v(x1.CLK__14)=0.7
.ic v(x1.CLK__17)=0.7
.ic v(x1.CLK__19)=0.7
.ic v(x1.CLK__20)=0.7
.ic v(x1.CLK__21)=0.7
.ic v(x1.CLK__22)=0.7
.ic v(x1.CLK__23)=0.7
.ic v(x1.CLK__24)=0.7
.ic v(x1.N_CLK_1)=0.7
.ic v(x1.N_CLK_3)=0.7
.ic v(x1.N_CLK_4)=0.7
.ic v(x1.N_CLK_5)=0.7
.ic v(x1.N_CLK_6)=0.7
.ic v(x1.N_CLK_7)=0.7
.ic v(x1.N_CLK_8)=0.7
.ic v(x1.N_M0_g)=0.7
.ic v(x1.N_M12_g)=0.7
.ic v(x1.10__32)=0.7
.ic v(x1.10__33)=0.7
.ic v(x1.10__34)=0.7
.ic v(x1.10__35)=0.7
.ic v(x1.10__36)=0.7
.ic v(x1.10__39)=0.7
.ic v(x1.10__40)=0.7
.ic v(x1.10__41)=0.7
.ic v(x1.10__42)=0.7
.ic v(x1.10__43)=0.7
.ic v(x1.10__44)=0.7
.ic v(x1.10__45)=0.7
.ic v(x1.10__46)=0.7
.ic v(x1.10__47)=0.7
.ic v(x1.10__48)=0.7
.ic v(x1.10__49)=0.7
.ic v(x1.10__50)=0.7
.ic v(x1.10__51)=0.7
.ic v(x1.10__54)=0.7
.ic v(x1.10__55)=0.7
.ic v(x1.10__56)=0.7
.ic v(x1.10__58)=0.7
.ic v(x1.10__59)=0.7
.ic v(x1.10__61)=0.7
.ic v(x1.10__62)=0.7
.ic v(x1.10__66)=0.7
.ic v(x1.10__69)=0.7
.ic v(x1.10__72)=0.7
.ic v(x1.10__73)=0.7
.ic v(x1.10__74)=0.7
.ic v(x1.10__78)=0.7
.ic v(x1.N_10_1)=0.7
.ic v(x1.N_10_11)=0.7
.ic v(x1.N_10_12)=0.7
.ic v(x1.N_10_13)=0.7
.ic v(x1.N_10_14)=0.7
.ic v(x1.N_10_15)=0.7
.ic v(x1.N_10_16)=0.7
.ic v(x1.N_10_17)=0.7
.ic v(x1.N_10_18)=0.7
.ic v(x1.N_10_19)=0.7
.ic v(x1.N_10_2)=0.7
.ic v(x1.N_10_20)=0.7
.ic v(x1.N_10_21)=0.7
.ic v(x1.N_10_22)=0.7
.ic v(x1.N_10_23)=0.7
.ic v(x1.N_10_24)=0.7
.ic v(x1.N_10_25)=0.7
.ic v(x1.N_10_26)=0.7
.ic v(x1.N_10_27)=0.7
.ic v(x1.N_10_28)=0.7
.ic v(x1.N_10_5)=0.7
.ic v(x1.N_10_6)=0.7
.ic v(x1.N_M10_g)=0.7
.ic v(x1.N_M11_g)=0.7
.ic v(x1.N_M19_d)=0.7
.ic v(x1.N_M20_s)=0.7
.ic v(x1.N_M22_g)=0.7
.ic v(x1.N_M23_g)=0.7
.ic v(x1.N_M7_d)=0.7
.ic v(x1.N_M8_s)=0.7
.ic v(x1.14__11)=0.7
.ic v(x1.14__8)=0.7
.ic v(x1.14__9)=0.7
.ic v(x1.N_14_1)=0.7
.ic v(x1.N_14_4)=0.7
.ic v(x1.N_14_5)=0.7
.ic v(x1.N_M8_d)=0.7
.ic v(x1.N_M9_s)=0.7
.ic v(x1.N_17_1)=0.7
.ic v(x1.N_M20_d)=0.7
.ic v(x1.N_M21_s)=0.7
.ic v(x1.7__15)=0
.ic v(x1.7__21)=0
.ic v(x1.7__22)=0
.ic v(x1.7__23)=0
.ic v(x1.7__28)=0
.ic v(x1.7__29)=0
.ic v(x1.7__30)=0
.ic v(x1.7__31)=0
.ic v(x1.7__32)=0
.ic v(x1.7__33)=0
.ic v(x1.7__35)=0
.ic v(x1.7__36)=0
.ic v(x1.7__37)=0
.ic v(x1.7__38)=0
.ic v(x1.7__39)=0
.ic v(x1.7__43)=0
.ic v(x1.7__47)=0
.ic v(x1.7__51)=0
.ic v(x1.N_7_1)=0
.ic v(x1.N_7_10)=0
.ic v(x1.N_7_11)=0
.ic v(x1.N_7_12)=0
.ic v(x1.N_7_13)=0
.ic v(x1.N_7_14)=0
.ic v(x1.N_7_16)=0
.ic v(x1.N_7_17)=0
.ic v(x1.N_7_18)=0
.ic v(x1.N_7_19)=0
.ic v(x1.N_7_3)=0
.ic v(x1.N_7_4)=0
.ic v(x1.N_M17_g)=0
.ic v(x1.N_M18_d)=0
.ic v(x1.N_M19_s)=0
.ic v(x1.N_M5_g)=0
.ic v(x1.N_M6_d)=0
.ic v(x1.N_M7_s)=0
.ic v(x1.12__8)=0.7
.ic v(x1.N_12_1)=0.7
.ic v(x1.N_12_4)=0.7
.ic v(x1.N_12_5)=0.7
.ic v(x1.N_M2_d)=0.7
.ic v(x1.N_M3_s)=0.7
.ic v(x1.13__11)=0.7
.ic v(x1.13__8)=0.7
.ic v(x1.13__9)=0.7
.ic v(x1.N_13_1)=0.7
.ic v(x1.N_13_4)=0.7
.ic v(x1.N_13_5)=0.7
.ic v(x1.N_M16_d)=0.7
.ic v(x1.N_M17_s)=0.7
.ic v(x1.N_16_1)=0.7
.ic v(x1.N_M14_d)=0.7
.ic v(x1.N_M15_s)=0.7
.ic v(x1.8__22)=0.7
.ic v(x1.8__23)=0.7
.ic v(x1.8__24)=0.7
.ic v(x1.8__27)=0.7
.ic v(x1.8__28)=0.7
.ic v(x1.8__29)=0.7
.ic v(x1.8__30)=0.7
.ic v(x1.8__31)=0.7
.ic v(x1.8__33)=0.7
.ic v(x1.8__34)=0.7
.ic v(x1.8__35)=0.7
.ic v(x1.8__36)=0.7
.ic v(x1.8__37)=0.7
.ic v(x1.8__38)=0.7
.ic v(x1.8__40)=0.7
.ic v(x1.8__41)=0.7
.ic v(x1.8__42)=0.7
.ic v(x1.8__45)=0.7
.ic v(x1.8__46)=0.7
.ic v(x1.8__48)=0.7
.ic v(x1.8__49)=0.7
.ic v(x1.8__52)=0.7
.ic v(x1.8__53)=0.7
.ic v(x1.8__61)=0.7
.ic v(x1.8__62)=0.7
.ic v(x1.N_8_1)=0.7
.ic v(x1.N_8_10)=0.7
.ic v(x1.N_8_11)=0.7
.ic v(x1.N_8_12)=0.7
.ic v(x1.N_8_13)=0.7
.ic v(x1.N_8_14)=0.7
.ic v(x1.N_8_15)=0.7
.ic v(x1.N_8_16)=0.7
.ic v(x1.N_8_17)=0.7
.ic v(x1.N_8_18)=0.7
.ic v(x1.N_8_19)=0.7
.ic v(x1.N_8_20)=0.7
.ic v(x1.N_8_3)=0.7
.ic v(x1.N_8_4)=0.7
.ic v(x1.N_8_9)=0.7
.ic v(x1.N_M15_d)=0.7
.ic v(x1.N_M16_s)=0.7
.ic v(x1.N_M18_g)=0.7
.ic v(x1.N_M3_d)=0.7
.ic v(x1.N_M4_s)=0.7
.ic v(x1.N_M6_g)=0.7
.ic v(x1.4__100)=0
.ic v(x1.4__101)=0
.ic v(x1.4__105)=0
.ic v(x1.4__109)=0
.ic v(x1.4__112)=0
.ic v(x1.4__115)=0
.ic v(x1.4__117)=0
.ic v(x1.4__25)=0
.ic v(x1.4__29)=0
.ic v(x1.4__42)=0
.ic v(x1.4__43)=0
.ic v(x1.4__44)=0
.ic v(x1.4__45)=0
.ic v(x1.4__46)=0
.ic v(x1.4__49)=0
.ic v(x1.4__50)=0
.ic v(x1.4__51)=0
.ic v(x1.4__52)=0
.ic v(x1.4__53)=0
.ic v(x1.4__55)=0
.ic v(x1.4__56)=0
.ic v(x1.4__58)=0
.ic v(x1.4__59)=0
.ic v(x1.4__60)=0
.ic v(x1.4__61)=0
.ic v(x1.4__62)=0
.ic v(x1.4__63)=0
.ic v(x1.4__64)=0
.ic v(x1.4__65)=0
.ic v(x1.4__67)=0
.ic v(x1.4__68)=0
.ic v(x1.4__70)=0
.ic v(x1.4__72)=0
.ic v(x1.4__73)=0
.ic v(x1.4__74)=0
.ic v(x1.4__76)=0
.ic v(x1.4__77)=0
.ic v(x1.4__78)=0
.ic v(x1.4__79)=0
.ic v(x1.4__80)=0
.ic v(x1.4__81)=0
.ic v(x1.4__82)=0
.ic v(x1.4__83)=0
.ic v(x1.4__84)=0
.ic v(x1.4__85)=0
.ic v(x1.4__86)=0
.ic v(x1.4__87)=0
.ic v(x1.4__88)=0
.ic v(x1.4__89)=0
.ic v(x1.4__90)=0
.ic v(x1.4__91)=0
.ic v(x1.4__92)=0
.ic v(x1.4__94)=0
.ic v(x1.4__97)=0
.ic v(x1.4__98)=0
.ic v(x1.N_4_1)=0
.ic v(x1.N_4_10)=0
.ic v(x1.N_4_16)=0
.ic v(x1.N_4_17)=0
.ic v(x1.N_4_18)=0
.ic v(x1.N_4_19)=0
.ic v(x1.N_4_2)=0
.ic v(x1.N_4_20)=0
.ic v(x1.N_4_21)=0
.ic v(x1.N_4_22)=0
.ic v(x1.N_4_23)=0
.ic v(x1.N_4_24)=0
.ic v(x1.N_4_26)=0
.ic v(x1.N_4_27)=0
.ic v(x1.N_4_28)=0
.ic v(x1.N_4_3)=0
.ic v(x1.N_4_30)=0
.ic v(x1.N_4_31)=0
.ic v(x1.N_4_32)=0
.ic v(x1.N_4_33)=0
.ic v(x1.N_4_34)=0
.ic v(x1.N_4_35)=0
.ic v(x1.N_4_36)=0
.ic v(x1.N_4_4)=0
.ic v(x1.N_4_5)=0
.ic v(x1.N_4_8)=0
.ic v(x1.N_4_9)=0
.ic v(x1.N_M0_s)=0
.ic v(x1.N_M12_s)=0
.ic v(x1.N_M13_g)=0
.ic v(x1.N_M15_g)=0
.ic v(x1.N_M1_g)=0
.ic v(x1.N_M20_g)=0
.ic v(x1.N_M4_g)=0
.ic v(x1.N_M7_g)=0
.ic v(x1.6__27)=0.7
.ic v(x1.6__28)=0.7
.ic v(x1.6__29)=0.7
.ic v(x1.6__33)=0.7
.ic v(x1.6__35)=0.7
.ic v(x1.6__36)=0.7
.ic v(x1.6__37)=0.7
.ic v(x1.6__38)=0.7
.ic v(x1.6__39)=0.7
.ic v(x1.6__40)=0.7
.ic v(x1.6__42)=0.7
.ic v(x1.6__43)=0.7
.ic v(x1.6__44)=0.7
.ic v(x1.6__45)=0.7
.ic v(x1.6__46)=0.7
.ic v(x1.6__47)=0.7
.ic v(x1.6__48)=0.7
.ic v(x1.6__49)=0.7
.ic v(x1.6__50)=0.7
.ic v(x1.6__55)=0.7
.ic v(x1.6__56)=0.7
.ic v(x1.6__58)=0.7
.ic v(x1.6__59)=0.7
.ic v(x1.6__62)=0.7
.ic v(x1.6__63)=0.7
.ic v(x1.N_6_1)=0.7
.ic v(x1.N_6_11)=0.7
.ic v(x1.N_6_12)=0.7
.ic v(x1.N_6_13)=0.7
.ic v(x1.N_6_14)=0.7
.ic v(x1.N_6_15)=0.7
.ic v(x1.N_6_16)=0.7
.ic v(x1.N_6_17)=0.7
.ic v(x1.N_6_18)=0.7
.ic v(x1.N_6_19)=0.7
.ic v(x1.N_6_2)=0.7
.ic v(x1.N_6_20)=0.7
.ic v(x1.N_6_21)=0.7
.ic v(x1.N_6_22)=0.7
.ic v(x1.N_6_5)=0.7
.ic v(x1.N_6_6)=0.7
.ic v(x1.N_M13_d)=0.7
.ic v(x1.N_M16_g)=0.7
.ic v(x1.N_M19_g)=0.7
.ic v(x1.N_M1_d)=0.7
.ic v(x1.N_M3_g)=0.7
.ic v(x1.N_M8_g)=0.7
.ic v(x1.9__14)=0
.ic v(x1.9__20)=0
.ic v(x1.9__21)=0
.ic v(x1.9__22)=0
.ic v(x1.9__27)=0
.ic v(x1.9__30)=0
.ic v(x1.9__31)=0
.ic v(x1.9__32)=0
.ic v(x1.9__33)=0
.ic v(x1.9__36)=0
.ic v(x1.9__37)=0
.ic v(x1.9__38)=0
.ic v(x1.9__39)=0
.ic v(x1.9__41)=0
.ic v(x1.9__42)=0
.ic v(x1.N_9_1)=0
.ic v(x1.N_9_10)=0
.ic v(x1.N_9_11)=0
.ic v(x1.N_9_12)=0
.ic v(x1.N_9_13)=0
.ic v(x1.N_9_15)=0
.ic v(x1.N_9_16)=0
.ic v(x1.N_9_17)=0
.ic v(x1.N_9_18)=0
.ic v(x1.N_9_3)=0
.ic v(x1.N_9_4)=0
.ic v(x1.N_9_9)=0
.ic v(x1.N_M10_d)=0
.ic v(x1.N_M21_g)=0
.ic v(x1.N_M22_d)=0
.ic v(x1.N_M9_g)=0
.ic v(x1.N_M11_d)=0
.ic v(x1.N_M23_d)=0
.ic v(x1.N_QN_1)=0
.ic v(x1.N_QN_11)=0
.ic v(x1.N_QN_2)=0
.ic v(x1.N_QN_7)=0
.ic v(x1.N_QN_8)=0
.ic v(QN)=0
.ic v(x1.QN__10)=0
.ic v(x1.QN__14)=0
.ic v(x1.QN__15)=0
.ic v(x1.QN__16)=0
.ic v(x1.QN__17)=0
.ic v(x1.QN__18)=0
.ic v(x1.QN__20)=0
.ic v(x1.QN__22)=0
.ic v(x1.QN__23)=0
.ic v(x1.QN__9)=0

.control
tran 3.353000e-12 1.341200000e-09 uic
meas tran delay trig v(CLK) val=0.35 td=5.000000000e-11 fall=1 targ v(QN) val=0.35 td=5.000000000e-11 rise=1
meas tran transition trig v(QN) val=0.06999999999999999 td=5.000000000e-11 rise=1 targ v(QN) val=0.63 td=5.000000000e-11 rise=1
meas tran final find v(QN) at=1.330288000e-09
meas tran held find v(QN) at=9.774666667e-10
.endc
.end
