aalwaveletfilter supply current on both ranges and of each block, reference current included
.include cells/filter_core.spice

.include benches/nodeset_core.spice

.param range_sel=0
vdd vdd 0 {vdd}
vrange range 0 dc {range_sel * vdd}
iref vdd ibias dc 10n
rref vdd ibias 10g
vsig sig 0 dc 0
bsrcp srcp 0 v = v(vcm) + v(sig) / 2
bsrcn srcn 0 v = v(vcm) - v(sig) / 2
rsrcp srcp inp 100k
rsrcn srcn inn 100k
cloadp outp 0 1p
cloadn outn 0 1p

* one 0 V source from vdd to each block group's supply pin
vstack vdd vdd_stack 0
vreg vdd vdd_reg 0
vcmfb vdd vdd_cmfb 0
vbias vdd vdd_bias 0
vvcgen vdd vdd_vcgen 0
vdivider vdd vdd_divider 0

* core as the top wires it, each cmfb output on its own sink line
xcore inp inn outp outn vcm ibias range
+ vcmfb1 vcmfb2 vcmfb3 vcmfb4 vcmfb5 vcmfb6 vcmfb1 vcmfb2 vcmfb3 vcmfb4 vcmfb5 vcmfb6
+ vdd_stack vdd_reg vdd_cmfb vdd_bias vdd_vcgen vdd_divider 0 filter_core

.control
* guesses for the run's temperature, which reaches a deck only through its models
if $temp ne 27
  alterparam guess_temp = $temp
  reset
end
save i(vdd) i(vstack) i(vreg) i(vcmfb) i(vbias) i(vvcgen) i(vdivider)

* averaged over a short transient from the operating point, since a failed
* operating point would otherwise pass unnoticed; range changes have their own bench
foreach range 30 120
  if $range eq 120
    alterparam range_sel=1
    reset
  end
  tran 50u 4m 0 50u
  let idd = -i(vdd)
  meas tran idd_avg avg idd from=2m to=4m
  let total = 1e9 * idd_avg
  echo "idd_{$range}_na = $&total"
  let blocks = 0
  foreach block stack reg cmfb bias vcgen divider
    meas tran block_avg avg i(v$block) from=2m to=4m
    let block_na = 1e9 * block_avg
    let blocks = blocks + block_na
    echo "idd_{$range}_{$block}_na = $&block_na"
  end
  let reference = total - blocks
  echo "idd_{$range}_reference_na = $&reference"
end
.endc
.end
