aalwaveletfilter model: state-node admittances, supply current and vcm of the whole filter, both ranges
.include cells/aalwaveletfilter.spice

.param range_sel=0
.include benches/nodeset.spice

* The IP's own supply pin apart from the reference source. No output load,
* since the model's x6 capacitance must exclude the bench's 1 pF per side.
vdd vdd 0 {vdd}
vsupply vdd vdd_ip 0
iref vdd ibias dc 10n
rref vdd ibias 10g
vrange range 0 dc {range_sel * vdd}
vsrcp srcp vcm 0
vsrcn srcn vcm 0
rsrcp srcp inp 100k
rsrcn srcn inn 100k
xdut inp inn outp outn vcm ibias range vdd_ip 0 aalwaveletfilter

* a differential test current into each state node pair, one at a time
iinj1 xdut.xcore.x1n xdut.xcore.x1p dc 0 ac 0
iinj2 xdut.xcore.x2n xdut.xcore.x2p dc 0 ac 0
iinj3 xdut.xcore.x3n xdut.xcore.x3p dc 0 ac 0
iinj4 xdut.xcore.x4n xdut.xcore.x4p dc 0 ac 0
iinj5 xdut.xcore.x5n xdut.xcore.x5p dc 0 ac 0
iinj6 outn outp dc 0 ac 0

.options klu
.control
set num_threads=1
save vdd vcm ibias outp outn xdut.xcore.x1p xdut.xcore.x1n xdut.xcore.x2p xdut.xcore.x2n
+ xdut.xcore.x3p xdut.xcore.x3n xdut.xcore.x4p xdut.xcore.x4n xdut.xcore.x5p xdut.xcore.x5n
+ vsupply#branch

foreach range 0 1
  if $range eq 1
    alterparam range_sel=1
    reset
  end

  * operating point
  op
  let idd = 1e9 * i(vsupply)
  let vcm_v = v(vcm)
  let ibias_v = v(ibias)
  echo "idd_{$range}_na = $&idd"
  echo "vcm_{$range}_v = $&vcm_v"
  echo "ibias_{$range}_v = $&ibias_v"

  * one column of the node impedance matrix per injection, at the range's centre
  foreach node 1 2 3 4 5 6
    alter @iinj{$node}[acmag] = 1
    if $range eq 0
      ac lin 1 28.5 28.5
    else
      ac lin 1 114 114
    end
    let z1 = v(xdut.xcore.x1p) - v(xdut.xcore.x1n)
    let z2 = v(xdut.xcore.x2p) - v(xdut.xcore.x2n)
    let z3 = v(xdut.xcore.x3p) - v(xdut.xcore.x3n)
    let z4 = v(xdut.xcore.x4p) - v(xdut.xcore.x4n)
    let z5 = v(xdut.xcore.x5p) - v(xdut.xcore.x5n)
    let z6 = v(outp) - v(outn)
    wrdata model_z_{$range}_{$node}.txt z1 z2 z3 z4 z5 z6
    alter @iinj{$node}[acmag] = 0
  end
end
.endc
.end
