* replica bias generator and VTUNE servo

.subckt replica_bias vbn r1_top r1_bottom replica_outp replica_outn range vtune_m vc vcm vbp vbnc vbcm
+ vdd vss

* The reference current goes straight into the master diode and R1 gets its own
* copy from master units. Passed through R1 and the level shift into the master,
* it closed a positive loop over vcm that held the bias in a relaxation cycle
* after power-up.

* R1, eight 2.5 Mohm units for V_R = 100 mV at 5 nA
xr1_1 r1_top r1_1 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr1_8 r1_7 r1_bottom vss sky130_fd_pr__res_high_po_0p35 l=2510

* R1 current, 5 nA: five master units into a diode of five pairs, mirrored by
* ten pairs. Copied from the vbp diode, whose sinks are not master units, it
* moved from 4.4 nA at fs to 5.6 nA at sf
xr1_sink1_1 r1_sink_1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink1_2 r1_sink_1_2 vbn r1_sink_1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink1_3 r1_sink_1_3 vbn r1_sink_1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink1_4 r1_gate vbn r1_sink_1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink2_1 r1_sink_2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink2_2 r1_sink_2_2 vbn r1_sink_2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink2_3 r1_sink_2_3 vbn r1_sink_2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink2_4 r1_gate vbn r1_sink_2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink3_1 r1_sink_3_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink3_2 r1_sink_3_2 vbn r1_sink_3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink3_3 r1_sink_3_3 vbn r1_sink_3_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink3_4 r1_gate vbn r1_sink_3_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink4_1 r1_sink_4_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink4_2 r1_sink_4_2 vbn r1_sink_4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink4_3 r1_sink_4_3 vbn r1_sink_4_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink4_4 r1_gate vbn r1_sink_4_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink5_1 r1_sink_5_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink5_2 r1_sink_5_2 vbn r1_sink_5_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink5_3 r1_sink_5_3 vbn r1_sink_5_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1_sink5_4 r1_gate vbn r1_sink_5_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode and mirror of the same pair unit, w=5 l=20 twice in series at 0.5 nA
xr1_diode1 r1_diode_mid_1 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode2 r1_gate r1_gate r1_diode_mid_1 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode3 r1_diode_mid_2 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode4 r1_gate r1_gate r1_diode_mid_2 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode5 r1_diode_mid_3 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode6 r1_gate r1_gate r1_diode_mid_3 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode7 r1_diode_mid_4 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode8 r1_gate r1_gate r1_diode_mid_4 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode9 r1_diode_mid_5 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_diode10 r1_gate r1_gate r1_diode_mid_5 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source1 r1_source_mid_1 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source2 r1_top r1_gate r1_source_mid_1 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source3 r1_source_mid_2 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source4 r1_top r1_gate r1_source_mid_2 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source5 r1_source_mid_3 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source6 r1_top r1_gate r1_source_mid_3 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source7 r1_source_mid_4 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source8 r1_top r1_gate r1_source_mid_4 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source9 r1_source_mid_5 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source10 r1_top r1_gate r1_source_mid_5 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source11 r1_source_mid_6 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source12 r1_top r1_gate r1_source_mid_6 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source13 r1_source_mid_7 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source14 r1_top r1_gate r1_source_mid_7 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source15 r1_source_mid_8 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source16 r1_top r1_gate r1_source_mid_8 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source17 r1_source_mid_9 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source18 r1_top r1_gate r1_source_mid_9 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source19 r1_source_mid_10 r1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1_source20 r1_top r1_gate r1_source_mid_10 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vcm diode at VGO 0.2 V by the saturated threshold, 2.7 nA
xvcm1 vcm_1 vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm2 vcm_2 vcm vcm_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm3 vcm_3 vcm vcm_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm4 vcm_4 vcm vcm_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm5 vcm_5 vcm vcm_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm6 vcm_6 vcm vcm_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm7 vcm_7 vcm vcm_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm8 vcm_8 vcm vcm_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm9 vcm_9 vcm vcm_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm10 vcm_10 vcm vcm_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm11 vcm_11 vcm vcm_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm12 vcm_12 vcm vcm_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm13 vcm_13 vcm vcm_12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm14 vcm vcm vcm_13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 1.5 nA beside the level-shift current, to bring the diode up to VGO 0.2 V
xvcm_sink1 vcm_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvcm_sink2 vcm vbn vcm_sink vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* level shift that holds the bottom of R1 50 mV below vcm; the lower
* current density of xshift_source sets the 50 mV
xshift_diode shift shift vcm vcm sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_source1 vss shift r1_bottom r1_bottom sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xshift_source2 vss shift r1_bottom r1_bottom sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xshift_source3 vss shift r1_bottom r1_bottom sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xshift_sink1 shift_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift_sink2 shift vbn shift_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master, 20 units of 0.5 nA; each unit is four series w=2 l=20 segments,
* four times the area of the first cut's unit, for 0.4 % ratio matching
xmaster1_1 master_1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster1_2 master_1_2 vbn master_1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster1_3 master_1_3 vbn master_1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster1_4 vbn vbn master_1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster2_1 master_2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster2_2 master_2_2 vbn master_2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster2_3 master_2_3 vbn master_2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster2_4 vbn vbn master_2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster3_1 master_3_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster3_2 master_3_2 vbn master_3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster3_3 master_3_3 vbn master_3_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster3_4 vbn vbn master_3_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster4_1 master_4_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster4_2 master_4_2 vbn master_4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster4_3 master_4_3 vbn master_4_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster4_4 vbn vbn master_4_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster5_1 master_5_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster5_2 master_5_2 vbn master_5_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster5_3 master_5_3 vbn master_5_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster5_4 vbn vbn master_5_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster6_1 master_6_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster6_2 master_6_2 vbn master_6_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster6_3 master_6_3 vbn master_6_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster6_4 vbn vbn master_6_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster7_1 master_7_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster7_2 master_7_2 vbn master_7_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster7_3 master_7_3 vbn master_7_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster7_4 vbn vbn master_7_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster8_1 master_8_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster8_2 master_8_2 vbn master_8_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster8_3 master_8_3 vbn master_8_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster8_4 vbn vbn master_8_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster9_1 master_9_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster9_2 master_9_2 vbn master_9_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster9_3 master_9_3 vbn master_9_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster9_4 vbn vbn master_9_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster10_1 master_10_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster10_2 master_10_2 vbn master_10_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster10_3 master_10_3 vbn master_10_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster10_4 vbn vbn master_10_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster11_1 master_11_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster11_2 master_11_2 vbn master_11_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster11_3 master_11_3 vbn master_11_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster11_4 vbn vbn master_11_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster12_1 master_12_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster12_2 master_12_2 vbn master_12_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster12_3 master_12_3 vbn master_12_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster12_4 vbn vbn master_12_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster13_1 master_13_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster13_2 master_13_2 vbn master_13_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster13_3 master_13_3 vbn master_13_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster13_4 vbn vbn master_13_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster14_1 master_14_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster14_2 master_14_2 vbn master_14_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster14_3 master_14_3 vbn master_14_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster14_4 vbn vbn master_14_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster15_1 master_15_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster15_2 master_15_2 vbn master_15_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster15_3 master_15_3 vbn master_15_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster15_4 vbn vbn master_15_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster16_1 master_16_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster16_2 master_16_2 vbn master_16_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster16_3 master_16_3 vbn master_16_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster16_4 vbn vbn master_16_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster17_1 master_17_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster17_2 master_17_2 vbn master_17_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster17_3 master_17_3 vbn master_17_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster17_4 vbn vbn master_17_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster18_1 master_18_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster18_2 master_18_2 vbn master_18_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster18_3 master_18_3 vbn master_18_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster18_4 vbn vbn master_18_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster19_1 master_19_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster19_2 master_19_2 vbn master_19_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster19_3 master_19_3 vbn master_19_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster19_4 vbn vbn master_19_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster20_1 master_20_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster20_2 master_20_2 vbn master_20_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster20_3 master_20_3 vbn master_20_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster20_4 vbn vbn master_20_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* servo target on replica_outp, five master units on range 0 and twenty on
* range 1. Five times the first cut's 1:4 to match the replica's larger delta,
* and the 5:15 split matches the range ratio to 0.3 % sigma against 0.6 %
xtarget1_1 target_1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget1_2 target_1_2 vbn target_1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget1_3 target_1_3 vbn target_1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget1_4 replica_outp vbn target_1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget2_1 target_2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget2_2 target_2_2 vbn target_2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget2_3 target_2_3 vbn target_2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget2_4 replica_outp vbn target_2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget3_1 target_3_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget3_2 target_3_2 vbn target_3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget3_3 target_3_3 vbn target_3_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget3_4 replica_outp vbn target_3_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget4_1 target_4_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget4_2 target_4_2 vbn target_4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget4_3 target_4_3 vbn target_4_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget4_4 replica_outp vbn target_4_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget5_1 target_5_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget5_2 target_5_2 vbn target_5_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget5_3 target_5_3 vbn target_5_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget5_4 replica_outp vbn target_5_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget6_1 target_6_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget6_2 target_6_2 vbn target_6_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget6_3 target_6_3 vbn target_6_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget6_4 target_switched vbn target_6_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget7_1 target_7_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget7_2 target_7_2 vbn target_7_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget7_3 target_7_3 vbn target_7_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget7_4 target_switched vbn target_7_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget8_1 target_8_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget8_2 target_8_2 vbn target_8_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget8_3 target_8_3 vbn target_8_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget8_4 target_switched vbn target_8_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget9_1 target_9_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget9_2 target_9_2 vbn target_9_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget9_3 target_9_3 vbn target_9_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget9_4 target_switched vbn target_9_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget10_1 target_10_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget10_2 target_10_2 vbn target_10_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget10_3 target_10_3 vbn target_10_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget10_4 target_switched vbn target_10_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget11_1 target_11_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget11_2 target_11_2 vbn target_11_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget11_3 target_11_3 vbn target_11_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget11_4 target_switched vbn target_11_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget12_1 target_12_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget12_2 target_12_2 vbn target_12_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget12_3 target_12_3 vbn target_12_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget12_4 target_switched vbn target_12_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget13_1 target_13_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget13_2 target_13_2 vbn target_13_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget13_3 target_13_3 vbn target_13_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget13_4 target_switched vbn target_13_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget14_1 target_14_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget14_2 target_14_2 vbn target_14_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget14_3 target_14_3 vbn target_14_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget14_4 target_switched vbn target_14_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget15_1 target_15_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget15_2 target_15_2 vbn target_15_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget15_3 target_15_3 vbn target_15_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget15_4 target_switched vbn target_15_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget16_1 target_16_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget16_2 target_16_2 vbn target_16_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget16_3 target_16_3 vbn target_16_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget16_4 target_switched vbn target_16_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget17_1 target_17_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget17_2 target_17_2 vbn target_17_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget17_3 target_17_3 vbn target_17_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget17_4 target_switched vbn target_17_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget18_1 target_18_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget18_2 target_18_2 vbn target_18_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget18_3 target_18_3 vbn target_18_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget18_4 target_switched vbn target_18_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget19_1 target_19_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget19_2 target_19_2 vbn target_19_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget19_3 target_19_3 vbn target_19_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget19_4 target_switched vbn target_19_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget20_1 target_20_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget20_2 target_20_2 vbn target_20_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget20_3 target_20_3 vbn target_20_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtarget20_4 target_switched vbn target_20_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* long switch, its leakage would add to the 2.5 nA target on range 0
xtarget_switch replica_outp range target_switched vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* servo output; the 20 nA limit holds VTUNE below 0.2 V at power-up, where
* the replica input devices would leave triode and the loop could latch
xfollower vtune_m replica_outp limit vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlimit limit vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
* at power-up the replica briefly drives a large current into replica_outp, which
* would leave VTUNE near zero for many time constants, so replica_outp is pulled down
* with 20 nA while the vbp assist runs, and the clamp below catches it at the
* edge of the VTUNE limit
xreset replica_outp vbp_assist reset_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreset_limit reset_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xclamp vdd limit replica_outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stuck detector: with the follower off, VTUNE sits near zero and only the target
* current discharges the integrator. A tenth-strength copy of the follower with its
* source at vdd then loses to 0.5 nA, and the reset path pulls replica_outp down
* until vdd - vtune_m reaches about 25 mV
xstart_copy1 start_1 replica_outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy2 start_2 replica_outp start_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy3 start_3 replica_outp start_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy4 start_4 replica_outp start_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy5 start_5 replica_outp start_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy6 start_6 replica_outp start_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy7 start_7 replica_outp start_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy8 start_8 replica_outp start_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy9 start_9 replica_outp start_8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_copy10 start_sense replica_outp start_9 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_reference1 start_reference_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_reference2 start_sense vbn start_reference_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_invert start start_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_load1 start_load_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_load2 start vbn start_load_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_pull replica_outp start reset_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* a third of the integrator goes to vdd, so that replica_outp powers up near vdd/3,
* close to its working point at every corner. 65 pF in all, five times the 13 pF
* that the replica of delta 1 needed, because the replica's output and so the
* servo's loop gain grew with the target. At delta 1, 13 pF let VTUNE on the
* 30 Hz range settle within about 47 ms of power-up at ss_cold. It was 40 pF while
* vcgen could slew vc faster than the drains follow, and 20 pF then rang at 1 kHz
xcompensation_low replica_outp vss sky130_fd_pr__cap_mim_m3_1 w=148 l=148
xcompensation_high replica_outp vdd sky130_fd_pr__cap_mim_m3_1 w=105 l=105

* vbp diode, five of the cells' regulation source units at 0.4 nA each; at 2 nA
* vbp settles with its 180 pF of gates in about 3 ms
xvbp1 vbp_mid_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp2 vbp vbp vbp_mid_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp3 vbp_mid_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp4 vbp vbp vbp_mid_2 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp5 vbp_mid_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp6 vbp vbp vbp_mid_3 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp7 vbp_mid_4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp8 vbp vbp vbp_mid_4 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp9 vbp_mid_5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp10 vbp vbp vbp_mid_5 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp_sink1 vbp_sink_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink2 vbp vbn vbp_sink_1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink3 vbp_sink_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink4 vbp vbn vbp_sink_2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink5 vbp_sink_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink6 vbp vbn vbp_sink_3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink7 vbp_sink_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink8 vbp vbn vbp_sink_4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink9 vbp_sink_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbp_sink10 vbp vbn vbp_sink_5 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* vbp start-up: vbp carries every regulation source gate, about 200 pF, so
* while a copy of one vbp diode unit conducts under 0.7 of the unit current a
* 20 nA path pulls vbp down. At 0.9 a 10 % step of ibias set it off
xvbp_copy1 vbp_copy_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp_copy2 vbp_ready vbp vbp_copy_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvbp_ready1 vbp_ready_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=20 ad=0.162 as=0.162 pd=1.7 ps=1.7
xvbp_ready2 vbp_ready vbn vbp_ready_mid vss sky130_fd_pr__nfet_01v8 w=0.56 l=20 ad=0.162 as=0.162 pd=1.7 ps=1.7
* an inverter drives an nfet switch, because a pfet switch with its source on vbp
* runs out of gate drive near the low vbp of ss_cold
xvbp_wake vbp_wake vbp_ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvbp_wake_load1 vbp_wake_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbp_wake_load2 vbp_wake vbn vbp_wake_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbp_assist vbp vbp_wake vbp_assist vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbp_assist_limit vbp_assist vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* vbnc, two stacked diodes for about 0.7 V, five units at 0.4 nA so that the
* 50 pF of cascode gates on vbnc settle in a few ms
xvbnc_source1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_source2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_source3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_source4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_source5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_upper1 vbnc_1 vbnc vbnc_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper2 vbnc vbnc vbnc_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper3 vbnc_2 vbnc vbnc_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper4 vbnc vbnc vbnc_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper5 vbnc_3 vbnc vbnc_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper6 vbnc vbnc vbnc_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper7 vbnc_4 vbnc vbnc_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper8 vbnc vbnc vbnc_4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper9 vbnc_5 vbnc vbnc_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_upper10 vbnc vbnc vbnc_5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a wide lower diode in weak inversion adds only about 0.25 V
xvbnc_lower1 vbnc_mid vbnc_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_lower2 vbnc_mid vbnc_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_lower3 vbnc_mid vbnc_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_lower4 vbnc_mid vbnc_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_lower5 vbnc_mid vbnc_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* vbnc start-up: while a fifth-size copy of the stack sinks less than 0.25 of one
* source unit, an 8 nA source charges vbnc
xvbnc_reference vbnc_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xvbnc_copy1 vbnc_copy_1 vbnc vbnc_copy_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_copy2 vbnc_low vbnc vbnc_copy_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_copy_lower vbnc_copy_mid vbnc_copy_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_wake vbnc_wake vbnc_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_wake_load vbnc_wake vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
xvbnc_assist vbnc_assist vbnc_wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnc_assist_limit vbnc vbp vbnc_assist vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* vbcm, the cmfb tail unit as a diode at 0.5 nA
xvbcm vbcm vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbcm_sink1 vbcm_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbcm_sink2 vbcm vbn vbcm_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbcm start-up: vbcm carries the gates of the twelve cmfb tails, about 20 pF,
* which its 0.5 nA diode alone pulls down from vdd at about 33 mV/ms. Meanwhile
* the tails are off and the state nodes latch at the rails. While a copy of the
* diode conducts under half of its current, a 20 nA path pulls vbcm down, as
* the vbp start-up does for vbp
xvbcm_copy vbcm_ready vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 nA, half the diode current: two series w=0.5 l=20 against the 0.5 nA master unit
xvbcm_ready1 vbcm_ready_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvbcm_ready2 vbcm_ready vbn vbcm_ready_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter into an nfet switch, as in the vbp start-up
xvbcm_wake vbcm_wake vbcm_ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvbcm_wake_load1 vbcm_wake_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbcm_wake_load2 vbcm_wake vbn vbcm_wake_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short switch; the w=20 l=20 limit sets 20 nA, 40 times the diode current
xvbcm_assist vbcm vbcm_wake vbcm_assist vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbcm_assist_limit vbcm_assist vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* 2 pF holds vtune_m through the charge that the range switches dump at each edge
xvtune_hold vtune_m vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends replica_bias
