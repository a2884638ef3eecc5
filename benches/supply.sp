aalwaveletfilter supply current on both ranges, reference current included
.include benches/fixture.spice

vdd vdd 0 {vdd}
* range steps up at 40 ms and back down at 120 ms
vrange range 0 pwl(0 0 40m 0 40.01m {vdd} 120m {vdd} 120.01m 0)
vsig sig 0 dc 0
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2

.control
tran 50u 200m 0 50u
let idd = -i(vdd)
meas tran idd_avg_30 avg idd from=20m to=40m
meas tran idd_avg_120 avg idd from=100m to=120m
let idd_30_na = 1e9 * idd_avg_30
let idd_120_na = 1e9 * idd_avg_120
echo "idd_30_na = $&idd_30_na"
echo "idd_120_na = $&idd_120_na"
.endc
.end
