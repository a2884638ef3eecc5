Delta-gm cell: output resistance at 27 C and 70 C

.param vtune=0.025 ireg=0.4n vcstep=0

* The default gmin of 1e-12 S across every junction would cap each output near 1e12 Ohm
.option gmin=1e-15

* supply and common mode
vdd vdd 0 {vdd}
xv1 v1 vcmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv2 v2 vcmd v1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv3 v3 vcmd v2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv4 v4 vcmd v3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv5 v5 vcmd v4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv6 v6 vcmd v5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv7 vcmd vcmd v6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivcm vcmd 0 10n
ecm vcm 0 vcmd 0 1

* vc from a replica half-cell whose drain sits at vdd - vtune, closed by an ideal amplifier
vtop top 0 {vdd-vtune}
xr2 mr vc top vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr3 mr mr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr6 qr mr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr7 gr vbnc qr 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr51 sr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr52 gr vbp sr vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
vref vdd ref 1.0
bvc vcb 0 v = max(0.2, min(v(vdd) - 0.2, v(ref) + 100*(v(ref) - v(gr))))
.nodeset v(vcb)={vdd-vtune-0.75} v(gr)={vdd-1.0}
* held by a long RC so that the replica loop is frozen in ac and transient runs
rvc vcb vcf 1meg
cvc vcf 0 1
vcs vc vcf dc 0 pwl(0 0 4m 0 4.01m {vcstep})

* vbp from a diode copy of the current-source unit
xb1 b1 vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb2 vbpr vbpr b1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibp vbpr 0 {ireg}
evbp vbp 0 vbpr 0 1

vbnc vbnc 0 0.7

vip inp vcm 0
vin inn vcm 0

* largest and smallest cells, outputs held at vcm; 1 V ac on one output of each
xbig inp inn obp obn vc vbp vbnc vcmfb vdd 0 deltagm wa=1.95 wc=1.01 l=140
vobp obp vcm dc 0 ac 1
vobn obn vcm 0
xsmall inp inn osp osn vc vbp vbnc vcmfb vdd 0 deltagm wa=0.5 wc=0.42 l=140
vosp osp vcm dc 0 ac 1
vosn osn vcm 0

* sink gate from an ideal common-mode loop on the big cell, frozen for ac by a long RC
bcm vcmb 0 v = max(0.1, min(1.2, 0.45 + 1e10*(i(vobp) + i(vobn))))
rcm vcmb vcmfb 1meg
ccm vcmfb 0 1
.nodeset v(vcmb)=0.45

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
