Delta-gm cell: drain regulation, loop step response and M4 headroom in the smallest cell

.param vtune=0.025 ireg=0.4n vstep=0 vcstep=0 vcmshift=0 vcmfb0=0.4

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

* input: differential step through 100 kOhm per side, 100 us edges to keep gate-drain feedthrough small
vip ipx vcm dc {vcmshift} pwl(0 {vcmshift} 1m {vcmshift} 1.1m {vcmshift+vstep/2})
vin inx vcm dc {vcmshift} pwl(0 {vcmshift} 1m {vcmshift} 1.1m {vcmshift-vstep/2})
rip inp ipx 100k
rin inn inx 100k

* largest cell
xbig inp inn obp obn vc vbp vbnc vcmfb vdd 0 deltagm wa=1.95 wc=1.01 l=140
vobp obp vcm 0
vobn obn vcm 0

* smallest cell
xsmall inp inn osp osn vc vbp vbnc vcmfb vdd 0 deltagm wa=0.5 wc=0.42 l=140
vosp osp vcm 0
vosn osn vcm 0

vcmfb vcmfb 0 {vcmfb0}

.control

* drain error on the 30 Hz range
op
let target = v(vdd) - 0.025
let err = 1000*(v(xbig.p) - target)
echo "drain_error_big_25mv_mv = $&err"
let err = 1000*(v(xbig.n) - target)
echo "drain_error_big_n_25mv_mv = $&err"
let err = 1000*(v(xsmall.p) - target)
echo "drain_error_small_25mv_mv = $&err"
let err = 1000*(v(xsmall.n) - target)
echo "drain_error_small_n_25mv_mv = $&err"

* M4 current of the smallest cell with the sinks off, input common mode 50 mV up and down
alterparam vcmfb0=0
alterparam vcmshift=0.05
reset
op
let current = 1e9*i(vosp)
echo "m4_small_cm_plus50_na = $&current"
let err = 1000*(v(xsmall.p) - v(vdd) + 0.025)
echo "drain_error_small_cm_plus50_mv = $&err"
alterparam vcmshift=-0.05
reset
op
let current = 1e9*i(vosp)
echo "m4_small_cm_minus50_na = $&current"
let err = 1000*(v(xsmall.p) - v(vdd) + 0.025)
echo "drain_error_small_cm_minus50_mv = $&err"
alterparam vcmshift=0
alterparam vcmfb0=0.4

* drain error on the 120 Hz range
alterparam vtune=0.1
reset
op
let err = 1000*(v(xbig.p) - v(vdd) + 0.1)
echo "drain_error_big_100mv_mv = $&err"
let err = 1000*(v(xsmall.p) - v(vdd) + 0.1)
echo "drain_error_small_100mv_mv = $&err"

* steps: 20 mV differential input at 1 ms, then vc down 1 mV at 4 ms
* The input step pulls each p drain down. Ringing is its rise past the final value
* after the dip, over the dip; overshoot is taken from the vc step the same way.
alterparam vstep=0.02
alterparam vcstep=-0.001
reset
tran 1u 7m
let worst_ringing = 0
let worst_overshoot = 0
foreach node xbig.p xsmall.p
  meas tran final find v($node) at=3.9m
  meas tran low min v($node) from=1m to=3.9m
  let level = low + 0.05*(final - low)
  meas tran lowtime when v($node)=$&level fall=1 from=1m
  meas tran high max v($node) from=lowtime to=3.9m
  let ringing = 100*(high - final)/(final - low)
  meas tran before find v($node) at=3.99m
  meas tran after find v($node) at=6.9m
  meas tran dip min v($node) from=4m to=6.9m
  let overshoot = 100*(after - dip)/(before - after)
  if ringing > worst_ringing
    let worst_ringing = ringing
  end
  if overshoot > worst_overshoot
    let worst_overshoot = overshoot
  end
end
echo "input_step_ringing_100mv_pct = $&worst_ringing"
echo "regulation_overshoot_100mv_pct = $&worst_overshoot"

alterparam vtune=0.025
reset
tran 1u 7m
let worst_ringing = 0
let worst_overshoot = 0
foreach node xbig.p xsmall.p
  meas tran final find v($node) at=3.9m
  meas tran low min v($node) from=1m to=3.9m
  let level = low + 0.05*(final - low)
  meas tran lowtime when v($node)=$&level fall=1 from=1m
  meas tran high max v($node) from=lowtime to=3.9m
  let ringing = 100*(high - final)/(final - low)
  meas tran before find v($node) at=3.99m
  meas tran after find v($node) at=6.9m
  meas tran dip min v($node) from=4m to=6.9m
  let overshoot = 100*(after - dip)/(before - after)
  if ringing > worst_ringing
    let worst_ringing = ringing
  end
  if overshoot > worst_overshoot
    let worst_overshoot = overshoot
  end
end
echo "input_step_ringing_25mv_pct = $&worst_ringing"
echo "regulation_overshoot_25mv_pct = $&worst_overshoot"
.endc
.end
