Delta-gm cell: drain regulation, loop step response and M4 headroom in the smallest cell

.include cells/ladder_sizes.spice
.param vtune=0.025 vstep=0 vcstep=0 vcmshift=0 vcmfb0=0.4
.include benches/cell_fixture.spice

* input: differential step through 100 kOhm per side, 100 us edges to keep gate-drain feedthrough small
vip ipx vcm dc {vcmshift} pwl(0 {vcmshift} 1m {vcmshift} 1.1m {vcmshift+vstep/2})
vin inx vcm dc {vcmshift} pwl(0 {vcmshift} 1m {vcmshift} 1.1m {vcmshift-vstep/2})
rip inp ipx 100k
rin inn inx 100k

* largest cell, its regulation sources apart so that their current can be read
xbig inp inn obp obn vc vbp vbn vbnc vcmfb vdd vddr_big 0 deltagm_d
vddr_big vdd vddr_big 0
vbigp obp vcm 0
vbign obn vcm 0

* smallest cell
xsmall inp inn osp osn vc vbp vbn vbnc vcmfb vdd vdd 0 deltagm_alpha1f
vsmallp osp vcm 0
vsmalln osn vcm 0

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
let current = 1e9*i(vddr_big)/2
echo "second_stage_na_per_side = $&current"

* M4 current of the smallest cell with the sinks off, input common mode 50 mV up and down
alterparam vcmfb0=0
alterparam vcmshift=0.05
reset
op
let current = 1e9*i(vsmallp)
echo "m4_small_cm_plus50_na = $&current"
let err = 1000*(v(xsmall.p) - v(vdd) + 0.025)
echo "drain_error_small_cm_plus50_mv = $&err"
alterparam vcmshift=-0.05
reset
op
let current = 1e9*i(vsmallp)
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
* The end of the dip is found with vectors, because a level passed to meas as
* text keeps six digits and loses a 100 uV dip on a 1.5 V drain (ss_cold)
alterparam vstep=0.02
alterparam vcstep=-0.001
foreach vds 100 25
  alterparam vtune={$vds}m
  reset
  tran 1u 7m
  let worst_ringing = 0
  let worst_overshoot = 0
  foreach node xbig.p xsmall.p
    meas tran final find v($node) at=3.9m
    meas tran low min v($node) from=1m to=3.9m
    let near_low = (time ge 1m) * (v($node) le low + 0.05*(final - low))
    let lowtime = vecmin(time + 1 - near_low)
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
  echo "input_step_ringing_{$vds}mv_pct = $&worst_ringing"
  echo "regulation_overshoot_{$vds}mv_pct = $&worst_overshoot"
end
.endc
.end
