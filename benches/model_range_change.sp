aalwaveletfilter changing range while a pulse train runs

* the 120 Hz range from 1.0 s to 2.0 s, with 10 us edges on the range pin
vdd vdd 0 {vdd}
vrsel rsel 0 pwl(0 0 1 0 1.00001 1 2 1 2.00001 0)
brange range 0 v = v(vdd) * v(rsel)
asig %vd([sig 0]) egm
.model egm filesource (file="egm_pulse_train.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rsig sig 0 1g
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(range)
tran 100u 3 0 100u
wrdata model_range_change.txt v(inp)-v(inn) v(outp)-v(outn) v(range)
.endc
.end
