aalwaveletfilter stability: cmfb loops, VTUNE servo and drain regulation
.include cells/aalwaveletfilter.spice
.include benches/nodeset_core.spice

* KLU takes about a quarter off the run, most of which is the operating point
* that each ac analysis solves again. The deck has no .noise, which KLU breaks.
.options klu

* the core with each cmfb output apart from its sink line, so that a probe
* can sit in the break
.param ibias_step=0 vin_step=0 range_sel=0
vdd vdd 0 {vdd}
iref vdd ibias dc 10n pwl(0 10n 1m 10n 1.01m {10n + ibias_step})
rref vdd ibias 10g
vrange range 0 dc {range_sel * vdd}
vsig sig 0 dc 0 pwl(0 0 0.5m 0 0.6m {vin_step})
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2
rsrcp srcp inp 100k
rsrcn srcn inn 100k
cloadp outp 0 1p
cloadn outn 0 1p

xcore inp inn outp outn vcm ibias range cmfb1 cmfb2 cmfb3 cmfb4 cmfb5 cmfb6
+ sink1 sink2 sink3 sink4 sink5 sink6 vdd vdd vdd vdd vdd vdd 0 filter_core

* Tian probes: a voltage source in each break and a current into its sink side
vprobe1 sink1 cmfb1 dc 0 ac 0
vprobe2 sink2 cmfb2 dc 0 ac 0
vprobe3 sink3 cmfb3 dc 0 ac 0
vprobe4 sink4 cmfb4 dc 0 ac 0
vprobe5 sink5 cmfb5 dc 0 ac 0
vprobe6 sink6 cmfb6 dc 0 ac 0
iprobe1 0 sink1 dc 0 ac 0
iprobe2 0 sink2 dc 0 ac 0
iprobe3 0 sink3 dc 0 ac 0
iprobe4 0 sink4 dc 0 ac 0
iprobe5 0 sink5 dc 0 ac 0
iprobe6 0 sink6 dc 0 ac 0

.control
* guesses for the run's temperature, taken up by the reset before each analysis
if $temp ne 27
  alterparam guess_temp = $temp
end
save v(cmfb1) v(cmfb2) v(cmfb3) v(cmfb4) v(cmfb5) v(cmfb6)
+ v(sink1) v(sink2) v(sink3) v(sink4) v(sink5) v(sink6)
+ i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6)
+ v(vdd) v(xcore.vtune_sel) v(xcore.xb2.p) v(xcore.xb2.n) v(xcore.xb4.p) v(xcore.xb4.n) v(xcore.vc)

* cmfb loops, phase margin at the last unity crossing of the loop gain
set cmfb_worst = 360
set cmfb_lag_worst = 1000
* the range by its pin; the reset also picks the nodesets of that range
foreach r 0 1
  alterparam range_sel=$r
  reset
  foreach k 1 2 3 4 5 6
    alter vprobe$k acmag = 1
    ac dec 20 0.1 1meg
    set vplot = $curplot
    alter vprobe$k acmag = 0
    alter iprobe$k acmag = 1
    ac dec 20 0.1 1meg
    alter iprobe$k acmag = 0
    let tv = -{$vplot}.v(cmfb$k) / {$vplot}.v(sink$k)
    let ti = i(vprobe$k) / (1 - i(vprobe$k))
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac crossing when loop_db=0 fall=last
    meas ac phase find loop_deg at=crossing
    let margin = 180 + phase - 360 * floor((phase + 180) / 360 + 0.5)
    echo "cmfb_pm_node{$k}_range{$r} = $&margin"
    if margin lt $cmfb_worst
      set cmfb_worst = "$&margin"
    end

    * The neighbours' coupling makes some loops lag by 180 degrees below
    * crossover, where their gain must stay above 0 dB. The lowest gain
    * there is printed, because the phase margin does not show it.
    let lag = 180 + loop_deg - 360 * floor((loop_deg + 180) / 360 + 0.5)
    let lagging = (real(frequency) lt crossing) * (lag le 0)
    if vecmax(lagging) gt 0
      let lag_gain = vecmin(loop_db + 1000 * (1 - lagging))
      echo "cmfb_gain_at_180_node{$k}_range{$r}_db = $&lag_gain"
      if lag_gain lt $cmfb_lag_worst
        set cmfb_lag_worst = "$&lag_gain"
      end
    end
  end
end
echo "cmfb_pm_deg = $cmfb_worst"
if $cmfb_lag_worst lt 1000
  echo "cmfb_lowest_gain_at_180_db = $cmfb_lag_worst"
end

* VTUNE servo: a 10 % step of ibias at 1 ms on each range. VTUNE is meant not to
* follow ibias, so its excursion past the final value is read in % of that value.
* VTUNE moves over milliseconds, and 50 us steps read the same excursion as
* 20 us steps within 0.01 % at tt and ss_cold, in less than half the time.
set servo_worst = 0
alterparam ibias_step=1n
foreach r 0 1
  alterparam range_sel=$r
  reset
  tran 50u 26m 0 50u
  let vt = v(vdd) - v(xcore.vtune_sel)
  meas tran vt_before avg vt from=0 to=1m
  meas tran vt_final avg vt from=24m to=26m
  meas tran vt_high max vt from=1m to=26m
  meas tran vt_low min vt from=1m to=26m
  if vt_before lt vt_final
    let excursion = 100 * (vt_high - vt_final) / vt_final
  else
    let excursion = 100 * (vt_final - vt_low) / vt_final
  end
  echo "servo_ibias_step_pct_range$r = $&excursion"
  if excursion gt $servo_worst
    set servo_worst = "$&excursion"
  end
end
alterparam ibias_step=0

echo "servo_overshoot_pct = $servo_worst"

* drain regulation: a 20 mV input step with 100 us edges at 0.5 ms on each
* range. The transient starts from the operating point, which is a settled
* state of the servo and vc, and the deck prints how far VTUNE and vc move
* before the step. The figure is read on each drain of cells b2 and b4
* against vc, so that a move of vc, which every drain follows through its M2,
* does not count. It is the largest swing of drain minus vc past its final
* value after the main excursion, in % of that excursion. After any input
* step this return lobe is there by construction, because the loop has two
* integrating nodes, so the figure is not a measure of damping (bench cell_pm
* gives the phase margin). At tt the drains are back within 0.5 uV of their
* final value 1 ms after the step, so the run ends at 2.5 ms.
set regulation_worst = 0
alterparam vin_step=0.02
foreach r 0 1
  alterparam range_sel=$r
  reset
  tran 5u 2.5m 0 5u
  let before = time lt 0.5m
  let vt = v(vdd) - v(xcore.vtune_sel)
  let vt_drift = 1e6 * vecmax(abs(vt - vt[0]) * before)
  let vc_drift = 1e6 * vecmax(abs(v(xcore.vc) - v(xcore.vc)[0]) * before)
  echo "regulation_vtune_drift_range{$r}_uv = $&vt_drift"
  echo "regulation_vc_drift_range{$r}_uv = $&vc_drift"
  foreach cell b2 b4
    foreach side p n
      let drain = v(xcore.x{$cell}.{$side}) - v(xcore.vc)
      meas tran drain_final avg drain from=2.3m to=2.5m
      let deviation = drain - drain_final
      let size = abs(deviation) * (time ge 0.5m)
      let peak = vecmax(size)
      let at_peak = size ge 0.999 * peak
      let peak_time = vecmax(time * at_peak)
      let peak_value = mean(deviation * at_peak) / mean(at_peak)
      let after = time gt peak_time
      if peak_value lt 0
        let overshoot = 100 * vecmax(deviation * after) / peak
      else
        let overshoot = 100 * vecmax(-1 * deviation * after) / peak
      end
      echo "regulation_overshoot_range{$r}_{$cell}{$side} = $&overshoot"
      if overshoot gt $regulation_worst
        set regulation_worst = "$&overshoot"
      end
    end
  end
end
echo "regulation_overshoot_pct = $regulation_worst"
.endc
.end
