aalwaveletfilter response on both ranges
.include benches/fixture.spice

* KLU factorises each ac point of the whole filter in about half the time
.options klu

.param cm_offset=0
vdd vdd 0 {vdd}
vrange range 0 dc {range_sel * vdd}
vsig sig 0 dc 0 ac 1
bsrcp srcp 0 v = v(vcm) + {cm_offset} + v(sig) / 2
bsrcn srcn 0 v = v(vcm) + {cm_offset} - v(sig) / 2

.control
* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
  reset
end
save v(outp) v(outn)

* centre frequency where the gain peaks
ac dec 50 2 1k
let gain = abs(v(outp) - v(outn))
let slope = deriv(gain)
meas ac fc_30_hz when slope=0 fall=1
wrdata response_30.txt gain
meas ac peak_30 max gain
let gain_db = db(peak_30)
echo "gain_30_db = $&gain_db"
set fc30 = "$&fc_30_hz"

* the 120 Hz range by its pin; the reset also picks the nodesets of that range
alterparam range_sel=1
reset
ac dec 50 2 1k
let gain = abs(v(outp) - v(outn))
let slope = deriv(gain)
meas ac fc_120_hz when slope=0 fall=1
wrdata response_120.txt gain
meas ac peak_120 max gain
let gain_db = db(peak_120)
echo "gain_120_db = $&gain_db"
let ratio = fc_120_hz / $fc30
echo "fc_ratio = $&ratio"
.endc
.end
