aalwaveletfilter start-up from a supply ramp on each range
.include benches/fixture.spice

* one supply ramp on each range, range 1 (the 120 Hz range) first
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vrsel rsel 0 dc {range_sel}
brange range 0 v = v(vdd) * v(rsel)
vsig sig 0 dc 0
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
save v(vdd) v(xdut.xcore.vtune_sel) v(vcm) v(xdut.xcore.x1p) v(xdut.xcore.x1n)
+ v(xdut.xcore.x2p) v(xdut.xcore.x2n) v(xdut.xcore.x3p) v(xdut.xcore.x3n)
+ v(xdut.xcore.x4p) v(xdut.xcore.x4n) v(xdut.xcore.x5p) v(xdut.xcore.x5n) v(outp) v(outn)

* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
end

* final values from the operating point of each range, the state with the right
* centre frequency. VTUNE is taken from vdd, so that its 2 % is 0.5 mV on the
* 30 Hz range rather than 36 mV of a node voltage
* the range by its pin; the reset also picks the nodesets of that range
foreach r 1 0
  alterparam range_sel=$r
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
  if $r eq 1
    set final1 = $curplot
  else
    set final0 = $curplot
  end
end

set settle = 0
foreach run 1 0
  alterparam range_sel=$run
  reset
  if $run eq 1
    set first = $final1
  else
    set first = $final0
    * On this range ngspice's default trtol of 7 takes long steps that need
    * about 19 Newton iterations each, and read the settling 2.4 ms late
    * against a run at reltol 1e-4, trtol 1 and 10 us steps. With trtol 1 the
    * figure is within 0.3 ms of that run and costs about 40 % less. The 120 Hz
    * ramp keeps the default, where trtol 1 takes three times as long.
    option trtol=1
  end
  * every node starts at 0 V, as in an unpowered chip; from an operating point
  * ngspice would start at the supply's dc value, the powered state
  tran 50u 51m 0 50u uic
  let vt = v(vdd) - v(xdut.xcore.vtune_sel)
  let vcm = v(vcm)
  let cma = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n)) / 2
  let cmb = (v(xdut.xcore.x2p) + v(xdut.xcore.x2n)) / 2
  let cmc = (v(xdut.xcore.x3p) + v(xdut.xcore.x3n)) / 2
  let cmd = (v(xdut.xcore.x4p) + v(xdut.xcore.x4n)) / 2
  let cme = (v(xdut.xcore.x5p) + v(xdut.xcore.x5n)) / 2
  let cmf = (v(outp) + v(outn)) / 2

  * Count of signals outside 2 % of the range's final values, or of state
  * common modes more than 100 mV from vcm, and the last time any was, from
  * the start of the ramp. The 100 mV test still holds where an operating
  * point has itself latched with a state common mode away from vcm.
  let out = 0 * time
  foreach signal vt vcm cma cmb cmc cmd cme cmf
    let out = out + (abs($signal - {$first}.$signal) gt 0.02 * abs({$first}.$signal))
  end
  foreach signal cma cmb cmc cmd cme cmf
    let out = out + (abs($signal - vcm) gt 0.1)
  end
  let late = 1000 * vecmax(time * (out gt 0))
  echo "settle_up_ms_range$run = $&late"
  if late gt $settle
    set settle = "$&late"
  end
end
echo "settle_ms = $settle"
.endc
.end
