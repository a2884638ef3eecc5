Delta-gm cell: output resistance at 27 C and 70 C

.include cells/ladder_sizes.spice
.param vtune=0.025 vcstep=0
.include benches/cell_fixture.spice

* The default gmin of 1e-12 S across every junction would cap each output near 1e12 Ohm
.option gmin=1e-15

vip inp vcm 0
vin inn vcm 0

* largest and smallest cells, outputs held at vcm; 1 V ac on one output of each
xbig inp inn obp obn vc vbp vbn vbnc vcmfb vdd vdd 0 deltagm_d
vobp obp vcm dc 0 ac 1
vobn obn vcm 0
xsmall inp inn osp osn vc vbp vbn vbnc vcmfb vdd vdd 0 deltagm_alpha1f
vosp osp vcm dc 0 ac 1
vosn osn vcm 0

* sink gate from an ideal common-mode loop on the big cell, frozen for ac by a long RC
bcm vcmb 0 v = max(0.1, min(1.2, 0.4 + 1e9*(i(vobp) + i(vobn))))
rcm vcmb vcmfb 1meg
ccm vcmfb 0 1
.nodeset v(vcmb)=0.4

.control
* sources are altered rather than reset, because a reset restores the corner temperature
op
let supply = v(vdd)
set supply = "$&supply"
foreach temperature 27 70
  option temp=$temperature
  set worst = 1e6
  foreach mv 25 100
    let top = $supply - $mv/1000
    alter vtop dc = $&top
    ac lin 1 0.01 0.01
    let rbig = 1e-9/abs(i(vobp))
    let rsmall = 1e-9/abs(i(vosp))
    echo "rout_big_{$mv}mv_{$temperature}c_gohm = $&rbig"
    echo "rout_small_{$mv}mv_{$temperature}c_gohm = $&rsmall"
    let worst = min($worst, min(rbig, rsmall))
    set worst = "$&worst"
    op
    let sink_na = 1e9*(i(vobp) + i(vobn))
    echo "sink_error_big_{$mv}mv_{$temperature}c_na = $&sink_na"
  end
  echo "rout_gohm_{$temperature}c = $worst"
end
.endc
.end
