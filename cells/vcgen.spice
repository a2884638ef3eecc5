* vc generator, replica half-cell

.subckt vcgen vtune_sel vc vbp vbn vbnc vdd vss

* replica half-cell; a bias source stands in for the input strings, and the
* regulation devices are those of a deltagm side, so drain sits where the
* cells' drain nodes sit for the same vc
* the feed must exceed the M2 current of about 0.6 nA even at 14 mV across it (ss_cold)
xfeed1 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=20 ad=10.2 as=10.2 pd=70.6 ps=70.6
xfeed2 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=20 ad=10.2 as=10.2 pd=70.6 ps=70.6
xm2 replica_h vc drain vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm3_1 replica_h_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_2 replica_h_2 vbn replica_h_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_3 replica_h_3 vbn replica_h_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_4 replica_h_4 vbn replica_h_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_5 replica_h_5 vbn replica_h_4 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_6 replica_h_6 vbn replica_h_5 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_7 replica_h_7 vbn replica_h_6 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_8 replica_h_8 vbn replica_h_7 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_9 replica_h_9 vbn replica_h_8 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3_10 replica_h vbn replica_h_9 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcf drain replica_h drain vdd sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6 regulate replica_h vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5a m5_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b regulate vbp m5_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcg vss regulate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vss regulate drain vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier, drain against vtune_sel. Its 8 nA tail sets the loop gain and
* how fast vc falls through the gates of every M2 (about 30000 um2); at 2 nA
* the VTUNE servo rang on the 30 Hz range
xtail1 tail_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail2 tail vbn tail_mid vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xina side_a drain tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinb side_b vtune_sel tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt loads keep the input pair saturated with its gates near vdd
xloada side_a side_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb side_b side_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pull-up, a fixed 5 nA from vbn units. vc must never rise faster than
* the drains can follow, and a drain rises at most at its M2 sink current over
* xcf (0.6 nA into 3.4 pF, 0.17 V/ms). 5 nA over the 61 pF of M2 gates on vc is
* under half that rate at every corner, since both currents come from vbn. A
* pull-up copied from side b (up to 30 nA) let vc run ahead, and every drain
* loop then saturated and ran in a cycle of about 2 ms on the 30 Hz range
xrise_reference1 rise_reference_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrise_reference2 rise_gate vbn rise_reference_mid vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrise_diode1 rise_diode_mid rise_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrise_diode2 rise_gate rise_gate rise_diode_mid vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrise1 rise_mid rise_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrise2 vc rise_gate rise_mid vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output pull-down, four times side a less a fixed 16.6 nA, so that it idles
* at the pull-up current with the loop gain of a 21 nA mirror. The pole on vc
* must sit well above the servo crossover on the 120 Hz range. Below 16.6 nA
* the diode carries nothing and the pull-up alone moves vc
xturn1 turn side_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn2 turn side_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn3 turn side_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn4 turn side_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffset1 offset_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xoffset2 turn vbn offset_mid vss sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xturnn turn turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn vc turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vc too high turns M2 and M4 of the replica off, so drain rests at vdd and
* the amplifier sees only VTUNE; the replica M4 gate then reaches vdd and this
* path pulls vc down
xstart_sense start regulate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xstart_reference start vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_switch start_mid start vc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_limit start_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* 2 pF holds vtune_sel through the charge that the range switches dump at each edge
xvtune_hold vtune_sel vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire-load estimates
cwvc vc vss 100f
cwdrain drain vss 10f
cwh replica_h vss 5f
cwregulate regulate vss 5f
.ends vcgen
