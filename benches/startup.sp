aalwaveletfilter start-up from a supply ramp, then range changes both ways
.include benches/fixture.spice

* run one powers up on range 1 (the 120 Hz range), changes range at 60 ms and
* back at 120 ms; run two powers up on range 0 and stops at 60 ms
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vrsel rsel 0 dc 1 pwl(0 1 60m 1 60.01m 0 120m 0 120.01m 1)
brange range 0 v = v(vdd) * v(rsel)
vsig sig 0 dc 0
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
* final values from the operating point of each range, the state with the right
* centre frequency. VTUNE is taken from vdd, so that its 2 % is 0.5 mV on the
* 30 Hz range rather than 36 mV of a node voltage
foreach r 1 0
  alter vrsel dc = $r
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
  if $run eq 1
    set first = $final1
    set second = $final0
    tran 50u 180m 0 50u
  else
    set first = $final0
    set second = $final1
    alter @vrsel[pwl] = [ 0 0 60m 0 ]
    tran 50u 60m 0 50u
  end
  let vt = v(vdd) - v(xdut.xcore.vtune_sel)
  let vcm = v(vcm)
  let cma = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n)) / 2
  let cmb = (v(xdut.xcore.x2p) + v(xdut.xcore.x2n)) / 2
  let cmc = (v(xdut.xcore.x3p) + v(xdut.xcore.x3n)) / 2
  let cmd = (v(xdut.xcore.x4p) + v(xdut.xcore.x4n)) / 2
  let cme = (v(xdut.xcore.x5p) + v(xdut.xcore.x5n)) / 2
  let cmf = (v(outp) + v(outn)) / 2

  * count of signals outside 2 % of the first and of the second range's values
  let out1 = 0 * time
  let out2 = 0 * time
  foreach signal vt vcm cma cmb cmc cmd cme cmf
    let out1 = out1 + (abs($signal - {$first}.$signal) gt 0.02 * abs({$first}.$signal))
    let out2 = out2 + (abs($signal - {$second}.$signal) gt 0.02 * abs({$second}.$signal))
  end

  * last time outside the band in each phase, from the phase's start
  let late_up = 1000 * vecmax(time * (out1 gt 0) * (time lt 60m))
  let late_change = 1000 * vecmax((time - 60m) * (out2 gt 0) * (time ge 60m) * (time lt 120m))
  let late_back = 1000 * vecmax((time - 120m) * (out1 gt 0) * (time ge 120m))
  echo "settle_up_ms_range$run = $&late_up"
  if $run eq 1
    echo "settle_change_down_ms = $&late_change"
    echo "settle_change_up_ms = $&late_back"
  end
  foreach late late_up late_change late_back
    if $late gt $settle
      let worst = $late
      set settle = "$&worst"
    end
  end
end
echo "settle_ms = $settle"
.endc
.end
