Drawn core: transconductance that the replica bias sets in a Delta-gm cell on each range
.include cells/ladder_sizes.spice
.include cells/range_divider.spice
.include cells/vcgen.spice
.include cells/deltagm.spice

vdd vdd 0 {vdd}
iref vdd vbn dc 10n
rref vdd vbn 10g
vrange range 0 0

* bias loop as in filter_core
xbias vbn r1_top replica_in replica_outp replica_outn range vtune_m vc vcm vbp vbnc vbcm
+ vdd 0 replica_bias
xreplica r1_top replica_in replica_outp replica_outn vc vbp vbn vbnc replica_outn vdd vdd 0
+ replica_cell
xdivider vtune_m range vtune_sel vdd 0 range_divider
xvcgen vtune_sel vc vbp vbn vbnc vdd 0 vcgen

* gate loads of the core's cells and cmfb
cvc vc 0 40p
cvbp vbp 0 180p
cvbnc vbnc 0 50p
cvbcm vbcm 0 5p

* test cell of the damping cell's size, 1 V differential ac at the inputs, outputs
* held at a copy of vcm, so that the cell's output current stays off the vcm diode
ecm vcm_copy 0 vcm 0 1
vip inp vcm_copy dc 0 ac 0.5
vin inn vcm_copy dc 0 ac -0.5
xtest inp inn outp outn vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_d
vop outp vcm_copy 0
von outn vcm_copy 0

.control
* range 0 selects the 30 Hz range, range 1 the 120 Hz range
op
let supply = v(vdd)
set supply = "$&supply"
foreach r 0 1
  let level = $r * $supply
  alter vrange dc = $&level
  op
  let vtune_mv = 1000 * (v(vdd) - v(vtune_sel))
  echo "vtune_range{$r}_mv = $&vtune_mv"
  ac lin 1 0.1 0.1
  let g = 1e9 * real((i(vop) - i(von)) / 2)
  echo "g_range{$r}_na_per_v = $&g"
  if $r eq 0
    set g_low = "$&g"
  else
    let ratio = g / $g_low
    echo "gm_ratio = $&ratio"
  end
end
.endc
.end
