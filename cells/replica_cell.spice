* Replica Delta-gm cell of the VTUNE servo, fixed size, sized for DC matching

.subckt replica_cell inp inn outp outn vc vbp vbn vbnc vcmfb vdd vddr vss

* A, two strings on inp, and C on inn, into drain p. Each string has four times
* the width and the length of a filter unit, so the W/L and the gm against VDS
* are the cells'; the width is wa_replica of the ladder synthesis
xa1_1 a1_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_2 a1_2 inp a1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_3 a1_3 inp a1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_4 a1_4 inp a1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_5 a1_5 inp a1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_6 a1_6 inp a1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_7 a1_7 inp a1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_8 a1_8 inp a1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_9 a1_9 inp a1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_10 a1_10 inp a1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_11 a1_11 inp a1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_12 a1_12 inp a1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_13 a1_13 inp a1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_14 a1_14 inp a1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_15 a1_15 inp a1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_16 a1_16 inp a1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_17 a1_17 inp a1_16 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_18 a1_18 inp a1_17 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_19 a1_19 inp a1_18 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_20 a1_20 inp a1_19 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_21 a1_21 inp a1_20 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_22 a1_22 inp a1_21 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_23 a1_23 inp a1_22 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_24 a1_24 inp a1_23 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_25 a1_25 inp a1_24 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_26 a1_26 inp a1_25 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_27 a1_27 inp a1_26 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_28 a1_28 inp a1_27 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_29 a1_29 inp a1_28 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_30 a1_30 inp a1_29 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_31 a1_31 inp a1_30 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa1_32 p inp a1_31 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_1 a2_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_2 a2_2 inp a2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_3 a2_3 inp a2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_4 a2_4 inp a2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_5 a2_5 inp a2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_6 a2_6 inp a2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_7 a2_7 inp a2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_8 a2_8 inp a2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_9 a2_9 inp a2_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_10 a2_10 inp a2_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_11 a2_11 inp a2_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_12 a2_12 inp a2_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_13 a2_13 inp a2_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_14 a2_14 inp a2_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_15 a2_15 inp a2_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_16 a2_16 inp a2_15 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_17 a2_17 inp a2_16 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_18 a2_18 inp a2_17 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_19 a2_19 inp a2_18 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_20 a2_20 inp a2_19 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_21 a2_21 inp a2_20 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_22 a2_22 inp a2_21 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_23 a2_23 inp a2_22 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_24 a2_24 inp a2_23 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_25 a2_25 inp a2_24 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_26 a2_26 inp a2_25 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_27 a2_27 inp a2_26 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_28 a2_28 inp a2_27 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_29 a2_29 inp a2_28 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_30 a2_30 inp a2_29 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_31 a2_31 inp a2_30 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xa2_32 p inp a2_31 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_1 c_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_2 c_2 inn c_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_3 c_3 inn c_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_4 c_4 inn c_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_5 c_5 inn c_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_6 c_6 inn c_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_7 c_7 inn c_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_8 c_8 inn c_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_9 c_9 inn c_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_10 c_10 inn c_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_11 c_11 inn c_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_12 c_12 inn c_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_13 c_13 inn c_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_14 c_14 inn c_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_15 c_15 inn c_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_16 c_16 inn c_15 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_17 c_17 inn c_16 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_18 c_18 inn c_17 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_19 c_19 inn c_18 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_20 c_20 inn c_19 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_21 c_21 inn c_20 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_22 c_22 inn c_21 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_23 c_23 inn c_22 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_24 c_24 inn c_23 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_25 c_25 inn c_24 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_26 c_26 inn c_25 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_27 c_27 inn c_26 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_28 c_28 inn c_27 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_29 c_29 inn c_28 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_30 c_30 inn c_29 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_31 c_31 inn c_30 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xc_32 p inn c_31 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89

* B, two strings on inn, and D on inp, into drain n
xb1_1 b1_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_2 b1_2 inn b1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_3 b1_3 inn b1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_4 b1_4 inn b1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_5 b1_5 inn b1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_6 b1_6 inn b1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_7 b1_7 inn b1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_8 b1_8 inn b1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_9 b1_9 inn b1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_10 b1_10 inn b1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_11 b1_11 inn b1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_12 b1_12 inn b1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_13 b1_13 inn b1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_14 b1_14 inn b1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_15 b1_15 inn b1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_16 b1_16 inn b1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_17 b1_17 inn b1_16 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_18 b1_18 inn b1_17 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_19 b1_19 inn b1_18 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_20 b1_20 inn b1_19 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_21 b1_21 inn b1_20 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_22 b1_22 inn b1_21 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_23 b1_23 inn b1_22 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_24 b1_24 inn b1_23 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_25 b1_25 inn b1_24 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_26 b1_26 inn b1_25 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_27 b1_27 inn b1_26 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_28 b1_28 inn b1_27 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_29 b1_29 inn b1_28 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_30 b1_30 inn b1_29 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_31 b1_31 inn b1_30 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb1_32 n inn b1_31 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_1 b2_1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_2 b2_2 inn b2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_3 b2_3 inn b2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_4 b2_4 inn b2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_5 b2_5 inn b2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_6 b2_6 inn b2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_7 b2_7 inn b2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_8 b2_8 inn b2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_9 b2_9 inn b2_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_10 b2_10 inn b2_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_11 b2_11 inn b2_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_12 b2_12 inn b2_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_13 b2_13 inn b2_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_14 b2_14 inn b2_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_15 b2_15 inn b2_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_16 b2_16 inn b2_15 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_17 b2_17 inn b2_16 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_18 b2_18 inn b2_17 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_19 b2_19 inn b2_18 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_20 b2_20 inn b2_19 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_21 b2_21 inn b2_20 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_22 b2_22 inn b2_21 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_23 b2_23 inn b2_22 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_24 b2_24 inn b2_23 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_25 b2_25 inn b2_24 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_26 b2_26 inn b2_25 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_27 b2_27 inn b2_26 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_28 b2_28 inn b2_27 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_29 b2_29 inn b2_28 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_30 b2_30 inn b2_29 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_31 b2_31 inn b2_30 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xb2_32 n inn b2_31 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_1 d_1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_2 d_2 inp d_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_3 d_3 inp d_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_4 d_4 inp d_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_5 d_5 inp d_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_6 d_6 inp d_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_7 d_7 inp d_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_8 d_8 inp d_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_9 d_9 inp d_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_10 d_10 inp d_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_11 d_11 inp d_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_12 d_12 inp d_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_13 d_13 inp d_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_14 d_14 inp d_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_15 d_15 inp d_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_16 d_16 inp d_15 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_17 d_17 inp d_16 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_18 d_18 inp d_17 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_19 d_19 inp d_18 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_20 d_20 inp d_19 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_21 d_21 inp d_20 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_22 d_22 inp d_21 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_23 d_23 inp d_22 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_24 d_24 inp d_23 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_25 d_25 inp d_24 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_26 d_26 inp d_25 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_27 d_27 inp d_26 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_28 d_28 inp d_27 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_29 d_29 inp d_28 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_30 d_30 inp d_29 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_31 d_31 inp d_30 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89
xd_32 n inp d_31 vdd sky130_fd_pr__pfet_01v8_lvt w=2.155 l=20 ad=0.6249 as=0.6249 pd=4.89 ps=4.89

* drain regulation, p side
* the cells' loop with three parallel copies of their M2 and M2 sink, so that
* the drains sit where the cells' drains sit for the same vc. Other shapes of
* the same W/L moved them by about 1 mV, which is 5 % of gm on the 30 Hz range.
* Each copy takes 0.6 nA from the drain, and the p side carries only 2.4 nA on
* the 30 Hz range at ff, 0 C with high passives, where a fourth copy left M4
* off. The loop sits inside the VTUNE servo, so it is compensated near the
* cells' speed
xm2p1 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ common gate, three of the cells' M2 in parallel, 3000 um2
xm2p2 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2p3 hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm3p1_1 m3p1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M2 current, three of the cells' sink strings in parallel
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
xcfp p hp p vdd sky130_fd_pr__pfet_01v8 w=168 l=20 ad=48.72 as=48.72 pd=336.58 ps=336.58 $ gate on h, seven of the cells' units, because M4 now runs at less than half its former current and four units rang (23 % overshoot on a vc step at tt)
xm6p gp hp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, as in the cells
xm5p_1 m5p_1 vbp vddr vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second-stage load, the vbp unit
xm5p_2 gp vbp m5p_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgp vss gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the cells' 70 fF
xm4p outn gp p vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulating device, drain is the output

* drain regulation, n side
xm2n1 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2n2 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2n3 hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6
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
