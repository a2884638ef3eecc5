* Replica Delta-gm cell of the VTUNE servo, fixed size, sized for DC matching

.subckt replica_cell inp inn outp outn vc vbp vbn vbnc vcmfb vdd vddr vss

* A, 11 strings on inp, and C, one string on inn, into drain p. Every
* string is the filter's unit, w = 0.42 um in 12 segments, so its gm
* follows the cells' over VDS and temperature. Delta = 10 keeps the side
* currents close to the output, so a drain error moves the output less
xa1_1 a1_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_2 a1_2 inp a1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_3 a1_3 inp a1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_4 a1_4 inp a1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_5 a1_5 inp a1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_6 a1_6 inp a1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_7 a1_7 inp a1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_8 a1_8 inp a1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_9 a1_9 inp a1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_10 a1_10 inp a1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_11 a1_11 inp a1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_12 p inp a1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_1 a2_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_2 a2_2 inp a2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_3 a2_3 inp a2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_4 a2_4 inp a2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_5 a2_5 inp a2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_6 a2_6 inp a2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_7 a2_7 inp a2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_8 a2_8 inp a2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_9 a2_9 inp a2_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_10 a2_10 inp a2_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_11 a2_11 inp a2_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_12 p inp a2_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_1 a3_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_2 a3_2 inp a3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_3 a3_3 inp a3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_4 a3_4 inp a3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_5 a3_5 inp a3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_6 a3_6 inp a3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_7 a3_7 inp a3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_8 a3_8 inp a3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_9 a3_9 inp a3_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_10 a3_10 inp a3_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_11 a3_11 inp a3_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3_12 p inp a3_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_1 a4_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_2 a4_2 inp a4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_3 a4_3 inp a4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_4 a4_4 inp a4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_5 a4_5 inp a4_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_6 a4_6 inp a4_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_7 a4_7 inp a4_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_8 a4_8 inp a4_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_9 a4_9 inp a4_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_10 a4_10 inp a4_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_11 a4_11 inp a4_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_12 p inp a4_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_1 a5_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_2 a5_2 inp a5_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_3 a5_3 inp a5_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_4 a5_4 inp a5_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_5 a5_5 inp a5_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_6 a5_6 inp a5_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_7 a5_7 inp a5_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_8 a5_8 inp a5_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_9 a5_9 inp a5_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_10 a5_10 inp a5_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_11 a5_11 inp a5_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5_12 p inp a5_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_1 a6_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_2 a6_2 inp a6_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_3 a6_3 inp a6_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_4 a6_4 inp a6_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_5 a6_5 inp a6_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_6 a6_6 inp a6_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_7 a6_7 inp a6_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_8 a6_8 inp a6_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_9 a6_9 inp a6_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_10 a6_10 inp a6_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_11 a6_11 inp a6_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6_12 p inp a6_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_1 a7_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_2 a7_2 inp a7_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_3 a7_3 inp a7_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_4 a7_4 inp a7_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_5 a7_5 inp a7_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_6 a7_6 inp a7_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_7 a7_7 inp a7_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_8 a7_8 inp a7_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_9 a7_9 inp a7_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_10 a7_10 inp a7_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_11 a7_11 inp a7_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7_12 p inp a7_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_1 a8_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_2 a8_2 inp a8_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_3 a8_3 inp a8_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_4 a8_4 inp a8_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_5 a8_5 inp a8_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_6 a8_6 inp a8_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_7 a8_7 inp a8_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_8 a8_8 inp a8_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_9 a8_9 inp a8_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_10 a8_10 inp a8_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_11 a8_11 inp a8_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8_12 p inp a8_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_1 a9_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_2 a9_2 inp a9_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_3 a9_3 inp a9_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_4 a9_4 inp a9_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_5 a9_5 inp a9_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_6 a9_6 inp a9_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_7 a9_7 inp a9_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_8 a9_8 inp a9_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_9 a9_9 inp a9_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_10 a9_10 inp a9_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_11 a9_11 inp a9_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9_12 p inp a9_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_1 a10_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_2 a10_2 inp a10_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_3 a10_3 inp a10_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_4 a10_4 inp a10_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_5 a10_5 inp a10_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_6 a10_6 inp a10_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_7 a10_7 inp a10_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_8 a10_8 inp a10_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_9 a10_9 inp a10_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_10 a10_10 inp a10_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_11 a10_11 inp a10_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10_12 p inp a10_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_1 a11_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_2 a11_2 inp a11_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_3 a11_3 inp a11_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_4 a11_4 inp a11_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_5 a11_5 inp a11_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_6 a11_6 inp a11_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_7 a11_7 inp a11_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_8 a11_8 inp a11_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_9 a11_9 inp a11_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_10 a11_10 inp a11_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_11 a11_11 inp a11_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11_12 p inp a11_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_1 c_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_2 c_2 inn c_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_3 c_3 inn c_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_4 c_4 inn c_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_5 c_5 inn c_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_6 c_6 inn c_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_7 c_7 inn c_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_8 c_8 inn c_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_9 c_9 inn c_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_10 c_10 inn c_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_11 c_11 inn c_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_12 p inn c_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* B on inn and D on inp into drain n
xb1_1 b1_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_2 b1_2 inn b1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_3 b1_3 inn b1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_4 b1_4 inn b1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_5 b1_5 inn b1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_6 b1_6 inn b1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_7 b1_7 inn b1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_8 b1_8 inn b1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_9 b1_9 inn b1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_10 b1_10 inn b1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_11 b1_11 inn b1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_12 n inn b1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_1 b2_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_2 b2_2 inn b2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_3 b2_3 inn b2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_4 b2_4 inn b2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_5 b2_5 inn b2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_6 b2_6 inn b2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_7 b2_7 inn b2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_8 b2_8 inn b2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_9 b2_9 inn b2_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_10 b2_10 inn b2_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_11 b2_11 inn b2_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_12 n inn b2_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_1 b3_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_2 b3_2 inn b3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_3 b3_3 inn b3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_4 b3_4 inn b3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_5 b3_5 inn b3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_6 b3_6 inn b3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_7 b3_7 inn b3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_8 b3_8 inn b3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_9 b3_9 inn b3_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_10 b3_10 inn b3_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_11 b3_11 inn b3_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3_12 n inn b3_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_1 b4_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_2 b4_2 inn b4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_3 b4_3 inn b4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_4 b4_4 inn b4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_5 b4_5 inn b4_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_6 b4_6 inn b4_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_7 b4_7 inn b4_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_8 b4_8 inn b4_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_9 b4_9 inn b4_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_10 b4_10 inn b4_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_11 b4_11 inn b4_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4_12 n inn b4_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_1 b5_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_2 b5_2 inn b5_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_3 b5_3 inn b5_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_4 b5_4 inn b5_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_5 b5_5 inn b5_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_6 b5_6 inn b5_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_7 b5_7 inn b5_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_8 b5_8 inn b5_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_9 b5_9 inn b5_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_10 b5_10 inn b5_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_11 b5_11 inn b5_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5_12 n inn b5_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_1 b6_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_2 b6_2 inn b6_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_3 b6_3 inn b6_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_4 b6_4 inn b6_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_5 b6_5 inn b6_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_6 b6_6 inn b6_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_7 b6_7 inn b6_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_8 b6_8 inn b6_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_9 b6_9 inn b6_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_10 b6_10 inn b6_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_11 b6_11 inn b6_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6_12 n inn b6_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_1 b7_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_2 b7_2 inn b7_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_3 b7_3 inn b7_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_4 b7_4 inn b7_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_5 b7_5 inn b7_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_6 b7_6 inn b7_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_7 b7_7 inn b7_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_8 b7_8 inn b7_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_9 b7_9 inn b7_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_10 b7_10 inn b7_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_11 b7_11 inn b7_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7_12 n inn b7_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_1 b8_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_2 b8_2 inn b8_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_3 b8_3 inn b8_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_4 b8_4 inn b8_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_5 b8_5 inn b8_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_6 b8_6 inn b8_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_7 b8_7 inn b8_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_8 b8_8 inn b8_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_9 b8_9 inn b8_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_10 b8_10 inn b8_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_11 b8_11 inn b8_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8_12 n inn b8_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_1 b9_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_2 b9_2 inn b9_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_3 b9_3 inn b9_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_4 b9_4 inn b9_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_5 b9_5 inn b9_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_6 b9_6 inn b9_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_7 b9_7 inn b9_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_8 b9_8 inn b9_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_9 b9_9 inn b9_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_10 b9_10 inn b9_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_11 b9_11 inn b9_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9_12 n inn b9_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_1 b10_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_2 b10_2 inn b10_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_3 b10_3 inn b10_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_4 b10_4 inn b10_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_5 b10_5 inn b10_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_6 b10_6 inn b10_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_7 b10_7 inn b10_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_8 b10_8 inn b10_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_9 b10_9 inn b10_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_10 b10_10 inn b10_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_11 b10_11 inn b10_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10_12 n inn b10_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_1 b11_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_2 b11_2 inn b11_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_3 b11_3 inn b11_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_4 b11_4 inn b11_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_5 b11_5 inn b11_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_6 b11_6 inn b11_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_7 b11_7 inn b11_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_8 b11_8 inn b11_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_9 b11_9 inn b11_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_10 b11_10 inn b11_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_11 b11_11 inn b11_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11_12 n inn b11_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_1 d_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_2 d_2 inp d_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_3 d_3 inp d_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_4 d_4 inp d_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_5 d_5 inp d_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_6 d_6 inp d_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_7 d_7 inp d_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_8 d_8 inp d_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_9 d_9 inp d_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_10 d_10 inp d_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_11 d_11 inp d_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd_12 n inp d_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=18.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drain regulation, p side
* The cells' loop with six parallel copies of their M2 and M2 sink, so that the
* drains sit where the cells' drains sit for the same vc. Other shapes of the
* same W/L moved them by about 1 mV. The p and n copies' thresholds and sink
* currents set the replica's drain-to-drain error, which is fixed in volts and
* therefore weighs four times more on the 30 Hz range. Each copy takes 0.6 nA
* from its drain, so the copies are as many as M4 can spare at ff, 0 C with
* high passives on the 30 Hz range
xm2p1 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ common gate, six of the cells' M2 in parallel, 6000 um2
xm2p2 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2p3 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2p4 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2p5 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2p6 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm3p1_1 m3p1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M2 current, six of the cells' sink strings in parallel
xm3p1_2 m3p1_2 vbn m3p1_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p1_3 m3p1_3 vbn m3p1_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p1_4 m3p1_4 vbn m3p1_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p1_5 m3p1_5 vbn m3p1_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p1_6 m3p1_6 vbn m3p1_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p1_7 m3p1_7 vbn m3p1_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p1_8 m3p1_8 vbn m3p1_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p1_9 m3p1_9 vbn m3p1_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p1_10 hp vbn m3p1_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_1 m3p2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_2 m3p2_2 vbn m3p2_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_3 m3p2_3 vbn m3p2_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_4 m3p2_4 vbn m3p2_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_5 m3p2_5 vbn m3p2_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_6 m3p2_6 vbn m3p2_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_7 m3p2_7 vbn m3p2_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_8 m3p2_8 vbn m3p2_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_9 m3p2_9 vbn m3p2_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p2_10 hp vbn m3p2_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_1 m3p3_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_2 m3p3_2 vbn m3p3_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_3 m3p3_3 vbn m3p3_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_4 m3p3_4 vbn m3p3_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_5 m3p3_5 vbn m3p3_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_6 m3p3_6 vbn m3p3_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_7 m3p3_7 vbn m3p3_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_8 m3p3_8 vbn m3p3_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_9 m3p3_9 vbn m3p3_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p3_10 hp vbn m3p3_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_1 m3p4_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_2 m3p4_2 vbn m3p4_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_3 m3p4_3 vbn m3p4_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_4 m3p4_4 vbn m3p4_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_5 m3p4_5 vbn m3p4_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_6 m3p4_6 vbn m3p4_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_7 m3p4_7 vbn m3p4_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_8 m3p4_8 vbn m3p4_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_9 m3p4_9 vbn m3p4_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p4_10 hp vbn m3p4_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_1 m3p5_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_2 m3p5_2 vbn m3p5_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_3 m3p5_3 vbn m3p5_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_4 m3p5_4 vbn m3p5_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_5 m3p5_5 vbn m3p5_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_6 m3p5_6 vbn m3p5_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_7 m3p5_7 vbn m3p5_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_8 m3p5_8 vbn m3p5_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_9 m3p5_9 vbn m3p5_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p5_10 hp vbn m3p5_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_1 m3p6_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_2 m3p6_2 vbn m3p6_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_3 m3p6_3 vbn m3p6_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_4 m3p6_4 vbn m3p6_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_5 m3p6_5 vbn m3p6_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_6 m3p6_6 vbn m3p6_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_7 m3p6_7 vbn m3p6_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_8 m3p6_8 vbn m3p6_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_9 m3p6_9 vbn m3p6_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p6_10 hp vbn m3p6_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcfp p hp p vdd sky130_fd_pr__pfet_01v8 w=168 l=20 ad=48.72 as=48.72 pd=336.58 ps=336.58 $ gate on h, seven of the cells' units
xm6p gp hp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, as in the cells
xm5p_1 m5p_1 vbp vddr vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second-stage load, the vbp unit
xm5p_2 gp vbp m5p_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgp vss gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the cells' 70 fF
xm4p outn gp p vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulating device, drain is the output

* drain regulation, n side
xm2n1 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2n2 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2n3 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2n4 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2n5 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2n6 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm3n1_1 m3n1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_2 m3n1_2 vbn m3n1_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_3 m3n1_3 vbn m3n1_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_4 m3n1_4 vbn m3n1_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_5 m3n1_5 vbn m3n1_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_6 m3n1_6 vbn m3n1_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_7 m3n1_7 vbn m3n1_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_8 m3n1_8 vbn m3n1_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_9 m3n1_9 vbn m3n1_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n1_10 hn vbn m3n1_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_1 m3n2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_2 m3n2_2 vbn m3n2_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_3 m3n2_3 vbn m3n2_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_4 m3n2_4 vbn m3n2_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_5 m3n2_5 vbn m3n2_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_6 m3n2_6 vbn m3n2_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_7 m3n2_7 vbn m3n2_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_8 m3n2_8 vbn m3n2_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_9 m3n2_9 vbn m3n2_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n2_10 hn vbn m3n2_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_1 m3n3_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_2 m3n3_2 vbn m3n3_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_3 m3n3_3 vbn m3n3_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_4 m3n3_4 vbn m3n3_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_5 m3n3_5 vbn m3n3_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_6 m3n3_6 vbn m3n3_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_7 m3n3_7 vbn m3n3_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_8 m3n3_8 vbn m3n3_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_9 m3n3_9 vbn m3n3_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n3_10 hn vbn m3n3_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_1 m3n4_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_2 m3n4_2 vbn m3n4_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_3 m3n4_3 vbn m3n4_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_4 m3n4_4 vbn m3n4_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_5 m3n4_5 vbn m3n4_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_6 m3n4_6 vbn m3n4_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_7 m3n4_7 vbn m3n4_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_8 m3n4_8 vbn m3n4_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_9 m3n4_9 vbn m3n4_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n4_10 hn vbn m3n4_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_1 m3n5_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_2 m3n5_2 vbn m3n5_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_3 m3n5_3 vbn m3n5_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_4 m3n5_4 vbn m3n5_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_5 m3n5_5 vbn m3n5_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_6 m3n5_6 vbn m3n5_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_7 m3n5_7 vbn m3n5_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_8 m3n5_8 vbn m3n5_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_9 m3n5_9 vbn m3n5_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n5_10 hn vbn m3n5_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_1 m3n6_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_2 m3n6_2 vbn m3n6_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_3 m3n6_3 vbn m3n6_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_4 m3n6_4 vbn m3n6_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_5 m3n6_5 vbn m3n6_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_6 m3n6_6 vbn m3n6_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_7 m3n6_7 vbn m3n6_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_8 m3n6_8 vbn m3n6_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_9 m3n6_9 vbn m3n6_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n6_10 hn vbn m3n6_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcfn n hn n vdd sky130_fd_pr__pfet_01v8 w=168 l=20 ad=48.72 as=48.72 pd=336.58 ps=336.58
xm6n gn hn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5n_1 m5n_1 vbp vddr vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5n_2 gn vbp m5n_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgn vss gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4n outp gn n vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sinks; the servo ties vcmfb to outn, so outn is a diode and outp its
* mirror, whose ratio error reads as gm error
xkp_1 kp_1 vbnc kp vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode
xkp_2 kp_2 vbnc kp_1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xkp_3 kp_3 vbnc kp_2 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xkp_4 outp vbnc kp_3 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsp_1 sp_1 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sink, 3200 um2 for 0.3 % between outputs
xsp_2 sp_2 vcmfb sp_1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsp_3 sp_3 vcmfb sp_2 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsp_4 kp vcmfb sp_3 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xkn_1 kn_1 vbnc kn vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xkn_2 kn_2 vbnc kn_1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xkn_3 kn_3 vbnc kn_2 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xkn_4 outn vbnc kn_3 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsn_1 sn_1 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsn_2 sn_2 vcmfb sn_1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsn_3 sn_3 vcmfb sn_2 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsn_4 kn vcmfb sn_3 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends replica_cell
