* Delta-gm cell below its input strings: drain regulation and output sinks

* Each cell's strings are written by aal/synth.py into ladder_sizes.spice as
* strings_NAME, with literal sizes, and deltagm_NAME joins them to this block.
* ngspice's set-up time grows as the square of the number of kit lines that
* carry a {} expression, so the strings take none. A string pair p (A and C)
* and n (B and D) lands on the ports of the same name.
* M4's gates (g4p, g4n) are ports apart from the second-stage outputs (gp, gn).
* deltagm_NAME ties each pair, and bench cell_pm opens the drain loop there.
.subckt deltagm p n outp outn gp gn g4p g4n vc vbp vbn vbnc vcmfb vdd vddr vss

* drain regulation, p side
* M2 and its sink hold the drain at vc + VSG(M2), so they alone set the drain
* matching. The second stage and M4 carry only the error, off that path.
* xcf from the drain onto h puts a zero below crossover. It outweighs M2's own
* source-to-drain transcapacitance (about 0.16 pF), whose zero would lie in the RHP.
xm2p hp vc p vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ common gate, 1000 um2 for 0.19 mV of threshold sigma
xm3p_1 hp_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M2 current, W/L of the vbn unit for 0.5 nA, 1000 um2
xm3p_2 hp_2 vbn hp_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p_3 hp_3 vbn hp_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p_4 hp_4 vbn hp_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p_5 hp_5 vbn hp_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p_6 hp_6 vbn hp_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p_7 hp_7 vbn hp_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p_8 hp_8 vbn hp_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p_9 hp_9 vbn hp_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3p_10 hp vbn hp_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcfp p hp p vdd sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gate on h, about 3.7 pF, its junctions on the drain so that they do not leak into h
xm6p gp hp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, offset divided by the M2 stage gain
xm5p_1 m5p vbp vddr vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second-stage load, the vbp unit at 0.4 nA
xm5p_2 gp vbp m5p vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgp vss gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF, keeps crossover below the drain pole
xm4p outn g4p p vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulating device, drain is the output

* drain regulation, n side
xm2n hn vc n vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ common gate, 1000 um2 for 0.19 mV of threshold sigma
xm3n_1 hn_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M2 current, W/L of the vbn unit for 0.5 nA, 1000 um2
xm3n_2 hn_2 vbn hn_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n_3 hn_3 vbn hn_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n_4 hn_4 vbn hn_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n_5 hn_5 vbn hn_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n_6 hn_6 vbn hn_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n_7 hn_7 vbn hn_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n_8 hn_8 vbn hn_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n_9 hn_9 vbn hn_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3n_10 hn vbn hn_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcfn n hn n vdd sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gate on h, about 3.7 pF, its junctions on the drain so that they do not leak into h
xm6n gn hn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, offset divided by the M2 stage gain
xm5n_1 m5n vbp vddr vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second-stage load, the vbp unit at 0.4 nA
xm5n_2 gn vbp m5n vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgn vss gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF, keeps crossover below the drain pole
xm4n outp g4n n vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulating device, drain is the output

* output sinks
xkp_1 outp vbnc kp_1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 80 um long for 400 Gohm at 70 C
xkp_2 kp_1 vbnc kp_2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkp_3 kp_2 vbnc kp_3 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkp_4 kp_3 vbnc kp vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp_1 tp_1 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink, 400 um2 for 0.5 %, long for output resistance; more gate area on vcmfb breaks the cmfb loops
xsp_2 tp_2 vcmfb tp_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp_3 tp_3 vcmfb tp_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp_4 kp vcmfb tp_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkn_1 outn vbnc kn_1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 80 um long for 400 Gohm at 70 C
xkn_2 kn_1 vbnc kn_2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkn_3 kn_2 vbnc kn_3 vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkn_4 kn_3 vbnc kn vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn_1 tn_1 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink, 400 um2 for 0.5 %, long for output resistance; more gate area on vcmfb breaks the cmfb loops
xsn_2 tn_2 vcmfb tn_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn_3 tn_3 vcmfb tn_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn_4 kn vcmfb tn_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire-load estimates
cwp p vss 10f
cwn n vss 10f
cwhp hp vss 5f
cwhn hn vss 5f
cwgp gp vss 5f
cwgn gn vss 5f
.ends deltagm
