* Common-mode feedback of one state node pair
* vbcm: gate of a diode-connected sky130_fd_pr__pfet_01v8 w=2 l=20, source and n-well at vdd, carrying 0.5 nA on both ranges

.subckt cmfb xp xn vcm vcmfb vbcm vdd vss

* tails, 5 series vbcm units, about 0.14 nA each. The pair gm sets the loop
* zero, which must stay below crossover; at 0.09 nA (8 units) the tails could
* neither slew the sink gates nor out-pull the neighbours' common-mode coupling
* after power-up, and the state nodes latched at the rails
xta1 ta1 vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta2 ta2 vbcm ta1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta3 ta3 vbcm ta2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta4 ta4 vbcm ta3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta5 ta vbcm ta4 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

xtb1 tb1 vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb2 tb2 vbcm tb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb3 tb3 vbcm tb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb4 tb4 vbcm tb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb5 tb vbcm tb4 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* xp and xn each against vcm, lvt to leave the tails 0.34 V or more
xsa sense xp ta vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra vcmfb vcm ta vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb sense xn tb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb vcmfb vcm tb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror, sense current pulls vcmfb down, long for offset
xmd sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo vcmfb sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The sink gates on vcmfb (up to 12 pF) integrate the pair's current. These capacitors
* divide the node's common mode straight onto the sink gates, which is the loop's only
* proportional gain. It must exceed the common-mode transconductance with which the
* pseudo-differential cells couple neighbouring nodes in a positive loop, so they are
* 2.5 pF where 0.88 pF left nodes 2 to 4 unstable on the 120 Hz range.
xcfp xp vcmfb sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xcfn xn vcmfb sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36

* 800 um2 gate load behind 16 Mohm, a lead step on vcmfb between about 2 and
* 3 kHz. Below it the load keeps the crossover under the pole of the sinks'
* 80 um cascodes, and above it the sink gates get the larger share of the
* node's common mode, which the loops need against the neighbours' coupling.
* The resistor is six res_high_po units of 2.67 Mohm. ngspice drops the
* temperature coefficient of res_xhigh_po, which would hide the step's drift.
xload vss vload vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrload_1 vcmfb rload_1 vss sky130_fd_pr__res_high_po_0p35 l=2680
xrload_2 rload_1 rload_2 vss sky130_fd_pr__res_high_po_0p35 l=2680
xrload_3 rload_2 rload_3 vss sky130_fd_pr__res_high_po_0p35 l=2680
xrload_4 rload_3 rload_4 vss sky130_fd_pr__res_high_po_0p35 l=2680
xrload_5 rload_4 rload_5 vss sky130_fd_pr__res_high_po_0p35 l=2680
xrload_6 rload_5 vload vss sky130_fd_pr__res_high_po_0p35 l=2680

* wire-load estimates
cwv vcmfb vss 20f
cws sense vss 5f
.ends cmfb
