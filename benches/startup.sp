aalwaveletfilter start-up from 0 V and a supply ramp on each range
.include benches/fixture.spice

* Every node starts at 0 V. ramp: the supply's rise time from 0 V, 1 ns by
* default, a step. While vdd is below about 0.5 V ngspice needs steps of about
* 1 ns with some 20 Newton iterations each at tt, so a 10 us ramp costs it
* tens of minutes and a 1 ms ramp did not finish the first range in
* 45 minutes; make power_up runs the 10 us to 10 ms ramps outside CI.
* cm_offset: the input common mode's distance from vcm. ibias_ramp=1 lets the
* reference current rise with the supply, from 0 at t = 0 to 10 nA at the end
* of the ramp, in place of 10 nA from t = 0. record=1 adds a differential
* input pulse at pulse_at, after the settling window, and writes each range's
* impulse record for the L2 fit.
* max_step: the transient's largest time step. step_check=1 runs only the
* 30 Hz range, once at max_step and once at half of it, and prints the two
* start-up times and their difference, step_shift_ms, in place of settle_ms.
.param ramp=1n cm_offset=0 ibias_ramp=0 record=0 max_step=20u step_check=0
* VTUNE's 2 % band is 0.46 mV on the 30 Hz range at ff_hot, on a node near
* vdd, where ngspice's default reltol of 1e-3 allows about 2 mV and the
* start-up time then moves by milliseconds with the time step. With 1e-4 it
* moves by under 0.1 ms from 20 to 10 us steps (row startup_step).
.option reltol=1e-4
.param pulse_at=52m pulse_width=1m pulse_amplitude=0.1
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iramp vdd ibias dc 0 pwl(0 {-10n*ibias_ramp} {ramp} 0)
vrsel rsel 0 dc {range_sel}
brange range 0 v = v(vdd) * v(rsel)
vsig sig 0 dc 0 pwl(0 0 {pulse_at} 0 {pulse_at + 10u} {pulse_amplitude*record}
+ {pulse_at + 10u + pulse_width} {pulse_amplitude*record} {pulse_at + 20u + pulse_width} 0)
bsrcp srcp 0 v = v(vcm) + {cm_offset} + v(sig) / 2
bsrcn srcn 0 v = v(vcm) + {cm_offset} - v(sig) / 2
vrecord recording 0 dc {record}
vmax_step max_step 0 dc {max_step}
vstep_check step_check 0 dc {step_check}

.control
* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
end

* final values from the operating point of each range, the state with the right
* centre frequency. VTUNE is taken from vdd, so that its 2 % is 0.5 mV on the
* 30 Hz range rather than 36 mV of a node voltage
* the range by its pin; the reset also picks the nodesets of that range
let check = @vstep_check[dc]
if check eq 1
  set ranges = ( 0 )
  set runs = ( 0 2 )
else
  set ranges = ( 1 0 )
  set runs = ( 1 0 )
end
foreach r $ranges
  alterparam range_sel=$r
  alterparam guess_on=1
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
  let rec = v(recording)
  set recording = "$&rec"
  if $r eq 1
    set final1 = $curplot
  else
    set final0 = $curplot
  end
end

let step = @vmax_step[dc]
set max_step = "$&step"
set settle = 0
* run 2 is the 30 Hz range again at half the step
foreach run $runs
  if $run eq 1
    alterparam range_sel=1
  else
    alterparam range_sel=0
  end
  * a transient with uic starts each node at its nodeset, so the guesses go
  * to zero and every node starts at 0 V, as in an unpowered chip
  alterparam guess_on=0
  if $run eq 1
    set first = $final1
    alterparam pulse_width=0.25m
    set record_ms = 32
  else
    set first = $final0
    alterparam pulse_width=1m
    set record_ms = 120
  end
  reset
  * a save list does not outlast a reset
  save v(vdd) v(xdut.xcore.vtune_sel) v(vcm) v(xdut.xcore.x1p) v(xdut.xcore.x1n)
  + v(xdut.xcore.x2p) v(xdut.xcore.x2n) v(xdut.xcore.x3p) v(xdut.xcore.x3n)
  + v(xdut.xcore.x4p) v(xdut.xcore.x4n) v(xdut.xcore.x5p) v(xdut.xcore.x5n) v(outp) v(outn)
  + v(inp) v(inn)
  if $recording eq 1
    let stop = 52m + $record_ms * 1m
  else
    let stop = 51m
  end
  if $run eq 2
    let step = $max_step / 2
  else
    let step = $max_step
  end
  tran $&step $&stop 0 $&step uic
  set tplot = $curplot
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
  * the start of the ramp, within the 51 ms window. The 100 mV test still holds
  * where an operating point has itself latched with a state common mode away
  * from vcm. A run that has not settled by 51 ms reads 51.
  let window = time le 51m
  let out = 0 * time
  foreach signal vt vcm cma cmb cmc cmd cme cmf
    let out = out + (abs($signal - {$first}.$signal) gt 0.02 * abs({$first}.$signal))
  end
  foreach signal cma cmb cmc cmd cme cmf
    let out = out + (abs($signal - vcm) gt 0.1)
  end
  let late = 1000 * vecmax(time * (out gt 0) * window)
  if $run eq 2
    let shift = abs(late - $settle)
    echo "settle_ms_half_step = $&late"
    echo "step_shift_ms = $&shift"
  else
    echo "settle_up_ms_range$run = $&late"
    if late gt $settle
      set settle = "$&late"
    end
  end

  * the impulse record from 0.5 ms before the pulse, as bench impulse writes it
  if $recording eq 1
    let count = mean(time lt 51.5m) * length(time)
    let last = length(time) - 1
    let tw = time[$&count, $&last]
    let uw = v(inp)[$&count, $&last] - v(inn)[$&count, $&last]
    let yw = v(outp)[$&count, $&last] - v(outn)[$&count, $&last]
    setplot new
    let time = {$tplot}.tw
    let u = {$tplot}.uw
    let y = {$tplot}.yw
    setscale time
    if $run eq 1
      wrdata impulse_120.txt u y
    else
      wrdata impulse_30.txt u y
    end
  end
end
if check eq 1
  echo "settle_ms_step = $settle"
else
  echo "settle_ms = $settle"
end
.endc
.end
