* one-cell fixture: supply, vcm, bias lines and vc for the Delta-gm cell benches

vdd vdd 0 {vdd}

* vcm from a copy of the replica bias diode at its 2.7 nA
xvcm1 vcm_1 vcmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm2 vcm_2 vcmd vcm_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm3 vcm_3 vcmd vcm_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm4 vcm_4 vcmd vcm_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm5 vcm_5 vcmd vcm_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm6 vcm_6 vcmd vcm_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm7 vcm_7 vcmd vcm_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm8 vcm_8 vcmd vcm_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm9 vcm_9 vcmd vcm_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm10 vcm_10 vcmd vcm_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm11 vcm_11 vcmd vcm_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm12 vcm_12 vcmd vcm_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm13 vcm_13 vcmd vcm_12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcm14 vcmd vcmd vcm_13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
ivcm vcmd 0 2.7n
* buffered, so that the input sources of a deck do not load the diode
ecm vcm 0 vcmd 0 1

* vbn from one master unit at 0.5 nA
xvbn1 vbn_1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbn2 vbn_2 vbn vbn_1 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbn3 vbn_3 vbn vbn_2 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbn4 vbn vbn vbn_3 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn vdd vbn 0.5n

* vbp from one regulation source unit at 0.4 nA
xvbp1 vbp_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvbp2 vbp vbp vbp_1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibp vbp 0 0.4n

vbnc vbnc 0 0.7

* vc: the first two stages of a cell's regulation with their drain held at
* vdd - vtune, closed by an ideal amplifier on the second-stage output. The
* leakage of the compensation gate moves the drain by 0.3 mV at ff_hot, so it
* is copied here as in vcgen.
vtop top 0 {vdd-vtune}
xrep_m2 rep_h vc top vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrep_m3_1 rep_h_1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_2 rep_h_2 vbn rep_h_1 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_3 rep_h_3 vbn rep_h_2 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_4 rep_h_4 vbn rep_h_3 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_5 rep_h_5 vbn rep_h_4 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_6 rep_h_6 vbn rep_h_5 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_7 rep_h_7 vbn rep_h_6 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_8 rep_h_8 vbn rep_h_7 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_9 rep_h_9 vbn rep_h_8 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_m3_10 rep_h vbn rep_h_9 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_cf top rep_h top vdd sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrep_m6 rep_g rep_h 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_m5_1 rep_m5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_m5_2 rep_g vbp rep_m5 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
vref vdd ref 1.0
bvc vcb 0 v = max(0.2, min(v(vdd) - 0.2, v(ref) + 100*(v(ref) - v(rep_g))))
.nodeset v(vcb)={vdd-vtune-0.75} v(rep_g)={vdd-1.0}
* held by a long RC so that the replica loop is frozen in ac and transient runs
rvc vcb vcf 1meg
cvc vcf 0 1
vcs vc vcf dc 0 pwl(0 0 4m 0 4.01m {vcstep})
