aalwaveletfilter supply current on both ranges, reference current included
.include benches/fixture.spice

.param range_sel=0
vdd vdd 0 {vdd}
vrange range 0 dc {range_sel * vdd}
vsig sig 0 dc 0
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
* averaged over a short transient from the operating point, since a failed
* operating point would otherwise pass unnoticed; range changes are in startup
tran 50u 10m 0 50u
let idd = -i(vdd)
meas tran idd_avg avg idd from=5m to=10m
let idd_30_na = 1e9 * idd_avg
echo "idd_30_na = $&idd_30_na"

alterparam range_sel=1
reset
tran 50u 10m 0 50u
let idd = -i(vdd)
meas tran idd_avg avg idd from=5m to=10m
let idd_120_na = 1e9 * idd_avg
echo "idd_120_na = $&idd_120_na"
.endc
.end
