aalwaveletfilter distortion at 30 Hz on the 30 Hz range
.include benches/fixture.spice

.param vin_pp=0.1 cm_offset=0
vdd vdd 0 {vdd}
vrange range 0 dc 0
vsig sig 0 sin(0 {vin_pp / 2} 30)
bsrcp srcp 0 v = v(vcm) + {cm_offset} + v(sig) / 2
bsrcn srcn 0 v = v(vcm) + {cm_offset} - v(sig) / 2

.control
* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
  reset
end
set fourgridsize=1024
* four periods, the last one analysed after the start-up transient; six read
* -89.76 dB at tt against -89.21 dB for four and took 40 % longer
tran 50u 133.33333m 0 50u
fourier 30 v(outp)-v(outn)
let thd_db = db(thd11 / 100)
echo "thd_db = $&thd_db"
.endc
.end
