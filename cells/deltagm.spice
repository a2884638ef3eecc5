* Delta-gm transconductor with regulated triode drains
* sink unit: per output, nfet_01v8 sink of four series w=5 l=20 segments (gate vcmfb) under an nfet_01v8 cascode of two series w=8 l=20 segments (gate vbnc, about 0.7 V)
* regulation current: 0.4 nA per side from a pfet_01v8 source of two series w=20 l=20 segments on vbp, mirrored 1:1 into M2, 0.8 nA per side in all

.subckt deltagm inp inn outp outn vc vbp vbnc vcmfb vdd vss wa=1 wc=0.5 l=140

* input devices A and C on drain p
xa1 a1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xa2 a2 inp a1 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xa3 a3 inp a2 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xa4 a4 inp a3 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xa5 a5 inp a4 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xa6 a6 inp a5 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xa7 p inp a6 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xc1 c1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xc2 c2 inn c1 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xc3 c3 inn c2 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xc4 c4 inn c3 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xc5 c5 inn c4 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xc6 c6 inn c5 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xc7 p inn c6 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}

* input devices B and D on drain n
xb1 b1 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xb2 b2 inn b1 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xb3 b3 inn b2 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xb4 b4 inn b3 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xb5 b5 inn b4 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xb6 b6 inn b5 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xb7 n inn b6 vdd sky130_fd_pr__pfet_01v8_lvt w={wa} l={l/7} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xd1 d1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xd2 d2 inp d1 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xd3 d3 inp d2 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xd4 d4 inp d3 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xd5 d5 inp d4 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xd6 d6 inp d5 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xd7 n inp d6 vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={l/7} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}

* drain regulation, p side
* M2 and the mirror are kept small although matching wants them large. The models give M2 a
* source-to-drain transcapacitance of about 0.2 fF/um2, a right-half-plane zero at gm2/Cds, and
* the mirror gate capacitance sets the second pole, so larger devices leave the loop unstable.
xm2p mp vc p vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ common gate, 200 um2
xm3p mp mp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, pole near 80 krad/s
xm6p qp mp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
xm7p gp vbnc qp vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, equal VDS in the mirror
xm5p1 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.4 nA source, 800 um2
xm5p2 gp vbp sp vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4p outn gp p vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulating device, drain is the output
xccp vss gp vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ compensation, about 0.2 pF

* drain regulation, n side
xm2n mn vc n vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ common gate, 200 um2
xm3n mn mn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, pole near 80 krad/s
xm6n qn mn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
xm7n gn vbnc qn vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, equal VDS in the mirror
xm5n1 sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.4 nA source, 800 um2
xm5n2 gn vbp sn vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4n outp gn n vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulating device, drain is the output
xccn vss gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ compensation, about 0.2 pF

* output sinks
xkp1 outp vbnc kp1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink cascode, long for output resistance
xkp2 kp1 vbnc kp vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp1 kp vcmfb tp1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink, 400 um2 for 0.5 % matching
xsp2 tp1 vcmfb tp2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp3 tp2 vcmfb tp3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp4 tp3 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkn1 outn vbnc kn1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink cascode, long for output resistance
xkn2 kn1 vbnc kn vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn1 kn vcmfb tn1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink, 400 um2 for 0.5 % matching
xsn2 tn1 vcmfb tn2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn3 tn2 vcmfb tn3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn4 tn3 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire-load estimates
cwp p vss 10f
cwn n vss 10f
cwgp gp vss 5f
cwgn gn vss 5f
.ends deltagm
