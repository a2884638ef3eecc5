Delta-gm cell: transconductance against VDS and temperature, effective delta

.include cells/ladder_sizes.spice
.param wbig={wa_d} wsmall={wa_alpha1f} length={l_strings}
.param vtune=0.025 vcstep=0
.include benches/cell_fixture.spice

* input, 1 V differential ac
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5

* largest and smallest cells, outputs held at vcm
xbig inp inn obp obn vc vbp vbn vbnc vcmfb vdd vdd 0 deltagm_d
vbigp obp vcm 0
vbign obn vcm 0
xsmall inp inn osp osn vc vbp vbn vbnc vcmfb vdd vdd 0 deltagm_alpha1f
vsmallp osp vcm 0
vsmalln osn vcm 0
vcmfb vcmfb 0 0.3

* lone strings with ideal drains: the two cell widths and a low-delta pair in one bin
vdrain drain 0 {vdd-vtune}
vgate gate vcm dc 0 ac 1
vsbig sbig drain 0
vssmall ssmall drain 0
vswide swide drain 0
xsbig1 sbig1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wbig} l={length/8} ad={0.29*wbig} as={0.29*wbig} pd={2*(wbig+0.29)} ps={2*(wbig+0.29)}
xsbig2 sbig2 gate sbig1 vdd sky130_fd_pr__pfet_01v8_lvt w={wbig} l={length/8} ad={0.29*wbig} as={0.29*wbig} pd={2*(wbig+0.29)} ps={2*(wbig+0.29)}
xsbig3 sbig3 gate sbig2 vdd sky130_fd_pr__pfet_01v8_lvt w={wbig} l={length/8} ad={0.29*wbig} as={0.29*wbig} pd={2*(wbig+0.29)} ps={2*(wbig+0.29)}
xsbig4 sbig4 gate sbig3 vdd sky130_fd_pr__pfet_01v8_lvt w={wbig} l={length/8} ad={0.29*wbig} as={0.29*wbig} pd={2*(wbig+0.29)} ps={2*(wbig+0.29)}
xsbig5 sbig5 gate sbig4 vdd sky130_fd_pr__pfet_01v8_lvt w={wbig} l={length/8} ad={0.29*wbig} as={0.29*wbig} pd={2*(wbig+0.29)} ps={2*(wbig+0.29)}
xsbig6 sbig6 gate sbig5 vdd sky130_fd_pr__pfet_01v8_lvt w={wbig} l={length/8} ad={0.29*wbig} as={0.29*wbig} pd={2*(wbig+0.29)} ps={2*(wbig+0.29)}
xsbig7 sbig7 gate sbig6 vdd sky130_fd_pr__pfet_01v8_lvt w={wbig} l={length/8} ad={0.29*wbig} as={0.29*wbig} pd={2*(wbig+0.29)} ps={2*(wbig+0.29)}
xsbig8 sbig gate sbig7 vdd sky130_fd_pr__pfet_01v8_lvt w={wbig} l={length/8} ad={0.29*wbig} as={0.29*wbig} pd={2*(wbig+0.29)} ps={2*(wbig+0.29)}
xssmall1 ssmall1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsmall} l={length/8} ad={0.29*wsmall} as={0.29*wsmall} pd={2*(wsmall+0.29)} ps={2*(wsmall+0.29)}
xssmall2 ssmall2 gate ssmall1 vdd sky130_fd_pr__pfet_01v8_lvt w={wsmall} l={length/8} ad={0.29*wsmall} as={0.29*wsmall} pd={2*(wsmall+0.29)} ps={2*(wsmall+0.29)}
xssmall3 ssmall3 gate ssmall2 vdd sky130_fd_pr__pfet_01v8_lvt w={wsmall} l={length/8} ad={0.29*wsmall} as={0.29*wsmall} pd={2*(wsmall+0.29)} ps={2*(wsmall+0.29)}
xssmall4 ssmall4 gate ssmall3 vdd sky130_fd_pr__pfet_01v8_lvt w={wsmall} l={length/8} ad={0.29*wsmall} as={0.29*wsmall} pd={2*(wsmall+0.29)} ps={2*(wsmall+0.29)}
xssmall5 ssmall5 gate ssmall4 vdd sky130_fd_pr__pfet_01v8_lvt w={wsmall} l={length/8} ad={0.29*wsmall} as={0.29*wsmall} pd={2*(wsmall+0.29)} ps={2*(wsmall+0.29)}
xssmall6 ssmall6 gate ssmall5 vdd sky130_fd_pr__pfet_01v8_lvt w={wsmall} l={length/8} ad={0.29*wsmall} as={0.29*wsmall} pd={2*(wsmall+0.29)} ps={2*(wsmall+0.29)}
xssmall7 ssmall7 gate ssmall6 vdd sky130_fd_pr__pfet_01v8_lvt w={wsmall} l={length/8} ad={0.29*wsmall} as={0.29*wsmall} pd={2*(wsmall+0.29)} ps={2*(wsmall+0.29)}
xssmall8 ssmall gate ssmall7 vdd sky130_fd_pr__pfet_01v8_lvt w={wsmall} l={length/8} ad={0.29*wsmall} as={0.29*wsmall} pd={2*(wsmall+0.29)} ps={2*(wsmall+0.29)}
xswide1 swide1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l={length/8} ad=0.157 as=0.157 pd=1.66 ps=1.66
xswide2 swide2 gate swide1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l={length/8} ad=0.157 as=0.157 pd=1.66 ps=1.66
xswide3 swide3 gate swide2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l={length/8} ad=0.157 as=0.157 pd=1.66 ps=1.66
xswide4 swide4 gate swide3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l={length/8} ad=0.157 as=0.157 pd=1.66 ps=1.66
xswide5 swide5 gate swide4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l={length/8} ad=0.157 as=0.157 pd=1.66 ps=1.66
xswide6 swide6 gate swide5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l={length/8} ad=0.157 as=0.157 pd=1.66 ps=1.66
xswide7 swide7 gate swide6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l={length/8} ad=0.157 as=0.157 pd=1.66 ps=1.66
xswide8 swide gate swide7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l={length/8} ad=0.157 as=0.157 pd=1.66 ps=1.66

.control
* sources are altered rather than reset, because a reset restores the corner temperature
op
let supply = v(vdd)
set supply = "$&supply"
foreach temperature 0 27 70
  option temp=$temperature
  foreach mv 10 25 50 75 100 120
    let top = $supply - $mv/1000
    alter vtop dc = $&top
    alter vdrain dc = $&top
    ac dec 10 1 1k
    let lone_big = -real(i(vsbig)[0])
    let lone_small = -real(i(vssmall)[0])
    let lone_wide = -real(i(vswide)[0])
    let delta_pair = 2*lone_small/lone_wide - 1
    echo "delta_pair_0p42_0p54_{$mv}mv_{$temperature}c = $&delta_pair"
    let phase_lone = 180/pi*cph(-i(vsbig))
    meas ac lone_30 find phase_lone at=30
    meas ac lone_120 find phase_lone at=120
    echo "phase_lone_30hz_{$mv}mv_{$temperature}c_deg = $&lone_30"
    echo "phase_lone_120hz_{$mv}mv_{$temperature}c_deg = $&lone_120"
    foreach cell big small
      let g = (i(v{$cell}p) - i(v{$cell}n))/2
      let g_na = 1e9*real(g[0])
      let delta = 2*real(g[0])/lone_{$cell}
      let phase = 180/pi*cph(g)
      meas ac phase_30 find phase at=30
      meas ac phase_120 find phase at=120
      echo "g_{$cell}_{$mv}mv_{$temperature}c_na_per_v = $&g_na"
      echo "delta_{$cell}_{$mv}mv_{$temperature}c = $&delta"
      echo "phase_{$cell}_30hz_{$mv}mv_{$temperature}c_deg = $&phase_30"
      echo "phase_{$cell}_120hz_{$mv}mv_{$temperature}c_deg = $&phase_120"
    end
    if $mv = 25
      let g25 = real(i(vbigp)[0] - i(vbign)[0])
      set g25 = "$&g25"
    end
    if $mv = 100
      let ratio = real(i(vbigp)[0] - i(vbign)[0])/$g25
      echo "ratio_big_100_25_{$temperature}c = $&ratio"
    end
  end
  op
  let vgo_estimate = v(vdd) - v(vcm)
  echo "vsg_vcm_{$temperature}c_v = $&vgo_estimate"
end
.endc
.end
