aalwaveletfilter response to an electrogram-like pulse train, both ranges

* tests/cases/egm_pulse_train.txt, copied beside the deck: time (s) and differential input (V)
vdd vdd 0 {vdd}
vrange range 0 dc {range_sel * vdd}
asig %vd([sig 0]) egm
.model egm filesource (file="egm_pulse_train.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rsig sig 0 1g
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 250u 10 0 250u
wrdata model_pulses_30.txt v(inp)-v(inn) v(outp)-v(outn)

alterparam range_sel = 1
reset
tran 100u 10 0 100u
wrdata model_pulses_120.txt v(inp)-v(inn) v(outp)-v(outn)
.endc
.end
