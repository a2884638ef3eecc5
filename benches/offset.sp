aalwaveletfilter output offset and centre frequencies of one mismatch sample
.include benches/fixture.spice

* KLU factorises each ac point of the whole filter in about half the time
.options klu

vdd vdd 0 {vdd}
vrange range 0 dc {range_sel * vdd}
vsig sig 0 dc 0 ac 1
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
  reset
end
save v(outp) v(outn)

op
let offset_mv = 1000 * (v(outp) - v(outn))
echo "out_offset_30_mv = $&offset_mv"
* a decade around each range's peak, since every ac point costs a full
* factorisation of the whole filter
ac dec 40 10 100
let gain = abs(v(outp) - v(outn))
let slope = deriv(gain)
meas ac fc_30_hz when slope=0 fall=1

* the 120 Hz range by its pin; the reset also picks the nodesets of that range
alterparam range_sel=1
reset
op
let offset_mv = 1000 * (v(outp) - v(outn))
echo "out_offset_120_mv = $&offset_mv"
ac dec 40 40 400
let gain = abs(v(outp) - v(outn))
let slope = deriv(gain)
meas ac fc_120_hz when slope=0 fall=1
.endc
.end
