aalwaveletfilter impulse response on both ranges
.include benches/fixture.spice

* a short input pulse stands in for the impulse; the fit replays its exact shape
.param cm_offset=0 pulse_at=5m pulse_width=1m pulse_amplitude=0.1
vdd vdd 0 {vdd}
vrange range 0 dc {range_sel * vdd}
vsig sig 0 pwl(0 0 {pulse_at} 0 {pulse_at + 10u} {pulse_amplitude}
+ {pulse_at + 10u + pulse_width} {pulse_amplitude} {pulse_at + 20u + pulse_width} 0)
bsrcp srcp 0 v = v(vcm) + {cm_offset} + v(sig) / 2
bsrcn srcn 0 v = v(vcm) + {cm_offset} - v(sig) / 2

.control
* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
  reset
end
save v(inp) v(inn) v(outp) v(outn)
tran 100u 125m 0 100u
wrdata impulse_30.txt v(inp)-v(inn) v(outp)-v(outn)

* the 120 Hz range by its pin and a pulse four times shorter
alterparam range_sel=1
alterparam pulse_at=1.25m
alterparam pulse_width=0.25m
reset
tran 25u 32m 0 25u
wrdata impulse_120.txt v(inp)-v(inn) v(outp)-v(outn)
.endc
.end
