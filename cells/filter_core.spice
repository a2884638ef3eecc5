* aalwaveletfilter core: ladder, node capacitors, cmfb and bias, with each cmfb output apart from its sink line
.include ladder_sizes.spice

* each block group has its own supply pin, so that a bench can read its current
.subckt filter_core inp inn outp outn vcm vbn range
+ cmfb1 cmfb2 cmfb3 cmfb4 cmfb5 cmfb6 sink1 sink2 sink3 sink4 sink5 sink6
+ vdd_stack vdd_reg vdd_cmfb vdd_bias vdd_vcgen vdd_divider vss

* bias, the reference current into vbn; the replica cell sits across R1 and its
* outn is its own sink diode
xbias vbn r1_top replica_in replica_outp replica_outn range vtune_m vc vcm vbp vbnc vbcm
+ vdd_bias vss replica_bias
xreplica r1_top replica_in replica_outp replica_outn vc vbp vbn vbnc replica_outn vdd_bias vdd_bias
+ vss replica_cell
xdivider vtune_m range vtune_sel vdd_divider vss range_divider
xvcgen vtune_sel vc vbp vbn vbnc vdd_vcgen vss vcgen

* couplings: alpha_k forward reads x_k into x_k+1, backward reads x_k+1 into x_k inverted
xalpha1f x1p x1n x2p x2n vc vbp vbn vbnc sink2 vdd_stack vdd_reg vss deltagm_alpha1f
xalpha1b x2p x2n x1n x1p vc vbp vbn vbnc sink1 vdd_stack vdd_reg vss deltagm_alpha1b
xalpha2f x2p x2n x3p x3n vc vbp vbn vbnc sink3 vdd_stack vdd_reg vss deltagm_alpha2f
xalpha2b x3p x3n x2n x2p vc vbp vbn vbnc sink2 vdd_stack vdd_reg vss deltagm_alpha2b
xalpha3f x3p x3n x4p x4n vc vbp vbn vbnc sink4 vdd_stack vdd_reg vss deltagm_alpha3f
xalpha3b x4p x4n x3n x3p vc vbp vbn vbnc sink3 vdd_stack vdd_reg vss deltagm_alpha3b
xalpha4f x4p x4n x5p x5n vc vbp vbn vbnc sink5 vdd_stack vdd_reg vss deltagm_alpha4f
xalpha4b x5p x5n x4n x4p vc vbp vbn vbnc sink4 vdd_stack vdd_reg vss deltagm_alpha4b
xalpha5f x5p x5n outp outn vc vbp vbn vbnc sink6 vdd_stack vdd_reg vss deltagm_alpha5f
xalpha5b outp outn x5n x5p vc vbp vbn vbnc sink5 vdd_stack vdd_reg vss deltagm_alpha5b

* damping on x6
xd outp outn outn outp vc vbp vbn vbnc sink6 vdd_stack vdd_reg vss deltagm_d

* inputs, inverted so that the output follows +H(s)
xb2 inp inn x2n x2p vc vbp vbn vbnc sink2 vdd_stack vdd_reg vss deltagm_b2
xb4 inp inn x4n x4p vc vbp vbn vbnc sink4 vdd_stack vdd_reg vss deltagm_b4

* node capacitors, sized with the gates that read each node
xcap1 x1p x1n sky130_fd_pr__cap_mim_m3_1 w={mim_x1} l={mim_x1}
xcap2 x2p x2n sky130_fd_pr__cap_mim_m3_1 w={mim_x2} l={mim_x2}
xcap3 x3p x3n sky130_fd_pr__cap_mim_m3_1 w={mim_x3} l={mim_x3}
xcap4 x4p x4n sky130_fd_pr__cap_mim_m3_1 w={mim_x4} l={mim_x4}
xcap5 x5p x5n sky130_fd_pr__cap_mim_m3_1 w={mim_x5} l={mim_x5}
xcap6 outp outn sky130_fd_pr__cap_mim_m3_1 w={mim_x6} l={mim_x6}

* common mode
xcmfb1 x1p x1n vcm cmfb1 vbcm vdd_cmfb vss cmfb
xcmfb2 x2p x2n vcm cmfb2 vbcm vdd_cmfb vss cmfb
xcmfb3 x3p x3n vcm cmfb3 vbcm vdd_cmfb vss cmfb
xcmfb4 x4p x4n vcm cmfb4 vbcm vdd_cmfb vss cmfb
xcmfb5 x5p x5n vcm cmfb5 vbcm vdd_cmfb vss cmfb
xcmfb6 outp outn vcm cmfb6 vbcm vdd_cmfb vss cmfb

* wire-load estimates, state nodes run across the cell array
cw1p x1p vss 20f
cw1n x1n vss 20f
cw2p x2p vss 30f
cw2n x2n vss 30f
cw3p x3p vss 30f
cw3n x3n vss 30f
cw4p x4p vss 30f
cw4n x4n vss 30f
cw5p x5p vss 30f
cw5n x5n vss 30f
cw6p outp vss 30f
cw6n outn vss 30f
cwvc vc vss 100f
.ends filter_core
