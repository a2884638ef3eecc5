Delta-gm cell: transconductance against VDS and temperature, effective delta

.include cells/ladder_sizes.spice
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

* lone C strings of the two cells with ideal drains
vdrain drain 0 {vdd-vtune}
vgate gate vcm dc 0 ac 1
vsbig sbig drain 0
vssmall ssmall drain 0
xsbig sbig gate vdd string_d
xssmall ssmall gate vdd string_alpha1f

* parallel strings of each cell, for its effective delta
vstrings_big count_big 0 {parallel_d}
vstrings_small count_small 0 {parallel_alpha1f}

.control
* sources are altered rather than reset, because a reset restores the corner temperature
op
let supply = v(vdd)
set supply = "$&supply"
let strings = v(count_big)
set strings_big = "$&strings"
let strings = v(count_small)
set strings_small = "$&strings"
* the const plot's vectors are read from every later plot
setplot const
let strings_big = $strings_big
let strings_small = $strings_small
foreach temperature 0 27 70
  option temp=$temperature
  foreach mv 10 25 50 75 100 120
    let top = $supply - $mv/1000
    alter vtop dc = $&top
    alter vdrain dc = $&top
    ac dec 10 1 1k
    let lone_big = -real(i(vsbig)[0])
    let lone_small = -real(i(vssmall)[0])
    let phase_lone = 180/pi*cph(-i(vsbig))
    meas ac lone_30 find phase_lone at=30
    meas ac lone_120 find phase_lone at=120
    echo "phase_lone_30hz_{$mv}mv_{$temperature}c_deg = $&lone_30"
    echo "phase_lone_120hz_{$mv}mv_{$temperature}c_deg = $&lone_120"
    foreach cell big small
      let g = (i(v{$cell}p) - i(v{$cell}n))/2
      let g_na = 1e9*real(g[0])
      let delta = 2*real(g[0])/(strings_{$cell}*lone_{$cell})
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
