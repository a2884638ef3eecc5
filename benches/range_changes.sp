aalwaveletfilter range changes while running: 30 Hz to 120 Hz range and back
.include benches/fixture.spice

vdd vdd 0 {vdd}
vrsel rsel 0 dc {range_sel} pwl(0 0 1 0)
brange range 0 v = v(vdd) * v(rsel)
vsig sig 0 dc 0
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
  reset
end
save v(vdd) v(xdut.xcore.vtune_sel) v(vcm) v(xdut.xcore.x1p) v(xdut.xcore.x1n)
+ v(xdut.xcore.x2p) v(xdut.xcore.x2n) v(xdut.xcore.x3p) v(xdut.xcore.x3n)
+ v(xdut.xcore.x4p) v(xdut.xcore.x4n) v(xdut.xcore.x5p) v(xdut.xcore.x5n) v(outp) v(outn)

* final values of the 120 Hz range from its operating point; the reset picks
* that range's nodesets
alterparam range_sel=1
reset
op
let vt = v(vdd) - v(xdut.xcore.vtune_sel)
let vcm = v(vcm)
let cma = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n)) / 2
let cmb = (v(xdut.xcore.x2p) + v(xdut.xcore.x2n)) / 2
let cmc = (v(xdut.xcore.x3p) + v(xdut.xcore.x3n)) / 2
let cmd = (v(xdut.xcore.x4p) + v(xdut.xcore.x4n)) / 2
let cme = (v(xdut.xcore.x5p) + v(xdut.xcore.x5n)) / 2
let cmf = (v(outp) + v(outn)) / 2
set final1 = $curplot

* Range 1 at 1 ms and range 0 again one window later, each watched for as
* long as the start-up bench watches a ramp. The transient starts
* from the operating point of range 0, so its first point holds that range's
* final values.
set window = 60m
let change_down = 1m + $window
let edge_down = change_down + 10u
let stop = change_down + $window
alterparam range_sel=0
reset
alter @vrsel[pwl] = [ 0 0 1m 0 1.01m 1 $&change_down 1 $&edge_down 0 ]
tran 50u $&stop 0 50u
let vt = v(vdd) - v(xdut.xcore.vtune_sel)
let vcm = v(vcm)
let cma = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n)) / 2
let cmb = (v(xdut.xcore.x2p) + v(xdut.xcore.x2n)) / 2
let cmc = (v(xdut.xcore.x3p) + v(xdut.xcore.x3n)) / 2
let cmd = (v(xdut.xcore.x4p) + v(xdut.xcore.x4n)) / 2
let cme = (v(xdut.xcore.x5p) + v(xdut.xcore.x5n)) / 2
let cmf = (v(outp) + v(outn)) / 2
let change_up = 1m
let change_down = 1m + $window

* Same rule as the start-up bench: outside 2 % of the range's final values,
* or a state common mode more than 100 mV from vcm, counts as unsettled.
let out_up = 0 * time
let out_down = 0 * time
foreach signal vt vcm cma cmb cmc cmd cme cmf
  let out_up = out_up + (abs($signal - {$final1}.$signal) gt 0.02 * abs({$final1}.$signal))
  let out_down = out_down + (abs($signal - $signal[0]) gt 0.02 * abs($signal[0]))
end
foreach signal cma cmb cmc cmd cme cmf
  let far = abs($signal - vcm) gt 0.1
  let out_up = out_up + far
  let out_down = out_down + far
end
let window_up = (time ge change_up) * (time lt change_down)
let window_down = time ge change_down
let settle_up = 1000 * (vecmax(time * window_up * (out_up gt 0)) - change_up)
let settle_down = 1000 * (vecmax(time * window_down * (out_down gt 0)) - change_down)
if settle_up lt 0
  let settle_up = 0
end
if settle_down lt 0
  let settle_down = 0
end
echo "settle_up_ms = $&settle_up"
echo "settle_down_ms = $&settle_down"
if settle_up gt settle_down
  echo "settle_ms = $&settle_up"
else
  echo "settle_ms = $&settle_down"
end
.endc
.end
