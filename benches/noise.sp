aalwaveletfilter input-referred noise on the 30 Hz range
.include benches/fixture.spice

* KLU gives wrong .noise results
.options sparse

vdd vdd 0 {vdd}
vrange range 0 dc 0
vsig sig 0 dc 0 ac 1
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
  reset
end
noise v(outp, outn) vsig lin 1 30 30
setplot noise1
let input_noise_30_uv = 1e6 * inoise_spectrum
echo "input_noise_30_uv = $&input_noise_30_uv"
.endc
.end
