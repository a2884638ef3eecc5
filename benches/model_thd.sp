aalwaveletfilter distortion against amplitude, both ranges

.param vin_pp=0.1 tone=30
vdd vdd 0 {vdd}
vrange range 0 dc {range_sel * vdd}
vsig sig 0 sin(0 {vin_pp / 2} {tone})
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

* The model is smooth and small, so tight tolerances cost little. At the
* defaults the truncation error alone reads about -70 dB.
.options reltol=1e-6

.control
set num_threads=1
set amplitudes = ( 0.02 0.05 0.1 0.15 0.2 0.3 )

* ten periods of each tone, 2000 points a period, the last two analysed on that grid
foreach amplitude $amplitudes
  alterparam vin_pp = $amplitude
  reset
  tran 16.66667u 333.3333m 0 16.66667u
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  wrdata model_thd_30_{$amplitude}.txt out
end

alterparam range_sel = 1
alterparam tone = 120
foreach amplitude $amplitudes
  alterparam vin_pp = $amplitude
  reset
  tran 4.166667u 83.33333m 0 4.166667u
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  wrdata model_thd_120_{$amplitude}.txt out
end
.endc
.end
